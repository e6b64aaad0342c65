* churm_dup
.subckt churm_dup VDD VSS IIN D1 D2

* mirror devices, 42 squares (ten times the ff 125 C off current at 10 nA), 152 um^2 for 0.9 % at 100 nA
xmp0 s0 IIN VDD VDD sg13_hv_pmos w=80u l=1.9u ng=4 as=12p ad=12p ps=84u pd=84u
xmp1 s1 IIN VDD VDD sg13_hv_pmos w=80u l=1.9u ng=4 as=12p ad=12p ps=84u pd=84u
xmp2 s2 IIN VDD VDD sg13_hv_pmos w=80u l=1.9u ng=4 as=12p ad=12p ps=84u pd=84u

* self-biased cascodes, gates on the input pin
* 16 times the squares of the mirror device, so its VSD is n UT ln 16 in weak inversion
xmc0 IIN IIN s0 s0 sg13_hv_pmos w=360u l=0.5u ng=12 as=54p ad=54p ps=370u pd=370u
xmc1 D1  IIN s1 s1 sg13_hv_pmos w=360u l=0.5u ng=12 as=54p ad=54p ps=370u pd=370u
xmc2 D2  IIN s2 s2 sg13_hv_pmos w=360u l=0.5u ng=12 as=54p ad=54p ps=370u pd=370u
.ends
