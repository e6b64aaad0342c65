* Churm power-down entry, leakage and wake
.include cells/churm.spice

* PD rises at {down} and falls at {wake}, or starts high with start=1.
* RANGE goes from {before} to {after} at {change}. With force=1 both range
* plates are held at {plate} by an ideal switch until 1 us before the wake.
.param b3=1 b2=0 b1=0 b0=0 iin=100n
.param start=0 down=50u wake=450u before=0 after=0 change=1 force=0 plate=0
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vddd}
vc3 p3 0 {b3*vddd}
vc2 p2 0 {b2*vddd}
vc1 p1 0 {b1*vddd}
vc0 p0 0 {b0*vddd}
vrg pr 0 pwl(0 {before*vddd} {change} {before*vddd} {change+1n} {after*vddd})
vpd pp 0 pwl(0 {start*vddd} {down} {start*vddd} {down+100n} {vddd} {wake} {vddd} {wake+100n} 0)
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k
rp pp pd 1k

* The 1 TOhm shunt and the tolerances are those of the range bench. PD has
* 100 ns edges: with 1 ns or 10 ns edges the entry at 10 nA stopped on
* "timestep too small" at the PD shifter's output, and it ran without the
* pull-up of the copy cascode gates in churm_dup.
.option rshunt=1e12 abstol=1e-13 chgtol=1e-16
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range pd churm

* next stage, with the diode's own current on a 0 V probe apart from its 2 pF
vout ld pout 0
xload dld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
vnext dld ld 0
cload ld 0 2p

* plate preset
vplate pl 0 {plate}
vforce fc 0 pwl(0 {force} {wake-1u} {force} {wake-0.999u} 0)
sp1 xdut.xip.xsink.t1 pl fc 0 preset
sp2 xdut.xip.xsink.t2 pl fc 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set wr_singlescale
set num_threads=1

* low range, code 8, then high range, code 15
foreach current 10n 100n 1u 50u
  alterparam iin=$current
  set stop = 950u
  if $current = 10n
    set stop = 1850u
  end
  if $current = 1u
    alterparam before=1
    alterparam after=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  reset
  tran 0.1u $stop 0 1u
  wrdata pd_{$current}.dat i(vin) i(vnext) i(vout) i(vdd) v(xdut.d1) v(xdut.d2)
  echo "entry and wake at $current: done"
end

* down in one range and awake in the other, 1 uA, code 8
alterparam iin=1u
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam change=250u
foreach direction 0 1
  alterparam before=1
  alterparam after=0
  if $direction = 1
    alterparam before=0
    alterparam after=1
  end
  reset
  tran 0.1u 950u 0 1u
  wrdata pd_cross_{$direction}.dat i(vin) i(vnext) i(vout) i(vdd) v(xdut.d1) v(xdut.d2)
  echo "range $direction at the wake: done"
end

* RANGE raised 10, 20 and 50 us after a wake at 50 us (60, 70 and 100 us),
* plates empty at 1 uA and at 1 V at 10 nA, where the 10 nA copy charges D1
* and its plate for about 2 ms
alterparam start=1
alterparam down=1u
alterparam wake=50u
alterparam before=0
alterparam after=1
alterparam force=1
foreach current 1u 10n
  alterparam iin=$current
  set stop = 450u
  alterparam plate=0
  if $current = 10n
    set stop = 3000u
    alterparam plate=1
  end
  foreach change 60u 70u 100u
    alterparam change=$change
    reset
    tran 0.1u $stop 0 1u
    wrdata pd_late_{$current}_{$change}.dat i(vin) i(vnext) i(vout) i(vdd) v(xdut.d1) v(xdut.d2)
    echo "RANGE at $change after the wake at 50u, $current: done"
  end
end
.endc
.end
