* Churm whole-circuit transient sequence
.include cells/churm.spice

* supplies ramp together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* code 8, 15 at 700 us, 0 at 800 us, 8 again at 900 us
vc3 p3 0 pwl(0 0 10u {vddd} 800u {vddd} 800.001u 0 900u 0 900.001u {vddd})
vc2 p2 0 pwl(0 0 700u 0 700.001u {vddd} 800u {vddd} 800.001u 0)
vc1 p1 0 pwl(0 0 700u 0 700.001u {vddd} 800u {vddd} 800.001u 0)
vc0 p0 0 pwl(0 0 700u 0 700.001u {vddd} 800u {vddd} 800.001u 0)

* high range from 450 us to 1050 us, both changes at 1 uA
vrg pr 0 pwl(0 0 450u 0 450.001u {vddd} 1050u {vddd} 1050.001u 0)
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k

* input 100 nA, 1 uA, 50 uA, 10 uA, 1 uA, 100 nA with 1 us edges
* The low range at 1 uA lasts 9 ms, because the control currents reach their
* low-range value 3 to 8 ms after RANGE falls.
iin nin 0 pwl(0 100n 300u 100n 301u 1u 600u 1u 601u 50u 900u 50u 901u 10u 1000u 10u 1001u 1u 10050u 1u 10051u 100n)
cin nin 0 1p
rin nin 0 1g
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range churm
vout ld pout 0
xload ld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
cload ld 0 2p

* a tenth-size copy of the load, the current that the next stage receives
* Range changes are judged on this copy. The pin current also carries the
* displacement currents of the switching edges, nanoseconds long.
xnext nnext ld vddl vddl sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vnext nnext 0 0

.control
set wr_singlescale
set num_threads=1
tran 0.5u 10250u 0 1u
let input = i(vin)
let output = i(vout)
let next = i(vnext)
wrdata function.dat input output next
.endc
.end
