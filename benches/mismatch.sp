* Churm gain under mismatch, low range, 100 nA, code 8
.include cells/churm.spice
.include benches/env.spice
.param iin=100n
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range churm

.control
op
let g = i(vout)/i(vin)
echo "gain = $&g"
.endc
.end
