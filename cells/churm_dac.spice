* churm_dac
.subckt churm_dac VDD VSS IBD D3 D2 D1 D0 D3B D2B D1B D0B ICTRL1 ICTRL2 PDB

* input diode, four units
xmd0 IBD IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  ; 48 um^2 for about 1 mV sigma(VT), long L, weak inversion at 12.5 nA, moderate at 160 nA
xmd1 IBD IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmd2 IBD IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmd3 IBD IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* always-on unit
* It goes through a switch pair tied on and off, so both outputs see the same switch count
* and drain voltage at code 8 and split exactly equally there.
xmu0 always IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  ; same unit as the diode
xms0a ICTRL1 VDD always VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; W/L = 1, one switch per unit for equal current density
xms0b ICTRL2 VSS always VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; dummy off switch, mirrors the loading on ICTRL2

* bit 0, 1 unit
xmu1 group0 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  ; one instance per unit for independent mismatch
xms1a0 ICTRL1 D0B group0 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; off at VGS below -1.5 V, leakage in the fA range
xms1b0 ICTRL2 D0 group0 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 1, 2 units
xmu2 group1 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu3 group1 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xms2a0 ICTRL1 D1B group1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2a1 ICTRL1 D1B group1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2b0 ICTRL2 D1 group1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2b1 ICTRL2 D1 group1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 2, 4 units
xmu4 group2 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu5 group2 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu6 group2 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu7 group2 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xms3a0 ICTRL1 D2B group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3a1 ICTRL1 D2B group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3a2 ICTRL1 D2B group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3a3 ICTRL1 D2B group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3b0 ICTRL2 D2 group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3b1 ICTRL2 D2 group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3b2 ICTRL2 D2 group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3b3 ICTRL2 D2 group2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 3, 8 units
xmu8 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu9 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu10 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu11 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu12 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu13 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu14 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmu15 group3 IBD VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xms4a0 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a1 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a2 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a3 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a4 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a5 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a6 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4a7 ICTRL1 D3B group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b0 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b1 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b2 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b3 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b4 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b5 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b6 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4b7 ICTRL2 D3 group3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* power-down, the ICTRL diodes of churm_varctl held off
xpc1 ICTRL1 PDB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc2 ICTRL2 PDB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends churm_dac
