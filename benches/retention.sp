* Churm level shifter retention, high range, code 15, 10 uA
.include cells/churm.spice

* tolerances of the start-up bench, since VDDD and the pins ramp here as well
.option abstol=1e-13 chgtol=1e-16

* VDD ramps in 10 us and stays; VDDD and the pins ramp up with it, and at
* 600 us fall to 0 in 10 us
.param pdon=0
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 {vdd}
vddd vddd 0 pwl(0 0 10u {vddd} 600u {vddd} 610u 0)

* code 15 and the high range; PD follows VDDD in the power-down case
epd ppd 0 vddd 0 {pdon}
r3 vddd code3 1k
r2 vddd code2 1k
r1 vddd code1 1k
r0 vddd code0 1k
rr vddd range 1k
rpd ppd pd 1k

iin nin 0 10u
cin nin 0 1p
rin nin 0 1g
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range pd churm
vout ld pout 0
xload dld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
vnext dld ld 0
cload ld 0 2p

.control
set wr_singlescale
set num_threads=1

* running, then powered down, while VDDD drops
foreach state 0 1
  alterparam pdon=$state
  reset
  tran 0.5u 1620u 0 1u uic
  wrdata retention_{$state}.dat i(vin) i(vnext) i(vdd)
  echo "case with PD at $state: done"
end
.endc
.end
