* churm_out
.subckt churm_out VDD VSS RANGE RANGEB IBS D1 ODL ODH IOUT SH IBR GO

* output cascodes, matched to the loop cascodes in churm_core
xmc3l IOUT D1 ODL VSS sg13_hv_nmos w=40u l=1u ng=2 as=6p ad=6p ps=42u pd=42u
xmc3h IOUT D1 ODH VSS sg13_hv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u

* added high cascode width
* At code 15 M3H carries 3.6 times M1H's current, and xmc3h alone left M3H's
* drain at 80 mV (ff, 125 C, 50 uA). xmc3x beside it gives 2.5 times the loop
* cascode's squares, enough for code 15 while the drain gap at code 0 stays
* near 90 mV. A cascode three times wider put code 8 at 2.3%, because a
* positive drain gap grows with current.
xmc3x IOUT D1 ODH VSS sg13_hv_nmos w=18u l=0.5u ng=3 as=2.7p ad=2.7p ps=22.5u pd=22.5u

* Every cascode gate sits at D1, so each cascode source lands one cascode VGS
* below D1 at any corner and current. A fixed bias left the loop cascodes in
* triode where D1 falls to 0.45 V (ff, 125 C).

* high segment source
* The high cascodes stay on in both ranges, and the flipped follower xmf, xms
* holds SH at ramp less one VGS of xmf. In the low range the ramp rests on
* the clamp xmr, so SH sits near 0.1 V and the high segments carry a small
* share of each diode. Entering the high range the ramp falls over about
* 10 us and SH follows down, which scales the three high segments alike.
* Leaving it, the ramp waits for GO, the end of the VAR drive fade, and then
* rises over about 8 us. Every bias here comes from IBR, because one from IBS
* stepped with RANGE and made SH jump 10 us after the change.

* bias
xpbp IBR IBR VDD VDD sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnbp nb IBR VDD VDD sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnbn nb nb VSS VSS sg13_hv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* follower
xmib y IBR VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmf y ramp SH VSS sg13_hv_nmos w=20u l=1u ng=2 as=3p ad=3p ps=22u pd=22u
xms SH y VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20 as=30p ad=30p ps=220u pd=220u

* ramp
xmr ramp ramp VSS VSS sg13_hv_nmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmiu nu IBR VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xsu ng RANGE nu VDD sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsg ramp GO ng VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsd ramp RANGE nd VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmid nd nb VSS VSS sg13_hv_nmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcr ramp VSS cap_cmim w=14u l=14u

* high-range rest of the ramp
* The follower xkf holds the ramp a little above the point where xmf
* conducts its bias, so SH is regulated 6 to 30 mV above VSS instead of
* sitting at VSS with y at VDD. From there SH follows the ramp at once when
* RANGE falls. Parked at VSS, it waited until y came down from VDD and then
* jumped by 0.1 V within 2 us, which dipped the output to 0.46 (fast_hot).
* A clamp diode in the discharge path slowed the last 0.1 V of the fall to
* tens of microseconds.
xkq vk IBR VDD VDD sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xkb vk vk ka VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ xkf at its current density
xka ka ka VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ xmf at 2.5 times its current density
xkf VDD vk ramp VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends
