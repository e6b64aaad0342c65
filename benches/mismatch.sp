* Churm gain under mismatch, low range, 100 nA, code 8
.include cells/churm.spice
.include benches/env.spice

* With ICTRL2 at zero (code 0) the slow corner leaves nodes that only leakage
* defines, and the operating point fails without a 1 TOhm shunt (1 pA at 1 V).
* The shunt stays out of the transient benches, where it stalls the supply ramp.
.option rshunt=1e12
.param iin=100n
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

.control
op
let ip = i(vin)
let g = i(vout)/i(vin)
echo "# requested, pin current, gain" > mismatch.dat
echo "1e-7 $&ip $&g" >> mismatch.dat
.endc
.end
