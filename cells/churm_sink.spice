* churm_sink
.subckt churm_sink VDD VSS IBS RANGE RANGEB G1 G2 D1 D2 GX PD PDB

* follower sinks, 2-square unit in weak inversion down to 0.15 V at ff 125 C
xmd  IBS IBS VSS VSS sg13_hv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xms1 G1 IBS VSS VSS sg13_hv_nmos w=112u l=4u ng=4 as=16.8p ad=16.8p ps=116u pd=116u
xms2 G2 IBS VSS VSS sg13_hv_nmos w=32u l=4u ng=2 as=4.8p ad=4.8p ps=34u pd=34u

* fixed compensation
* D1 also carries the gates of all seven cascodes, 0.8 pF more than D2, and
* at 10 nA on ff at 125 C the M4 follower gains 0.61 against 0.72 for M5,
* because G1 sits within 2 UT of VSS and its sink leaves saturation. The
* D1 plate is cut by 0.3 pF for loop 1 at code 0. A larger cut raises D1
* further where a range plate far from D is switched in at 10 nA.
xc1 D1 VSS cap_cmim w=43u l=43u
xc2 D2 VSS cap_cmim w=45u l=45u

* range compensation, 16 pF each through a 50-Ohm switch
* The switch sits on the top plate. Below the plate it would leave the cap in
* series with the off switch, whose leakage conductance at 125 C puts the
* whole 16 pF on D1 above a few hundred Hz in the low range.
xc1h t1 VSS cap_cmim w=52u l=52u
xc1i t1 VSS cap_cmim w=52u l=52u
xc1j t1 VSS cap_cmim w=52u l=52u
xc1k t1 VSS cap_cmim w=52u l=52u
xc2h t2 VSS cap_cmim w=52u l=52u
xc2i t2 VSS cap_cmim w=52u l=52u
xc2j t2 VSS cap_cmim w=52u l=52u
xc2k t2 VSS cap_cmim w=52u l=52u
xsw1 D1 close t1 VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=15p ad=15p ps=106u pd=106u
xsw2 D2 close t2 VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=15p ad=15p ps=106u pd=106u

* plate hold switches
* While the range is low each plate is held at its D node by a buffer, so the
* range switch closes with no charge to share and leaks nothing at 125 C.
xmh1 b1 hold t1 VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmh2 b2 hold t2 VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* range switch drive, opening within about a microsecond
* A slow fall shares the channel charge of the range switches between D and
* the plate, where a fast one would kick D down by about 20 mV.
xpc close enb VDD VDD sg13_hv_pmos w=8u l=0.4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnc close enb nl VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* An eighth of IBS, which is still at its high-range value when close falls,
* so the switches open over a few microseconds. Opened within 0.5 us they
* kicked D1 down by 8 mV and the output to 0.84 of its settled value.
xnl nl IBS VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* IBS is off in power-down, so a fall of RANGE there opens the switches at once.
xnp nl PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* hold switch drive, break-before-make
* hold falls with en, before close has risen, and rises only once close
* has fallen below the NOR threshold.
xph1 nh en VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xph2 hold close nh VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnh1 hold en VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnh2 hold close VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnh3 nh en VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ defines nh in the high range

* range switch lock-out
* A plate that sat on a stopped buffer (power-up, or power-down with the
* switch open) may be far from D. The switches then stay open until lock has
* fallen from VDD to the inverter threshold on a 32nd of IBS, about 100 us
* in the low range and a tenth of that in the high range, which is as long as
* the buffer takes to charge the plate to D. A closed switch keeps its plate
* at D, so power-down with RANGE high leaves the lock-out clear.
xlk lock VDD cap_cmim w=12u l=12u $ rides up with VDD at power-up
* xlr2 is long, so lock rises over about 100 ns. At 0.4 um it rose within
* 10 ns, and the channel of xli1 kicked ready 0.9 V above VDD.
xlr1 lock PDB lr VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlr2 lr close VDD VDD sg13_hv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xld lock IBS VSS VSS sg13_hv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1/32 of the sink diode, no current once lock is at VSS

* lock-out gates, en = RANGE and not lock
* The first inverter is long, so its crossing current stays under a microampere
* while lock falls slowly through its threshold.
xli1 ready lock VDD VDD sg13_hv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xli2 ready lock VSS VSS sg13_hv_nmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlj1 wait ready VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlj2 wait ready VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xen1 en1 RANGEB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xen2 en wait en1 VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xen3 en RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xen4 en wait VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xeb1 enb en VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xeb2 enb en VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* plate buffers, unity-gain amplifiers with NMOS inputs
* Each tail takes half of IBS (50 nA at tt in the low range). The input pair
* keeps its tail above 0.15 V with D at 0.45 V (10 nA, ff, 125 C). The output
* side is eight times the input side in both the pair and the mirror, so the
* buffer sources up to eight tails into its plate and charges 16 pF to D
* within about 100 us of power-up, for the same idle current.
xmt1 e1 IBS VSS VSS sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmi1 a1 D1 e1 VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmf1 b1 b1 e1 VSS sg13_hv_nmos w=32u l=2u ng=4 as=4.8p ad=4.8p ps=34u pd=34u
xml1 a1 a1 VDD VDD sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmo1 b1 a1 VDD VDD sg13_hv_pmos w=32u l=8u ng=4 as=4.8p ad=4.8p ps=34u pd=34u

xmt2 e2 IBS VSS VSS sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmi2 a2 D2 e2 VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmf2 b2 b2 e2 VSS sg13_hv_nmos w=32u l=2u ng=4 as=4.8p ad=4.8p ps=34u pd=34u
xml2 a2 a2 VDD VDD sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmo2 b2 a2 VDD VDD sg13_hv_pmos w=32u l=8u ng=4 as=4.8p ad=4.8p ps=34u pd=34u

* power-down holds
* Both diode loops are held at VSS, drains and gates, and GX with them. D1 is
* every cascode's gate, so the cascodes and the output are off as well.
xpd1 D1 PD VSS VSS sg13_hv_nmos w=1u l=1.25u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ longer than xpd2, so D1 on its smaller plate falls no faster and the cascode gates kick IOUT no harder
xpd2 D2 PD VSS VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpg1 G1 PD VSS VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpg2 G2 PD VSS VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpgx GX PD VSS VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* buffer mirrors off, or their decay charges the plates
* The pull-ups are long. At 1u/0.4u the transient stopped on "timestep too
* small" at the PD shifter output as PD rose.
xpa1 a1 PDB VDD VDD sg13_hv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpa2 a2 PDB VDD VDD sg13_hv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
