* Churm gain span over the 16 codes at 1 uA
.include cells/churm.spice
.include benches/env.spice

* With ICTRL2 at zero (code 0) the slow corner leaves nodes that only leakage
* defines, and the operating point fails without a 1 TOhm shunt (1 pA at 1 V).
* The shunt stays out of the transient benches, where it stalls the supply ramp.
.option rshunt=1e12
.param iin=1u
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

.control
echo "# code, pin current, gain" > span_low.dat
echo "# code, pin current, gain" > span_high.dat
foreach band 0 1
  alterparam rng=$band
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

    * split the code into its bits
    let c = $code
    let bit3 = floor(c/8)
    let bit2 = floor(c/4) - 2*bit3
    let bit1 = floor(c/2) - 2*floor(c/4)
    let bit0 = c - 2*floor(c/2)
    alterparam b3=$&bit3
    alterparam b2=$&bit2
    alterparam b1=$&bit1
    alterparam b0=$&bit0
    reset
    op
    let ip = i(vin)
    let g = i(vout)/i(vin)
    if $band = 0
      echo "$code $&ip $&g" >> span_low.dat
    else
      echo "$code $&ip $&g" >> span_high.dat
    end
  end
end
.endc
.end
