* Churm gain flatness at code 8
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
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range i1 d1 d1 i2 d2 d2 churm_open

* copy current probes between duplicator and core
vp1 i1 d1 0
vp2 i2 d2 0

.control
set wr_singlescale
echo "# requested, pin current, gain" > flat_low.dat
echo "# requested, pin current, gain" > flat_deep.dat
echo "# requested, pin current, gain" > flat_high.dat

* sweep the low range
foreach i 1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6
  alterparam iin=$i
  reset
  op
  let ip = i(vin)
  let g = i(vout)/i(vin)
  echo "$i $&ip $&g" >> flat_deep.dat
  if $i >= 1e-8
    echo "$i $&ip $&g" >> flat_low.dat
  end

  * copy ratio and M3L to M1L drain gap
  let copy = i(vp1)/i(vin)
  let gap = 1000*(v(xdut.odl) - v(xdut.xcore.s1l))
  if $i = 1e-8
    echo "copy_10n = $&copy"
    echo "gap_low_mv = $&gap"
  end
  if $i = 1e-7
    echo "copy_100n = $&copy"
  end
end

* sweep the high range
alterparam rng=1
foreach i 1e-6 2e-6 5e-6 1e-5 2e-5 3e-5 5e-5
  alterparam iin=$i
  reset
  op
  let ip = i(vin)
  let g = i(vout)/i(vin)
  echo "$i $&ip $&g" >> flat_high.dat

  * copy ratio and M3H to M1H drain gap
  let copy = i(vp1)/i(vin)
  let gap = 1000*(v(xdut.odh) - v(xdut.xcore.s1h))
  if $i = 1e-6
    echo "gap_high_mv = $&gap"
  end
  if $i = 5e-5
    echo "copy_50u = $&copy"
  end
end
.endc
.end
