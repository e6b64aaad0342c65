* Churm whole-circuit transient sequence
.include cells/churm.spice

* supplies ramp together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* bus writes, from benches/function_bus.py
* The bus clock runs only in three-cycle bursts around each write, because with
* a free-running 50 MHz clock this deck took 12 minutes to reach 75 us, against
* 14 s to 100 us with the bursts.
.model bus d_source(input_file="$ROOT/benches/function.vec")
abus [clk rst_n we data5 data4 data3 data2 data1 data0] bus

* control register in Icarus, from make cosim
* Its output delay is 0.1 ns, because with the default 1 ns, and with 0.5 ns,
* the transient stopped on "timestep too small" at the first pin edge. The
* reset state reaches the pins at the first time step after 0 (a few ns, with
* a warning of an impossible delay in the log), while VDDD is still ramping.
.model register d_cosim delay=0.1n simulation="ivlng" sim_args=["$ROOT/build/cosim/churm_ctrl.vvp"]
areg [clk rst_n we data5 data4 data3 data2 data1 data0] [q5 q4 q3 q2 q1 q0] register

* register outputs at VDDD level
.model pins dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
apins [q5 q4 q3 q2 q1 q0] [ppd pr p3 p2 p1 p0] pins

* pins through 1 kOhm
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k
rpd ppd pd 1k

* input 100 nA, 1 uA, 50 uA, 10 uA, 1 uA, 100 nA with 1 us edges
* The low range at 1 uA lasts 9 ms, a length kept from the first range
* sequence, whose control currents took 3 to 8 ms to reach their low-range
* value.
iin nin 0 pwl(0 100n 300u 100n 301u 1u 600u 1u 601u 50u 900u 50u 901u 10u 1000u 10u 1001u 1u 10050u 1u 10051u 100n)
cin nin 0 1p
rin nin 0 1g
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range pd churm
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
