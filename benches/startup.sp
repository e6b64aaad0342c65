* Churm start-up and brown-out, low range, 100 nA, code 8
.include cells/churm.spice

* Currents here go down to picoamperes of leakage, and each code pin holds a
* few tens of femtocoulombs of gate charge, near the default charge tolerance
* of 10 fC: a current tolerance of 0.1 pA (default 1 pA) and a charge
* tolerance of 0.1 fC keep the power-up and brown-out steps from stopping on
* "timestep too small" at those pins.
.option abstol=1e-13 chgtol=1e-16

* Every case takes steps of at most 0.5 us. A single step of 0.4 us or more
* across VDD near 0.45 V on the ramp left the next step stopping on
* "timestep too small" at a code pin, in one case or another at each corner.

* VDD ramps in {ramp}, and from {dip} falls in 1 us to {bottom}, stays there
* for {hold} and ramps back in 10 us
.param ramp=10u delay=0 dip=10 bottom=0 hold=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip+1u} {bottom} {dip+1u+hold} {bottom} {dip+11u+hold} {vdd})
vddl vddl 0 {vdd}

* VDDD and the code pins arrive together, code 8 and low range
vddd vddd 0 pwl(0 0 {delay} 0 {delay+ramp} {vddd})
vc3 p3 0 pwl(0 0 {delay} 0 {delay+ramp} {vddd})
r3 p3 code3 1k
r2 0 code2 1k
r1 0 code1 1k
r0 0 code0 1k
rr 0 range 1k
iin nin 0 100n
cin nin 0 1p
rin nin 0 1g
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm
vout ld pout 0
xload ld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
cload ld 0 2p

.control
set wr_singlescale

* 10 us ramp
tran 0.2u 400u 0 0.5u uic
wrdata startup_fast.dat i(vin) i(vout) v(vdd) v(vddd)

* 1 ms ramp
alterparam ramp=1m
reset
tran 0.5u 1400u 0 0.5u uic
wrdata startup_slow.dat i(vin) i(vout) v(vdd) v(vddd)

* VDDD 100 us after VDD
alterparam ramp=10u
alterparam delay=110u
reset
tran 0.2u 500u 0 0.5u uic
wrdata startup_late.dat i(vin) i(vout) v(vdd) v(vddd)

* brown-out from 300 us, to 0, 1.0 and 1.8 V for 10 us and 1 ms
alterparam delay=0
alterparam dip=300u
foreach level 0 1.0 1.8
  alterparam bottom=$level
  alterparam hold=10u
  reset
  tran 0.2u 730u 0 0.5u uic
  wrdata startup_dip{$level}_10u.dat i(vin) i(vout) v(vdd) v(vddd)
  alterparam hold=1m
  reset
  tran 0.5u 1720u 0 0.5u uic
  wrdata startup_dip{$level}_1m.dat i(vin) i(vout) v(vdd) v(vddd)
end
.endc
.end
