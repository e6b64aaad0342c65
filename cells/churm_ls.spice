* churm_ls
.subckt churm_ls VDD VDDD VSS IN OUT OUTB HOLD0 HOLD1

* input inverter on VDDD
xmi1 inb IN VDDD VDDD sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmi2 inb IN VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* latch, pull-downs strong enough at 1.08 V gate drive on the slow corner
xmn1 xb IN  VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmn2 x  inb VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp1 xb x  VDD VDD sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp2 x  xb VDD VDD sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* idle state while VDDD is absent: tie HOLD0 to VDD for 0, HOLD1 to VDD for 1
* The gate capacitors pull one side along with the VDD ramp, and the enabled
* half-latch keeper holds it with no static current once the latch has decided.
xcx  HOLD1 x  HOLD1 VSS sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcxb HOLD0 xb HOLD0 VSS sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmk0 x  xb k0 VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xme0 k0 HOLD0 VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmk1 xb x  k1 VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xme1 k1 HOLD1 VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output inverters on VDD, one from each side for equal loading
xmb1 OUTB x VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb2 OUTB x VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmb3 OUT xb VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb4 OUT xb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
