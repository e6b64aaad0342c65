* churm_out
.subckt churm_out VDD VSS RANGE RANGEB IBS D1 ODL ODH IOUT SH IBR GO

* output cascodes, matched to the loop cascodes in churm_core
xmc3l IOUT D1 ODL VSS sg13_hv_nmos w=40u l=1u ng=2 as=6p ad=6p ps=42u pd=42u
xmc3h IOUT D1 ODH VSS sg13_hv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u

* Every cascode gate sits at D1, so each cascode source lands one cascode VGS
* below D1 at any corner and current. A fixed bias left the loop cascodes in
* triode where D1 falls to 0.45 V (ff, 125 C).

* high segment source
* The high cascodes stay on in both ranges, and the flipped follower xmf, xms
* holds SH at ramp less one VGS of xmf. In the low range the ramp rests on
* the clamp xmr, whose current density is far above that of xmf, so SH sits
* near n UT ln(density ratio) (0.11 V at tt) and the high segments carry a
* fixed share of each diode. Entering the high range the ramp falls at 1/32
* of the sink unit into about 1 pF and SH follows to VSS, which scales the
* three high segments alike. In the high range the ramp rests where the
* replica diode xmk carries the trickle of xmik, about 40 mV below the
* follower's threshold, so SH starts to rise soon after RANGE falls. The
* ramp used to fall to 80 mV there and left SH at VSS for over 100 us.

* bias from the reference, the same in both ranges
xpbp IBR IBR VDD VDD sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnbp nb IBR VDD VDD sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnbn nb nb VSS VSS sg13_hv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* follower
xmib y IBR VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmf y ramp SH VSS sg13_hv_nmos w=20u l=1u ng=2 as=3p ad=3p ps=22u pd=22u
xms SH y VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20 as=30p ad=30p ps=220u pd=220u

* ramp, charged in the low range and discharged in the high range
xmr ramp ramp VSS VSS sg13_hv_nmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmiu nu IBR VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xsu ng RANGE nu VDD sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsg ramp GO ng VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsd ramp RANGE nd VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmid nd nb VSS VSS sg13_hv_nmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcr ramp VSS cap_cmim w=14u l=14u

* high-range rest of the ramp
* The follower xkf holds the ramp about 1.5 n UT below the point where xmf
* conducts its bias, so SH sits at VSS and starts to rise soon after RANGE
* falls. A clamp diode in the discharge path slowed the last 0.1 V of the
* fall to tens of microseconds.
xkq vk IBR VDD VDD sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xkb vk vk ka VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ xkf at its current density
xka ka ka VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ xmf at 2.5 times its current density
xkf VDD vk ramp VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends
