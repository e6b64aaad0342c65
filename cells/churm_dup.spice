* churm_dup
.subckt churm_dup VDD VSS IIN D1 D2 PD PDB

* mirror devices, 4 squares at 155 um^2 (0.9 % at 100 nA)
* Far fewer squares than the 43-square leakage ceiling raise the input VSG at
* 10 nA on ff at 125 C, so the diode-connected input cascode stays out of
* triode and the input device keeps the VSD of the copies within 0.5 UT.
xmp0 s0 IIN VDD VDD sg13_hv_pmos w=25u l=6.2u ng=2 as=3.8p ad=3.8p ps=29u pd=29u
xmp1 s1 IIN VDD VDD sg13_hv_pmos w=25u l=6.2u ng=2 as=3.8p ad=3.8p ps=29u pd=29u
xmp2 s2 IIN VDD VDD sg13_hv_pmos w=25u l=6.2u ng=2 as=3.8p ad=3.8p ps=29u pd=29u

* self-biased cascodes, gates on the input pin
* 16 times the squares of the mirror device, so its VSD is n UT ln 16 in weak inversion
xmc0 IIN IIN s0 s0 sg13_hv_pmos w=32u l=0.5u ng=2 as=4.8p ad=4.8p ps=36u pd=36u
xmc1 D1  cg s1 s1 sg13_hv_pmos w=32u l=0.5u ng=2 as=4.8p ad=4.8p ps=36u pd=36u
xmc2 D2  cg s2 s2 sg13_hv_pmos w=32u l=0.5u ng=2 as=4.8p ad=4.8p ps=36u pd=36u

* power-down of the copies
* The copy cascodes take their gate from the pin through a switch and are
* pulled to VDD in power-down, so I1 and I2 stop while the input device stays
* a diode and the source keeps its compliance.
xpg cg PD IIN VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ gate path only, no DC current
* The pull-up overlaps the pass for a few ns at each PD edge and then feeds
* the input pin, so it is kept weak.
xpo cg PDB VDD VDD sg13_hv_pmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 1 uA, charges cg within 1 us
.ends
