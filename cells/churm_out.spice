* churm_out
.subckt churm_out VDD VSS RANGE RANGEB BRANGEB ODL ODH IOUT VCASL VCASH

* output cascodes, matched to the loop cascodes in churm_core
xmc3l IOUT VCASL ODL VSS sg13_hv_nmos w=40u l=1u ng=2 as=6p ad=6p ps=42u pd=42u
xmc3h IOUT VCASH ODH VSS sg13_hv_nmos w=24u l=1u ng=2 as=3.6p ad=3.6p ps=26u pd=26u

* low cascode bias, one VGS of a 0.025-square diode carrying the bias current
xmbl VCASL VCASL VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* copy IBC into the high cascode bias
xmbc  pbias VCASL VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb  pbias pbias VDD VDD sg13_hv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpbo vhigh pbias VDD VDD sg13_hv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* high cascode bias sits 0.15 V above the VGS of M3H's cascode at 200 uA
xmbh vhigh vhigh VSS VSS sg13_hv_nmos w=0.5u l=30u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* range switch, VCASH held at VSS once the bias range is low
* Leaving the high range, churm_range lowers VCASH slowly first, so that
* the high segments fade out while GX can still follow through the VARs.
xmsn vhigh RANGE  VCASH VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsp vhigh RANGEB VCASH VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsd VCASH BRANGEB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends
