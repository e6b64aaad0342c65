* churm_bias
.subckt churm_bias VDD VSS RANGE RANGEB IBS IBD IBV1 IBV2 IBR GO PD PDB

* beta multiplier core
* NMOS unit 10u/4u, weak inversion at 100 nA, about 1 mV sigma offset against the 59 mV across the resistor
xmn1 ngate ngate VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* K = 8 units in fingers, common centroid with xmn1
xmn2 pgate ngate rtop VSS sg13_hv_nmos w=80u l=4u ng=8 as=24p ad=24p ps=165u pd=165u
* PMOS unit 1u/10u at 50 nA, moderate inversion for matching, short enough to keep pgate fast
xmp1 ngate pgate VDD VDD sg13_hv_pmos w=2u l=10u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xmp2 pgate pgate VDD VDD sg13_hv_pmos w=2u l=10u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u

* reference resistor
* 17 x 136 squares sets 100 nA per branch at tt
xr1 rtop r1 VSS rppd w=0.5u l=68u b=0
xr2 r1 r2 VSS rppd w=0.5u l=68u b=0
xr3 r2 r3 VSS rppd w=0.5u l=68u b=0
xr4 r3 r4 VSS rppd w=0.5u l=68u b=0
xr5 r4 r5 VSS rppd w=0.5u l=68u b=0
xr6 r5 r6 VSS rppd w=0.5u l=68u b=0
xr7 r6 r7 VSS rppd w=0.5u l=68u b=0
xr8 r7 r8 VSS rppd w=0.5u l=68u b=0
xr9 r8 r9 VSS rppd w=0.5u l=68u b=0
xr10 r9 r10 VSS rppd w=0.5u l=68u b=0
xr11 r10 r11 VSS rppd w=0.5u l=68u b=0
xr12 r11 r12 VSS rppd w=0.5u l=68u b=0
xr13 r12 r13 VSS rppd w=0.5u l=68u b=0
xr14 r13 r14 VSS rppd w=0.5u l=68u b=0
xr15 r14 r15 VSS rppd w=0.5u l=68u b=0
xr16 r15 r16 VSS rppd w=0.5u l=68u b=0
xr17 r16 VSS VSS rppd w=0.5u l=68u b=0

* start-up
* The start node is held low by xcs during the VDD ramp and pulled to VDD by
* xms1 once the core runs, so xms2 ends with VSG = 0. Only the leakage of the
* off device xmsl pulls it down otherwise, which keeps the zero-current state
* out of the DC solutions (an operating point with no start path can land there).
* sense copy, one mirror unit
xms1 start pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* injector, long to limit the kick into ngate to a few uA
xms2 ngate start inj VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* about 10x the injector gate capacitance against coupling from VDD
xcs start VSS cap_cmim w=10u l=10u
* off device, 0.3 nA at ff 125 C against the 50 nA of xms1
xmsl start VSS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* power-down
* Pull pgate to VDD and ngate to VSS, which stops every output, and reset the
* start node so that PD falling restarts the core as the VDD ramp does. The
* injector's source opens meanwhile, or it would feed the held ngate.
xpu pgate PDB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pgate and the start cap discharge within 1 us
xpn ngate PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpr start PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpi inj PD VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ drops a few mV at the injector's few uA
* Hold the outputs as well. Each output feeds a diode in another cell, and a
* floating diode gate decays as C n UT / t, which took its mirrors' current
* down to 7 nA only some 400 us after entry.
xpo1 IBS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpo2 IBD PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpo3 IBV1 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpo4 IBV2 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpo5 IBR PDB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* low range outputs
* mirror units as in the core, VSD above 1.3 V leaves wide margin for saturation
xmo_ibs IBS pgate VDD VDD sg13_hv_pmos w=2u l=10u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xmo_ibd IBD pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmo_ibv1 IBV1 pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmo_ibv2 IBV2 pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* high range adders
* Nine more mirror units per output, each passed by an NMOS switch in the drain
* whose gate ramps (slow or slowv). A switch in the source would shift VSG and
* the range ratio. The IBV switches are long, so their adders leave ahead of
* IBD and IBS on a falling gate.
xmh_ibs hi_ibs pgate VDD VDD sg13_hv_pmos w=18u l=10u ng=18 as=5.4p ad=5.4p ps=46.8u pd=46.8u
xsn_ibs IBS slow hi_ibs VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

xmh_ibd hi_ibd pgate VDD VDD sg13_hv_pmos w=9u l=10u ng=9 as=2.7p ad=2.7p ps=23.4u pd=23.4u
xsn_ibd IBD slow hi_ibd VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

xmh_ibv1 hi_ibv1 pgate VDD VDD sg13_hv_pmos w=9u l=10u ng=9 as=2.7p ad=2.7p ps=23.4u pd=23.4u
xsn_ibv1 IBV1 slowv hi_ibv1 VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

xmh_ibv2 hi_ibv2 pgate VDD VDD sg13_hv_pmos w=9u l=10u ng=9 as=2.7p ad=2.7p ps=23.4u pd=23.4u
xsn_ibv2 IBV2 slowv hi_ibv2 VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* sink and DAC adder gate
* slow rises at about 50 mV/us from its low-range rest to the clamp xscl
* when RANGE rises, so the sinks and the DAC current come in over about
* 10 us together with the VAR drive. When RANGE falls, slow falls at a few
* mV/us, and IBS and IBD fade over some 40 us after the VAR drive has left.
xsu slow RANGEB sup VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsus sup pgate VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xscl slow slow cl VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Open the clamp as RANGE falls, or it would drain the gate within 1 us.
xscs cl RANGE rep VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrp rep rep VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink diode at its high-range density
xsd slow RANGEB ramp VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsl ramp ngate VSS VSS sg13_hv_nmos w=1u l=50u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcs2 slow VSS cap_cmim w=8u l=8u

* VAR drive adder gate
* slowv falls about six times faster than slow, so the VAR drive leaves
* within about 10 us while the DAC current still keeps the potentiometer
* strong. Faded with the DAC current, the VAR drive moved the tap by 5 % at
* code 8 (charge of the MID followers into GX). Faded within 1 us, or
* together with a fast DAC fade, it turned both VARs off.
xsuv slowv RANGEB supv VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsusv supv pgate VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsclv slowv slowv clv VSS sg13_hv_nmos w=1u l=27u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xscsv clv RANGE rep VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsdv slowv RANGEB rampv VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xslv rampv ngate VSS VSS sg13_hv_nmos w=1u l=6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcsv slowv VSS cap_cmim w=8u l=8u

* end of the VAR drive fade
* GO rises once a replica of the IBV switch on a replica of the IBV diode
* passes less than 12 nA, and starts the SH ramp of churm_out.
xgp GO pgate VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgs GO slowv gd VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ IBV switch
xgd gd gd VSS VSS sg13_hv_nmos w=40u l=4u ng=1 as=12p ad=12p ps=80.6u pd=80.6u $ IBV diode at its low-range density

* low-range rest of both gates
* The followers xlf and xlfv hold each gate a few n UT below the point where
* its switches start to pass, so entering the high range has no dead time.
xlq vlref pgate VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlr vlref vlref lr1 VSS sg13_hv_nmos w=5u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlc lr1 lr1 lr2 VSS sg13_hv_nmos w=80u l=0.6u ng=4 as=12p ad=12p ps=86u pd=86u
xlp lr2 lr2 VSS VSS sg13_hv_nmos w=20u l=4u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xlf VDD vlref slow VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlfv VDD vlref slowv VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SH ramp reference, 1/80 of xmn1
xmo_ibr IBR ngate VSS VSS sg13_hv_nmos w=1u l=32u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends churm_bias
