* Churm small-signal bandwidth, code 8
.include cells/churm.spice
.include benches/env.spice

* With ICTRL2 at zero (code 0) the slow corner leaves nodes that only leakage
* defines, and the operating point fails without a 1 TOhm shunt (1 pA at 1 V).
* The shunt stays out of the transient benches, where it stalls the supply ramp.
.option rshunt=1e12
.param iin=10n
iin nin 0 dc {iin} ac 1
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

.control
set wr_singlescale

* low range at 10 nA
ac dec 20 10 100meg
let h = mag(i(vout)/i(vin))
wrdata bw_low.dat h

* high range at 10 uA
alterparam rng=1
alterparam iin=10u
reset
ac dec 20 10 100meg
let h = mag(i(vout)/i(vin))
wrdata bw_high.dat h
.endc
.end
