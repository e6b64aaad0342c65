* churm_core
.subckt churm_core VDD VSS D1 D2 F1 F2 G1 G2 GX MID1 MID2 VR1 VR2 VCASL VCASH ODL ODH SH

* low segment, unit 56/5 (280 um^2 for 1.2 % at -40 C, IC 0.3 at 1 uA)
xm2l  s2l G2 VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm1la s1l G1 VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm1lb s1l G1 VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm1lc s1l G1 VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm1ld s1l G1 VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm3la ODL GX VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm3lb ODL GX VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm3lc ODL GX VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u
xm3ld ODL GX VSS VSS sg13_hv_nmos w=56u l=5u ng=2 as=8.4p ad=8.4p ps=57u pd=57u

* high segment, unit 343/0.7 (490 squares, IC 0.3 at 50 uA with the low unit)
* Their common source SH joins and leaves them by one factor for all three.
xm2h s2h G2 SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm1ha s1h G1 SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm1hb s1h G1 SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm1hc s1h G1 SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm1hd s1h G1 SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm3ha ODH GX SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm3hb ODH GX SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm3hc ODH GX SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u
xm3hd ODH GX SH VSS sg13_hv_nmos w=343u l=0.7u ng=16 as=51p ad=51p ps=360u pd=360u

* loop cascodes, matched to the output cascodes in churm_out
xmc1l D1 VCASL s1l VSS sg13_hv_nmos w=40u l=1u ng=2 as=6p ad=6p ps=42u pd=42u
xmc2l D2 VCASL s2l VSS sg13_hv_nmos w=40u l=1u ng=2 as=6p ad=6p ps=42u pd=42u

* range switches in the drain path; 24 squares keep the off leakage near 0.3 nA at ff 125 C
xmc1h D1 VCASH s1h VSS sg13_hv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u
xmc2h D2 VCASH s2h VSS sg13_hv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u

* followers, weak inversion at the top of each range for gm = I/UT
xm4 VDD F1 G1 VSS sg13_hv_nmos w=40u l=0.5u ng=8 as=6p ad=6p ps=48u pd=48u
xm5 VDD F2 G2 VSS sg13_hv_nmos w=20u l=0.5u ng=4 as=3p ad=3p ps=24u pd=24u

* potentiometer halves, matched to the diodes in churm_varctl
* 384 um^2 each for 0.36 mV sigma(VT). W/L 6 keeps R1 parallel R2 at 42 kOhm
* with 1 uA ICTRL, and more area pulls bw_high at slow_cold toward its limit.
xr1a G1   VR1 MID1 VSS sg13_hv_nmos w=96u l=4u ng=4 as=14.4p ad=14.4p ps=104u pd=104u
xr1b MID1 VR1 GX   VSS sg13_hv_nmos w=96u l=4u ng=4 as=14.4p ad=14.4p ps=104u pd=104u
xr2a GX   VR2 MID2 VSS sg13_hv_nmos w=96u l=4u ng=4 as=14.4p ad=14.4p ps=104u pd=104u
xr2b MID2 VR2 G2   VSS sg13_hv_nmos w=96u l=4u ng=4 as=14.4p ad=14.4p ps=104u pd=104u
.ends
