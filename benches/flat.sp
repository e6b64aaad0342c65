* Churm gain flatness at codes 0, 4, 8, 12 and 15
.include cells/churm.spice
.include benches/env.spice

* With ICTRL2 at zero (code 0) the slow corner leaves nodes that only leakage
* defines, and the operating point fails without a 1 TOhm shunt (1 pA at 1 V).
* The shunt stays out of the transient benches, where it stalls the supply ramp.
.option rshunt=1e12 num_threads=1

* Requested input current against the swept index, falling so that each DC
* step starts from the solution of a larger current. Indices 0 to 9 are the
* low range (1 uA to 1 nA), 10 to 16 the high range (50 uA to 1 uA).
vx x 0 0
breq req 0 V = pwl(v(x), 0,1u, 1,500n, 2,200n, 3,100n, 4,50n, 5,20n, 6,10n, 7,5n, 8,2n, 9,1n,
+ 10,50u, 11,30u, 12,20u, 13,10u, 14,5u, 15,2u, 16,1u)

* ideal input current with its 100 V/I shunt
bin nin 0 I = v(req)
brin nin 0 I = v(nin) * v(req) / 100
cin nin 0 1p
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 i1 d1 d1 i2 d2 d2 churm_open

* copy current probes between duplicator and core
vp1 i1 d1 0
vp2 i2 d2 0

.control
set wr_singlescale
set wr_vecnames
foreach band 0 1
  alterparam rng=$band
  foreach code 0 4 8 12 15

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

    * sweep the range, down to 1 nA at code 8 for the deep figure
    if $band = 0
      if $code = 8
        dc vx 0 9 1
      else
        dc vx 0 6 1
      end
    else
      dc vx 10 16 1
    end

    * pin and load currents, copy probe, M3 and M1 drains of both segments
    let requested = v(req)
    let pin_current = i(vin)
    let load_current = i(vout)
    let copy_current = i(vp1)
    let odl = v(xdut.odl)
    let s1l = v(xdut.xcore.s1l)
    let odh = v(xdut.odh)
    let s1h = v(xdut.xcore.s1h)
    if $band = 0
      wrdata flat_low_{$code}.dat requested pin_current load_current copy_current odl s1l odh s1h
    else
      wrdata flat_high_{$code}.dat requested pin_current load_current copy_current odl s1l odh s1h
    end
  end
end
.endc
.end
