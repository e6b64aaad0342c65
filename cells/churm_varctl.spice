* churm_varctl
.subckt churm_varctl VDD VSS MID GATE IB ICTRL END

* ICTRL input and mirrors
* Every unit is 10/40, so the copies sit near moderate inversion, where a VT
* offset moves their current less than in weak inversion.
xmpc ICTRL ICTRL VDD VDD sg13_hv_pmos w=20u l=40u ng=2 as=6p ad=6p ps=40.6u pd=40.6u $ two units, 800 um2; more area slows the start-up, because ICTRL charges these gates
xmpg GATE ICTRL VDD VDD sg13_hv_pmos w=10u l=40u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ one unit, ICTRL/2 into the gate diode, long L so VSD up to 2.2 V costs little
xmpk sink ICTRL VDD VDD sg13_hv_pmos w=10u l=40u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ one unit, the same ICTRL/2 for the sink at B

* Gate diode on the replica
* Two VAR halves in series carry ICTRL/2 at the VGS that one half has at
* ICTRL, so the diode has twice the area of one half for half the current.
xmga GATE GATE gatemid VSS sg13_hv_nmos w=96u l=4u ng=4 as=14.4p ad=14.4p ps=104u pd=104u $ copy of one VAR half, bulk at VSS for the same body effect
xmgb gatemid GATE nodeb VSS sg13_hv_nmos w=96u l=4u ng=4 as=14.4p ad=14.4p ps=104u pd=104u $ copy of one VAR half

* ICTRL sink at B
xmnk sink sink VSS VSS sg13_hv_nmos w=240u l=16u ng=6 as=72p ad=72p ps=480.6u pd=480.6u $ copy of xmnb, 1:1 for matching
xmnb nodeb sink VSS VSS sg13_hv_nmos w=240u l=16u ng=6 as=72p ad=72p ps=480.6u pd=480.6u $ 3840 um2 for matching, W/L 15 stays saturated at VB 0.28 V and 1.4 uA at ff 125 C

* IB diode and reference
xmni IB IB VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=48p ad=48p ps=320.6u pd=320.6u $ weak inversion up to 500 nA, low VGS for the bias output
xmnp pref IB VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=48p ad=48p ps=320.6u pd=320.6u $ copy of xmni, full Ib so pref charges its gates within a few us

* Four times Ib into the follower source
xmpb pref pref VDD VDD sg13_hv_pmos w=10u l=5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ short enough to keep the pref node light
xmps nodes pref VDD VDD sg13_hv_pmos w=40u l=5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u $ 4x xmpb, 2 Ib in each of xmpf and xmpd halves the B error from the ICTRL sink

* MID replica
xmpf follow MID nodes nodes sg13_hv_pmos w=160u l=5u ng=4 as=24p ad=24p ps=170u pd=170u $ follower, gate only on MID, 800 um2 for matching, W/L 32 for weak inversion so a current error moves B less
xmpd nodeb nodeb nodes nodes sg13_hv_pmos w=160u l=5u ng=4 as=24p ad=24p ps=170u pd=170u $ copy of xmpf, bulk at source so the VSG cancels

* Sink the follower current again at B
* The B sink copies the follower drain current rather than IB, so xmpf and
* xmpd carry equal currents even when the 2 Ib source is off by several percent.
xmnf follow follow VSS VSS sg13_hv_nmos w=160u l=12u ng=2 as=48p ad=48p ps=320.6u pd=320.6u $ 1920 um2 for matching, weak inversion, holds xmpf VSD near that of xmpd
xmns nodeb follow VSS VSS sg13_hv_nmos w=160u l=12u ng=2 as=48p ad=48p ps=320.6u pd=320.6u $ copy of xmnf, long L for low DIBL at VB 0.15 V

* Hold MID at the VAR's end while the VAR is off
* With the VAR off, MID floats on the follower's gate and rides up with its
* source and well to near VDD at power-up. Connecting the VAR then dumps that
* charge into GX, G1 and G2 and the output overshoots several times. The
* detector sits beside the gate diode with its VGS, so the switch opens as
* the VAR turns on at any code but 0.
xmpo hold pref VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ Ib/20 pull-up, 2.5 nA in the low range
xmdt hold GATE nodeb VSS sg13_hv_nmos w=40u l=2u ng=2 as=6p ad=6p ps=42u pd=42u $ 20 squares sink four times the pull-up at code 1
xmsw MID hold END VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ gate near MID in use, leaks picoamps against 70 nA in the VAR
.ends
