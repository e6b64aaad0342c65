* churm_out
.subckt churm_out VDD VSS RANGE RANGEB IBS D1 ODL ODH IOUT VCASH

* output cascodes, matched to the loop cascodes in churm_core
xmc3l IOUT D1 ODL VSS sg13_hv_nmos w=40u l=1u ng=2 as=6p ad=6p ps=42u pd=42u
xmc3h IOUT VCASH ODH VSS sg13_hv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u

* added high cascode width, switched by RANGE
* At code 15 M3H carries 3.6 times M1H's current, and xmc3h alone left M3H's
* drain at 80 mV (ff, 125 C, 50 uA). With xmc3x beside it M3H's drain stays
* near 190 mV. The width is not simply added to xmc3h, because at VGS = 0 an
* NMOS of 1 um length or more leaks about 14 pA per um of width at ff 125 C,
* and in the low range that leak from IOUT raises the gain at 10 nA and code 0
* by about 1.6% for every 12 um. xmc3x therefore reaches ODH through a range
* switch, and in the low range a follower from D1 holds its source about one
* threshold below D1, so its gate sits well below its source.
xmc3x IOUT vcasx nx VSS sg13_hv_nmos w=18u l=0.5u ng=3 as=2.7p ad=2.7p ps=22.5u pd=22.5u
xmcs nx RANGE ODH VSS sg13_hv_nmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=30u pd=30u $ 7 mV at ss -40 C, 50 uA, code 15
xmcw VDD RANGEB nv VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcu nv D1 nx VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* gate of xmc3x, VCASH in the high range, falling on its own on leaving it
* Left on VCASH, the added gate slowed the fade of VCASH, and the output dip
* on leaving the high range came 5 us later (ss, -40 C, 1 uA), after the
* 20 us settling window. The pull-down is limited like VCASH's own, so the
* pass gate does not drain VCASH while both conduct at the RANGE edge.
xtn vcasx RANGE VCASH VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtp vcasx RANGEB VCASH VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtd vcasx RANGEB ntd VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtl ntd IBS VSS VSS sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1/16 of the sink diode

* Every cascode gate sits at D1 (the low ones always, the high ones in the
* high range), so each cascode source lands one cascode VGS below D1 at any
* corner and current. A fixed bias left the loop cascodes in triode where
* D1 falls to 0.45 V (ff, 125 C).

* high cascodes follow D1 in the high range, held at VSS in the low range
* 0.5 square keeps the off leakage from D1 near 6 pA at ff 125 C
xmsn D1 join  VCASH VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp D1 joinb VCASH VDD sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsd VCASH RANGEB nsd VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Leaving the high range, VCASH falls at a sixteenth of the sink unit current,
* over about 5 us, so the high segments fade out while the loops move G1 and G2
* up by n UT ln 45. A step drop took the output to a seventh for 1.5 us.
xmsl nsd IBS VSS VSS sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1/16 of the sink diode

* join delay
* Entering the high range, joinb falls at an eighth of the sink unit current
* and the gate to D1 closes as joinb crosses the inverter threshold, 0.3 to
* 0.5 us after RANGE. By then the followers, on their tenfold sink current,
* have taken G1 and G2 most of the way down, so the high segments join near
* their settled share. Joined at once they pulled D1 down, and the output
* spiked and then fell to 0.47 of its settled value at slow_cold. Joined
* after 1 us they come too late, because the re-settling VAR drive then dips
* the output to 0.44. Leaving the high range, joinb rises at once.
xjbu joinb RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xjbd joinb RANGE nj VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xjbl nj IBS VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1/8 of the sink diode
xcj joinb VSS cap_cmim w=3u l=3u $ 13 fF of the roughly 28 fF on joinb
xjip join joinb VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xjin join joinb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
