* churm_varctl
.subckt churm_varctl VDD VSS MID GATE IB ICTRL

* ICTRL input and mirrors
xmpc ICTRL ICTRL VDD VDD sg13_hv_pmos w=40u l=20u ng=4 as=12p ad=12p ps=80.6u pd=80.6u $ 4 units of 10u/20u, W/L 2 keeps Vov near 0.2 V at 1.9 uA
xmpg GATE ICTRL VDD VDD sg13_hv_pmos w=40u l=20u ng=4 as=12p ad=12p ps=80.6u pd=80.6u $ copy of xmpc, long L so VSD up to 2.2 V costs little
xmpk sink ICTRL VDD VDD sg13_hv_pmos w=10u l=20u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ one unit, ICTRL/4 to save supply

* Gate diode on the replica
xmn GATE GATE nodeb VSS sg13_hv_nmos w=20u l=5u ng=1 as=6p ad=6p ps=40.6u pd=40.6u $ exact copy of one VAR half, bulk at VSS for the same body effect

* Slow the gate to the pace of the B sink
* The sink mirror below is four times slower than the gate diode, so without
* this cap every ICTRL step lifts B and the gate overshoots by about 80 %.
xcg GATE VSS cap_cmim w=45u l=45u

* ICTRL sink at B
xmnk sink sink VSS VSS sg13_hv_nmos w=40u l=4u ng=1 as=12p ad=12p ps=80.6u pd=80.6u $ unit W/L 10, weak inversion up to 475 nA
xmnb nodeb sink VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=48p ad=48p ps=320.6u pd=320.6u $ 4 units, saturated at VB 0.15 V in weak inversion

* IB diode and reference
xmni IB IB VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=48p ad=48p ps=320.6u pd=320.6u $ weak inversion up to 500 nA, low VGS for the bias output
xmnp pref IB VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=48p ad=48p ps=320.6u pd=320.6u $ copy of xmni, full Ib so pref charges its gates within a few us

* Twice Ib into the follower source
xmpb pref pref VDD VDD sg13_hv_pmos w=10u l=5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ short enough to keep the pref node light
xmps nodes pref VDD VDD sg13_hv_pmos w=20u l=5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u $ 2x xmpb, 2 Ib

* MID replica
xmpf follow MID nodes nodes sg13_hv_pmos w=20u l=10u ng=1 as=6p ad=6p ps=40.6u pd=40.6u $ follower, gate only on MID, 200 um2 for matching
xmpd nodeb nodeb nodes nodes sg13_hv_pmos w=20u l=10u ng=1 as=6p ad=6p ps=40.6u pd=40.6u $ copy of xmpf, bulk at source so the VSG cancels

* Sink the follower current again at B
* The B sink copies the follower drain current rather than IB, so xmpf and
* xmpd carry equal currents even when the 2 Ib source is off by several percent.
xmnf follow follow VSS VSS sg13_hv_nmos w=160u l=8u ng=2 as=48p ad=48p ps=320.6u pd=320.6u $ weak inversion, holds xmpf VSD near that of xmpd
xmns nodeb follow VSS VSS sg13_hv_nmos w=160u l=8u ng=2 as=48p ad=48p ps=320.6u pd=320.6u $ copy of xmnf, long L for low DIBL at VB 0.15 V

.ends
