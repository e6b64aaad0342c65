* Churm diode-loop phase margin, codes 0, 8 and 15
* Each loop is opened at its follower gate, a high-impedance point, so a
* series AC voltage alone gives the return ratio and the DC point stays put.
.include cells/churm.spice
.include benches/env.spice

* With ICTRL2 at zero (code 0) the slow corner leaves nodes that only leakage
* defines, and the operating point fails without a 1 TOhm shunt (1 pA at 1 V).
* The shunt stays out of the transient benches, where it stalls the supply ramp.
.option rshunt=1e12
.param iin=1u a1=1 a2=0
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 d1 d1 f1 d2 d2 f2 churm_open
vinj1 f1 d1 dc 0 ac {a1}
vinj2 f2 d2 dc 0 ac {a2}

.control
set wr_singlescale
foreach band 0 1
  alterparam rng=$band
  if $band = 0
    alterparam iin=1u
    set name = low
  else
    alterparam iin=50u
    set name = high
  end
  foreach code 0 8 15
    let c = $code
    let bit3 = floor(c/8)
    let bit2 = floor(c/4) - 2*bit3
    let bit1 = floor(c/2) - 2*floor(c/4)
    let bit0 = c - 2*floor(c/2)
    alterparam b3=$&bit3
    alterparam b2=$&bit2
    alterparam b1=$&bit1
    alterparam b0=$&bit0

    * loop 1 through M1 and M4
    alterparam a1=1
    alterparam a2=0
    reset
    ac dec 20 100 1g
    let loopgain = -v(d1)/v(f1)
    let re = real(loopgain)
    let im = imag(loopgain)
    wrdata loop_{$name}_{$code}_1.dat re im

    * loop 2 through M2 and M5
    alterparam a1=0
    alterparam a2=1
    reset
    ac dec 20 100 1g
    let loopgain = -v(d2)/v(f2)
    let re = real(loopgain)
    let im = imag(loopgain)
    wrdata loop_{$name}_{$code}_2.dat re im
  end
end
.endc
.end
