* Churm supply current split by leaf instance
* Appended to the corner lines of a signoff idd run, which define the models,
* the corner parameters and the cells.

.subckt churm_split VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE PD

* own supply branch of every leaf
vls3 VDD s_ls3 0
vls2 VDD s_ls2 0
vls1 VDD s_ls1 0
vls0 VDD s_ls0 0
vlsr VDD s_lsr 0
vlsp VDD s_lsp 0
vbias VDD s_bias 0
vdac VDD s_dac 0
vvc1 VDD s_vc1 0
vvc2 VDD s_vc2 0
vdup VDD s_dup 0
vcore VDD s_core 0
vsink VDD s_sink 0
vout VDD s_out 0

xls3 s_ls3 VDDD VSS CODE3 c3 c3b VSS s_ls3 churm_ls
xls2 s_ls2 VDDD VSS CODE2 c2 c2b s_ls2 VSS churm_ls
xls1 s_ls1 VDDD VSS CODE1 c1 c1b s_ls1 VSS churm_ls
xls0 s_ls0 VDDD VSS CODE0 c0 c0b s_ls0 VSS churm_ls
xlsr s_lsr VDDD VSS RANGE rng rngb s_lsr VSS churm_ls
xlsp s_lsp VDDD VSS PD halt haltb s_lsp VSS churm_ls
xbias s_bias VSS rng rngb ibs ibd ibv1 ibv2 ibr go halt haltb churm_bias
xdac s_dac VSS ibd c3 c2 c1 c0 c3b c2b c1b c0b ictrl1 ictrl2 haltb churm_dac
xvc1 s_vc1 VSS mid1 vr1 ibv1 ictrl1 g1 churm_varctl
xvc2 s_vc2 VSS mid2 vr2 ibv2 ictrl2 g2 churm_varctl
xdup s_dup VSS IIN d1 d2 halt haltb churm_dup
xcore s_core VSS d1 d2 d1 d2 g1 g2 gx mid1 mid2 vr1 vr2 d1 d1 odl odh sh churm_core
xsink s_sink VSS ibs rng rngb g1 g2 d1 d2 gx halt haltb churm_sink
xout s_out VSS rng rngb ibs d1 odl odh IOUT sh ibr go churm_out

cw1 d1 VSS 40f
cw2 d2 VSS 40f
cw6 vr1 VSS 20f
cw7 vr2 VSS 20f
cw8 IIN VSS 50f
cw9 IOUT VSS 50f
.ends

.param rng=0 b3=1 b2=0 b1=0 b0=0
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vddd}
vc3 p3 0 {b3*vddd}
vc2 p2 0 {b2*vddd}
vc1 p1 0 {b1*vddd}
vc0 p0 0 {b0*vddd}
vrg pr 0 {rng*vddd}
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k
vin pin nin 0
vout ld pout 0
xload ld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
cload ld 0 2p

.option rshunt=1e12
.param iin=10n
iin nin 0 {iin}
cin nin 0 1p
rin nin 0 {100/iin}
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm_split

.control
set num_threads=1

* operating point, low range at 10 nA
op
let input = i(vin)
let total = 1e6*(-i(vdd) - input)
let output = 1e9*i(vout)
echo "total_ua = $&total"
echo "output_na = $&output"

* current out of VDD into each leaf
foreach leaf ls3 ls2 ls1 ls0 lsr lsp bias dac vc1 vc2 dup core sink out
  let branch = 1e9*i(v.xdut.v$leaf)
  echo "leaf $leaf na = $&branch"
end

* every bias node
foreach node ibs ibd ibv1 ibv2 ibr go ictrl1 ictrl2 d1 d2 g1 g2 gx sh
  let level = v(xdut.$node)
  echo "node $node v = $&level"
end

* drain current of every transistor
show all : ids
.endc
.end
