* Churm range changes at the range boundary
.include cells/churm.spice

* Supplies and static code pins as in benches/env.spice. RANGE rises at
* 20 us and falls at 100 us, with 1 ns edges through 1 kOhm.
.param b3=1 b2=0 b1=0 b0=0 iin=1u
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vddd}
vc3 p3 0 {b3*vddd}
vc2 p2 0 {b2*vddd}
vc1 p1 0 {b1*vddd}
vc0 p0 0 {b0*vddd}
vrg pr 0 pwl(0 0 20u 0 20.001u {vddd} 100u {vddd} 100.001u 0)
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k

* The 1 TOhm shunt (1 pA at 1 V) lets the operating point converge at code 0,
* as in the idd bench. Without the tighter current and charge tolerances the
* transient stopped on "timestep too small" at slow_cold about 13 ns after
* RANGE rose, at pgate, rtop or ibd of churm_bias in seven of the nine cases.
.option rshunt=1e12 abstol=1e-13 chgtol=1e-16
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

* next stage, with the diode's own current on a 0 V probe apart from its 2 pF
vout ld pout 0
xload dld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
vnext dld ld 0
cload ld 0 2p

.control
set wr_singlescale
set num_threads=1

* codes 0, 8 and 15 at 0.5, 1 and 2 uA
foreach code 0 8 15
  if $code = 0
    alterparam b3=0
    alterparam b2=0
    alterparam b1=0
    alterparam b0=0
  end
  if $code = 8
    alterparam b3=1
    alterparam b2=0
    alterparam b1=0
    alterparam b0=0
  end
  if $code = 15
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  foreach current 0.5u 1u 2u
    alterparam iin=$current
    reset
    tran 0.1u 250u 0 0.2u
    let input = i(vin)
    let output = i(vout)
    let next = i(vnext)
    let supply = -i(vdd)
    wrdata range_{$code}_{$current}.dat input output next supply
    echo "code $code, $current: done"
  end
end
.endc
.end
