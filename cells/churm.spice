* churm top cell
.subckt churm VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE PD
xip VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE PD d1 d1 d1 d2 d2 d2 churm_open
.ends

* Follower gates F1 and F2 are brought out so that the loop bench can open
* each diode loop at a gate, where voltage injection alone gives the return
* ratio. The duplicator outputs I1 and I2 are brought out so that the flat
* bench can read the copy currents through a 0 V probe.
.subckt churm_open VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE PD I1 D1 F1 I2 D2 F2

* level shifters, idle state code 8, low range and running
xls3 VDD VDDD VSS CODE3 c3 c3b VSS VDD churm_ls
xls2 VDD VDDD VSS CODE2 c2 c2b VDD VSS churm_ls
xls1 VDD VDDD VSS CODE1 c1 c1b VDD VSS churm_ls
xls0 VDD VDDD VSS CODE0 c0 c0b VDD VSS churm_ls
xlsr VDD VDDD VSS RANGE rng rngb VDD VSS churm_ls
xlsp VDD VDDD VSS PD halt haltb VDD VSS churm_ls

* bias and tap control
xbias VDD VSS rng rngb ibs ibd ibv1 ibv2 ibr go halt haltb churm_bias
xdac VDD VSS ibd c3 c2 c1 c0 c3b c2b c1b c0b ictrl1 ictrl2 haltb churm_dac
xvc1 VDD VSS mid1 vr1 ibv1 ictrl1 g1 churm_varctl
xvc2 VDD VSS mid2 vr2 ibv2 ictrl2 g2 churm_varctl

* signal path
xdup  VDD VSS IIN I1 I2 halt haltb churm_dup
xcore VDD VSS D1 D2 F1 F2 g1 g2 gx mid1 mid2 vr1 vr2 D1 D1 odl odh sh churm_core
xsink VDD VSS ibs rng rngb g1 g2 D1 D2 gx halt haltb churm_sink
xout  VDD VSS rng rngb ibs D1 odl odh IOUT sh ibr go churm_out

* estimated wire loads
cw1 D1 VSS 40f
cw2 D2 VSS 40f
cw6 vr1 VSS 20f
cw7 vr2 VSS 20f
cw8 IIN VSS 50f
cw9 IOUT VSS 50f
.ends
