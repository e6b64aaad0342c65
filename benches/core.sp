* Churm core gain at 100 nA, low range, code 8
.include cells/churm.spice
.include cells/churm_ls.spice
.include cells/churm_bias.spice
.include cells/churm_dac.spice
.include cells/churm_varctl.spice
.include cells/churm_dup.spice
.include cells/churm_sink.spice
.include cells/churm_out.spice
.include benches/env.spice

* The 1 TOhm shunt (1 pA at 1 V) lets the operating point converge, as in flat.sp.
.option rshunt=1e12
.param iin=100n
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

.control
op
let gain = i(vout)/i(vin)
echo "gain_mid = $&gain"
.endc
.end
