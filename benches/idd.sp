* Churm supply current less the input branch
.include cells/churm.spice
.include benches/env.spice

* The 1 TOhm shunt (1 pA at 1 V) defines the nodes that only leakage sets
* at code 8, so the operating point converges without a transient fallback.
.option rshunt=1e12
.param iin=10n
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

.control

* low range at 10 nA, idle current from the end of a transient
tran 1u 300u
meas tran supply avg i(vdd) from=280u to=300u
meas tran input avg i(vin) from=280u to=300u
meas tran output avg i(vout) from=280u to=300u
let low = 1e6*(-supply - input)
let gain = output/input
echo "low_ua = $&low"
echo "gain_low = $&gain"

* high range at 1 uA
alterparam rng=1
alterparam iin=1u
reset
tran 1u 300u
meas tran supply avg i(vdd) from=280u to=300u
meas tran input avg i(vin) from=280u to=300u
meas tran output avg i(vout) from=280u to=300u
let high = 1e6*(-supply - input)
let gain = output/input
echo "high_ua = $&high"
echo "gain_high = $&gain"
.endc
.end
