* churm_sink
.subckt churm_sink VSS IBS RANGE G1 G2 D1 D2

* follower sinks, 2-square unit in weak inversion down to 0.15 V at ff 125 C
xmd  IBS IBS VSS VSS sg13_hv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xms1 G1 IBS VSS VSS sg13_hv_nmos w=112u l=4u ng=4 as=16.8p ad=16.8p ps=116u pd=116u
xms2 G2 IBS VSS VSS sg13_hv_nmos w=32u l=4u ng=2 as=4.8p ad=4.8p ps=34u pd=34u

* fixed compensation, 3 pF with the drain and follower gates making 4 pF
xc1 D1 VSS cap_cmim w=45u l=45u
xc2 D2 VSS cap_cmim w=45u l=45u

* range compensation, 16 pF each through a 50-Ohm switch
* The switch sits on the top plate. Below the plate it would leave the cap in
* series with the off switch, whose leakage conductance at 125 C puts the
* whole 16 pF on D1 above a few hundred Hz in the low range.
xc1h t1 VSS cap_cmim w=52u l=52u
xc1i t1 VSS cap_cmim w=52u l=52u
xc1j t1 VSS cap_cmim w=52u l=52u
xc1k t1 VSS cap_cmim w=52u l=52u
xc2h t2 VSS cap_cmim w=52u l=52u
xc2i t2 VSS cap_cmim w=52u l=52u
xc2j t2 VSS cap_cmim w=52u l=52u
xc2k t2 VSS cap_cmim w=52u l=52u
xsw1 D1 RANGE t1 VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=15p ad=15p ps=106u pd=106u
xsw2 D2 RANGE t2 VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=15p ad=15p ps=106u pd=106u
.ends
