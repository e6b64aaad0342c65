* Churm bench environment, static pins
* Supplies, code and range pins at VDDD level through 1 kOhm, the device
* under test, and the next stage's PMOS diode with 2 pF on its own supply.
.param rng=0 b3=1 b2=0 b1=0 b0=0
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vddd}
vc3 p3 0 {b3*vddd}
vc2 p2 0 {b2*vddd}
vc1 p1 0 {b1*vddd}
vc0 p0 0 {b0*vddd}
vrg pr 0 {rng*vddd}
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k
vin pin nin 0
vout ld pout 0
xload ld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
cload ld 0 2p
