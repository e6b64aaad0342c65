* churm_range
.subckt churm_range VDD VSS RANGE RANGEB VCASH VCASL BRANGE BRANGEB CRANGE CRANGEB

* slow release of VCASH
* Leaving the high range, VCASH falls at a fraction of IBC into about 1.5 pF,
* 0.1 V/us at slow_cold. The high segments then fade out over about 1.5 us
* while the bias, and so the potentiometer, is still high. A faster fall would
* also kick GX down through the drain-gate capacitance of M3H.
xmrs VCASH RANGEB nr VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrc nr VCASL VSS VSS sg13_hv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcr VCASH VSS cap_cmim w=28u l=28u

* timer for the bias range
* The timer node falls from VDD at the same kind of current, so the bias
* range follows about 1 us after the high segments have left (10 us after
* RANGE at slow_cold).
xtp timer RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xts timer RANGEB nt VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtc nt VCASL VSS VSS sg13_hv_nmos w=0.5u l=30u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xct timer VSS cap_cmim w=30u l=30u
xtr timer BRANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the timer at VSS in the low range and at power-up

* bias range, high while RANGE is high or the timer has not run out
xpr np RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpv hold timer np VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnr hold RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnv hold timer VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnp np RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ defines np in the high range

* buffers, three stages for a sharp edge on the kick capacitors of churm_varctl
xp1 h1 hold VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn1 h1 hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp2 h2 h1 VDD VDD sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xn2 h2 h1 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpa BRANGE h2 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 as=2.4p ad=2.4p ps=18u pd=18u
xna BRANGE h2 VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xpb BRANGEB BRANGE VDD VDD sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnb BRANGEB BRANGE VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* compensation range, high once the high segments are in
* Entering the high range, the bias rises first and D moves up by about
* n UT ln 10 on the 4 pF alone. The 16 pF join later, with the high segments.
xpc1 ce RANGE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc2 ce VCASH VDD VDD sg13_hv_pmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak, sets the threshold near the NMOS threshold
xnc1 ce RANGE nce VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnc2 nce VCASH VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpce nce RANGE VDD VDD sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ defines nce in the low range
xpc3 c1 ce VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnc3 c1 ce VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpc4 CRANGEB c1 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnc4 CRANGEB c1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc5 CRANGE CRANGEB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnc5 CRANGE CRANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
