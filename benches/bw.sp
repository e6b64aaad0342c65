* Churm small-signal bandwidth at codes 0, 1, 2, 4, 8 and 15
.include cells/churm.spice
.include benches/env.spice

* With ICTRL2 at zero (code 0) the slow corner leaves nodes that only leakage
* defines, and the operating point fails without a 1 TOhm shunt (1 pA at 1 V).
* The shunt stays out of the transient benches, where it stalls the supply ramp.
.option rshunt=1e12 num_threads=1

* Source with its 100 V/I shunt. The shunt draws about 3% of iin at the pin
* voltage, so itrim takes that off the ideal part and the pin carries iin.
.param iin=10n itrim=0
iin nin 0 dc {iin+itrim} ac 1
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm

.control
set wr_singlescale
foreach band 0 1
  if $band = 0
    let target = 10n
  else
    let target = 10u
  end
  alterparam rng=$band
  alterparam iin=$&target
  alterparam itrim=0
  alterparam b3=1
  alterparam b2=0
  alterparam b1=0
  alterparam b0=0
  reset

  * trim the source at code 8, since the pin sits on the input diode at any code
  op
  let trim = target - i(vin)
  alterparam itrim=$&trim
  reset
  op
  let pin_error_ppm = (i(vin)/target - 1)*1e6
  echo "pin $band $&pin_error_ppm"
  wrdata bw_pin_{$band}.dat pin_error_ppm

  foreach code 0 1 2 4 8 15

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

    ac dec 20 10 100meg
    let h = mag(i(vout)/i(vin))
    wrdata bw_{$band}_{$code}.dat h
  end
end
.endc
.end
