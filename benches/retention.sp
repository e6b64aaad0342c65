* Churm level shifter retention, high range, code 15, 10 uA
.include cells/churm.spice

* tolerances of the start-up bench, since VDDD and the pins ramp here as well
.option abstol=1e-13 chgtol=1e-16

* VDD ramps in 10 us and stays; VDDD and the pins ramp up with it, and from
* {drop} fall to 0 in 10 us
.param drop=600u
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 {vdd}
vddd vddd 0 pwl(0 0 10u {vddd} {drop} {vddd} {drop+10u} 0)

* every pin follows VDDD, code 15 and the high range
r3 vddd code3 1k
r2 vddd code2 1k
r1 vddd code1 1k
r0 vddd code0 1k
rr vddd range 1k

iin nin 0 10u
cin nin 0 1p
rin nin 0 1g
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range churm
vout ld pout 0
xload ld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
cload ld 0 2p

.control
set wr_singlescale
set num_threads=1
tran 0.5u 1620u 0 1u uic
wrdata retention.dat i(vin) i(vout) i(vdd) v(vddd) v(xdut.xip.c3) v(xdut.xip.c2) v(xdut.xip.c1) v(xdut.xip.c0) v(xdut.xip.rng)

* settled state before VDDD falls
meas tran input_on avg i(vin) from=580u to=600u
meas tran output_on avg i(vout) from=580u to=600u
meas tran supply_on avg i(vdd) from=580u to=600u
meas tran digital_on avg i(vddd) from=580u to=600u
let gain_on = output_on/input_on
let idd_on = 1e6*(-supply_on - input_on)
let iddd_on = -1e6*digital_on
echo "gain_on = $&gain_on"
echo "idd_on_ua = $&idd_on"
echo "iddd_on_ua = $&iddd_on"

* 1 ms after VDDD reached 0
meas tran input_off avg i(vin) from=1600u to=1620u
meas tran output_off avg i(vout) from=1600u to=1620u
meas tran supply_off avg i(vdd) from=1600u to=1620u
let gain_off = output_off/input_off
let idd_off = 1e6*(-supply_off - input_off)
echo "gain_off = $&gain_off"
echo "idd_off_ua = $&idd_off"

* shifter outputs and the output's excursion while VDDD falls
meas tran code3_off find v(xdut.xip.c3) at=1610u
meas tran code2_off find v(xdut.xip.c2) at=1610u
meas tran code1_off find v(xdut.xip.c1) at=1610u
meas tran code0_off find v(xdut.xip.c0) at=1610u
meas tran range_off find v(xdut.xip.rng) at=1610u
meas tran output_low min i(vout) from=600u to=1620u
meas tran output_high max i(vout) from=600u to=1620u
let dip = output_low/output_on
let peak = output_high/output_on
echo "dip_ratio = $&dip"
echo "peak_ratio = $&peak"
.endc
.end
