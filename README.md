# Churm

Churm is a programmable-gain bias current distributor for a low-power
microcontroller on IHP SG13G2. It mirrors one input current into one output
current with a gain of about 1 to 3.7 set by a 4-bit code, and holds that gain
flat from 10 nA to 50 uA in two ranges chosen by the RANGE pin. The gain comes
from gate-voltage interpolation, as described in "A Wide Dynamic Range
Continuously Adjustable CMOS Current Mirror" (Gupta, Haslett and Trofimenkoff,
Sections II to IV). Every device is sg13_hv, the supply is 2.7 to 3.6 V and the
junction temperature -40 to 125 C.

Two diode-connected NMOS transistors M1 and M2, sized 4:1, carry copies of the
input current. Each closes its drain-to-gate loop through a source follower,
so the follower output is the gate voltage itself. A potentiometer of two
variable active resistors (VAR1, VAR2) drives the output transistor M3, sized
as M1, with VG3 = (1 - a) VG1 + a VG2. In weak inversion the gain is 4^a at
any current. The code splits a control current between the two VARs, so code 8
sets a = 0.5 (gain 2) by symmetry.

## Block diagram

```
            +-----------+  I1   +------------------------------------+
 IIN ------>| churm_dup |------>| D1 -> M4 -> G1, gate of M1 (4S)    |
            |           |  I2   | D2 -> M5 -> G2, gate of M2 (S)     |  OD   +-----------+
            +-----------+------>| G1 -- VAR1 -- GX -- VAR2 -- G2     |------>| churm_out |--> IOUT
                                | GX, gate of M3 (4S), drain OD      |       +-----------+
                                |             churm_core             |
                                +------------------------------------+
                                  ^ VR1, VR2              ^ sinks and Cd at D1, D2
 CODE[3:0], RANGE, PD -> churm_ls -> churm_dac -> churm_varctl churm_sink
                                  ^ IBD, IBV1, IBV2             ^ IBS, VCASL
                                  +------- churm_bias ----------+  (reference, start-up, RANGE scaling, power-down)
```

| cell | contents |
|---|---|
| churm_bias | weak-inversion beta multiplier with an rppd resistor, its start-up, PMOS current outputs scaled by 10 in the high range through adders that come in and leave on ramped switch gates, the fixed bias IBR of the SH drive, and GO, which marks the end of the VAR drive fade; PD stops the reference, resets its start-up and holds every output off |
| churm_dup | PMOS input diode and two copies with self-biased cascodes, whose cascode gates are cut from the input pin in power-down |
| churm_core | M1, M2 and M3 in a low-range and a high-range segment, their loop cascodes, followers M4 and M5, and the VAR halves; the three high segments share one source node SH, which joins them and takes them out by one common factor |
| churm_sink | follower sinks and the compensation at D1 and D2, 16 pF more each in the high range, with a lock-out that keeps a range switch open until its plate has had time to reach D, and the power-down holds of D1, D2, G1, G2 and GX |
| churm_varctl | gate drive of one VAR from its own middle node, with its gate diode as two VAR halves in series at half of ICTRL |
| churm_dac | 4-bit binary split of 16 unit currents, ICTRL2 = code x Iu, held off in power-down |
| churm_ls | VDDD-to-VDD level shifter, six instances, idle state set by a strap while VDDD is absent |
| churm_out | output cascodes (the high one widened for code 15) and the SH drive: a ramp and a flipped follower that bring SH from about 0.1 V to VSS when RANGE rises and back once GO rises after RANGE falls |

The top cell `churm` in `cells/churm.spice` only wires the leaves. Its ports,
in order, are VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE PD.

| pin | direction | description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VDDD | supply | 1.08 to 1.32 V, level of the code, range and PD pins |
| VSS | ground | substrate and sources |
| IIN | input | 10 nA to 50 uA, drawn out of the pin by the source |
| IOUT | output | gain x IIN, sunk from the next stage's PMOS diode |
| CODE[3:0] | input | gain rises with code, code 8 gives 2 |
| RANGE | input | 0 is the low range (10 nA to 1 uA), 1 the high range (1 uA to 50 uA) |
| PD | input | 1 powers Churm down (leakage only, IOUT off), 0 runs it |

While VDDD is absent the level shifters hold code 8, the low range and PD = 0.

In power-down the reference stops and its start node is reset, so PD falling
restarts it as a VDD ramp does. Every bias output is held off, and with it the
sinks, the DAC, the VAR drives, the plate buffers and the SH drive. G1, G2, GX,
D1 and D2 are held at VSS, which also turns off every cascode and the output.
The duplicator's copies are cut at their cascode gates while the input device
stays a diode, so the source keeps its compliance. The range switches follow
RANGE, but a switch closes only once its plate has had time to reach D: after
power-up, and after a power-down with the switch open, a timer on a 32nd of
IBS holds it open for about 150 us in the low range at tt, and for less in the
high range, where IBS is ten times larger.

If VDDD falls after VDD is up, each level shifter keeps its last state on
VDD, so the gain does not move. Only a VDD power-up without VDDD gives code
8, the low range and PD = 0. The chip must therefore write the state that it
wants while asleep (PD = 1, for example) before it drops VDDD. The retention
bench (`benches/retention.sp`) settles at code 15 in the high range at 10 uA,
with PD at 0 and at 1, ramps VDDD to 0 in 10 us and reads the gain and the
supply current 1 ms later.

## Results

Every figure below comes from `signoff run signoff/churm.toml`, the run that
`make check` starts and CI repeats, in the clean-clone CI run of commit
f8eb4f0. In that run churm_core is simulated from its extracted layout
(capacitance only), and the other cells from their schematic with junction
areas and estimated wire loads, so the view of each transistor figure is
"extracted core". The worst value over the three corners is given (tt 3.3 V
27 C, slow_cold ss 2.7 V -40 C, fast_hot ff 3.6 V 125 C). The datasheet
(`doc/datasheet.rst`) gives every row in the schematic, extracted-core and
model views.

| row | limit | worst | corner | view |
|---|---|---|---|---|
| flat_low: gain deviation from its 100 nA value, 10 nA to 1 uA, code 8 | at most 6% | 3.66% | fast_hot | extracted core |
| flat_high: gain deviation from its 10 uA value, 1 uA to 50 uA, code 8 | at most 6% | 2.91% | slow_cold | extracted core |
| span_low_min / span_high_min: lowest gain over the codes at 1 uA | at most 1.7 | 1.020 / 1.019 | fast_hot | extracted core |
| span_low_max / span_high_max: highest gain over the codes at 1 uA | at least 2.6 | 3.749 / 3.636 | tt / slow_cold | extracted core |
| span_low_monotonic / span_high_monotonic: reversals in code | 0 | 0 / 0 | all | extracted core |
| mismatch_sigma: gain sigma/mean, 100 nA, code 8, 30 samples | at most 3% | 2.22% | slow_cold | extracted core |
| bw_low: -3 dB bandwidth at 10 nA, code 8 | at least 5 kHz | 5.97 kHz | fast_hot | extracted core |
| bw_high: -3 dB bandwidth at 10 uA, code 8 | at least 500 kHz | 626 kHz | fast_hot | extracted core |
| idd_low: supply less input at 10 nA, low range | at most 4 uA | 3.42 uA | tt | extracted core |
| idd_high: supply less input at 1 uA, high range | at most 80 uA | 33.7 uA | tt | extracted core |
| function_tt: settled gain, 100 nA, code 8, whole-circuit transient with the register | 1.9 to 2.1 | 2.009 | tt | extracted core, register in Icarus |
| function_corners: steps outside their windows, unsettled, or range changes that dip below 0.5 or settle late | 0 | 0 | all | extracted core, register in Icarus |
| loop_stability: phase margin of both diode loops, codes 0, 8 and 15 | at least 45 deg | 55.6 deg | slow_cold | extracted core |
| startup_settle: settling after the last supply at 90%, nine cases | at most 200 us | 119.8 us | slow_cold | extracted core |
| startup_state: gain at the end of each start-up case | 1.9 to 2.1 | 2.009 to 2.022 | all | extracted core |
| startup_settle_fast_cold: startup_settle at ff, 3.6 V, -40 C, a crossing kept as a row | at most 200 us | 101.8 us | fast_hot at -40 C | extracted core |
| startup_state_fast_cold: startup_state at ff, 3.6 V, -40 C | 1.9 to 2.1 | 2.019 | fast_hot at -40 C | extracted core |
| model_agreement: largest gain error of the model, code 8, seven currents per range | at most 2% | 0.49% (Icarus and Verilator) | tt | model against extracted core |
| logic_bench: failures of the register and model testbench | 0 | 0 (Icarus and Verilator) | no corner | RTL and model |
| logic_reset: unknown output bits after reset | 0 | 0 (Icarus) | no corner | RTL |
| flow_violations: routing DRC violations, stock OpenROAD flow | 0 | 0 | no corner | routed register |
| flow_setup: worst setup slack at 50 MHz, 5% derate | at least 0 ns | 15.22 ns / 15.67 ns | slow / fast | routed register |
| flow_hold: worst hold slack, 5% derate | at least 0 ns | 0.468 ns / 0.195 ns | slow / fast | routed register |
| flat_deep (stretch): gain deviation, 1 nA to 1 uA, -40 C and 85 C | at most 8% | 2.76% | slow_cold at -40 C | extracted core |
| core_gain_mid: settled gain of the drawn core, 100 nA, code 8 (`signoff run signoff/churm_core.toml`) | 1.9 to 2.1 | 2.009 to 2.022 | all | extracted core |

The rows below are the project's own, in `signoff/churm.toml`, beside the
specification's. They judge the gain and the bandwidth at every code a user
may set and every range change, from the same run.

| row | limit | worst | corner | view |
|---|---|---|---|---|
| flat_low_codes: flat_low at codes 0, 4, 8, 12 and 15 | at most 6% | 3.66% (code 8) | fast_hot | extracted core |
| flat_high_codes: flat_high at codes 0, 4, 8, 12 and 15 | at most 6% | 2.92% | slow_cold | extracted core |
| m3_drain: lowest drain voltage of M3 at those codes, both ranges | at least 137 mV (4 UT at 125 C) | 167 mV | fast_hot | extracted core |
| range_change_peak: highest next-stage current over settled after a range change, codes 0, 8 and 15, 0.5 to 2 uA | at most 1.5 | 1.34 | fast_hot | extracted core |
| range_change_errors: changes that dip below 0.5 of settled or are more than 2% off 20 us later | 0 | 3, not met: the exit from the high range at code 15, 4.0 to 4.7% off (pending) | every corner | extracted core |
| range_supply_return: time after leaving the high range until the supply is back within 5% of its low-range value | at most 100 us | 84.0 us | slow_cold | extracted core |
| model_codes: largest gain error of the model at codes 0, 4, 8, 12 and 15, seven currents per range | at most 2% | 0.90% (high range, code 0; Icarus and Verilator) | tt | model against extracted core |
| bw_low_codes: bw_low at codes 0, 1, 2, 4, 8 and 15, exactly 10 nA at the pin | at least 5 kHz | 5.18 kHz (code 0) | fast_hot | extracted core |
| bw_high_codes: bw_high at the same codes, exactly 10 uA at the pin | at least 500 kHz | 534 kHz (code 4) | fast_hot | extracted core |

The four planted faults of this configuration were each caught by their row
in the CI run of commit 1a43841 (below), which gave the same figures as that
of commit f8eb4f0, and the layout fault by LVS in
`signoff/churm_core.toml`. The slow flow corner is 1.08 V and 125 C, the fast
one 1.32 V and -40 C.

The benches print more figures that no row judges, for example the copy ratio
and drain gaps (flat, with the widest drain gaps between M3 and M1 at codes 0
and 15), the largest ratio between the ranges' gains (span), the range-change
dips and peaks at 1 uA and code 8 (function), the dip, peak and error of each
range change (range) and the start-up peak ratio (startup). Each bench was
also run once at the crossings of the corners (`make crossings`); the results,
misses included, are in the Crossings table (`doc/crossings.rst`).

Against the run of commit 24cb152, before the high segments were joined by
their common source, the run of commit 41ed881 read mismatch_sigma 2.72%
instead of 2.32% (slow_cold), bw_low 5.96 kHz instead of 7.25 kHz and bw_high
631 kHz instead of 782 kHz (both then worst at fast_hot), and startup_settle
112.0 us instead of 102.6 us. Between those runs the cells gained the added
output cascode, the common-source join and the ramped adders of churm_bias;
which of them moved each figure was not traced. The reworked VAR gate drive
then brought mismatch_sigma to 2.22% and flat_low at fast_hot from 5.27% to
3.66%, and raised startup_settle to 119.5 us (CI run of commit cc30501).

## Range changes

A change of RANGE is sequenced inside Churm. Entering the high range, the
range plates, held at D1 and D2 by their buffers, are switched in, the sink,
DAC and VAR drive currents rise over about 10 us, and the common source SH
of the three high segments falls from about 0.1 V to VSS over about 10 us,
which brings the high segments in by one common factor. Leaving it, the VAR
drive fades within about 10 us, the range switches open over a few
microseconds, SH rises once the VAR drive has gone (GO from `churm_bias`),
and the DAC and sink currents follow over some 40 us. The range bench
(`benches/range.sp`) changes RANGE both ways at codes 0, 8 and 15 and at 0.5,
1 and 2 uA, and reads the next stage's diode current. In the CI run of
commit f8eb4f0 (extracted core) every change stays between 0.5 and 1.5 times
its settled value (peak 1.34 at fast_hot), and the low range is back at its
own supply current within 84.0 us (slow_cold). The exit from the high range
at code 15 is still 4.0 to 4.7% off its settled value 20 us after the
change; it is on the pending list.

## Power-down

PD = 1 stops the reference and every bias, holds D1, D2, G1, G2 and GX at
VSS and cuts the duplicator's copies, so Churm draws only leakage and IOUT is
off, while the input device stays a diode for the user's source. PD = 0
restarts the reference as a VDD ramp does. The powerdown bench
(`benches/powerdown.sp`) enters power-down from 10 nA and 100 nA in the low
range at code 8 and from 1 uA and 50 uA at code 15 in the high range, wakes, changes
the range during power-down both ways, and raises RANGE 10, 20 and 50 us
after a wake with empty plates. It drives PD with 100 ns edges, because with
1 ns and 10 ns edges the entry at 10 nA stopped on "timestep too small"
(design notes, section Power-down). The figures below are the worst over the
three corners of the CI run of commit f8eb4f0, extracted core.

| row | limit | worst | corner |
|---|---|---|---|
| pd_idd / pd_idd_corners: VDD current in power-down less the input | 10 nA at tt / 200 nA at slow_cold and fast_hot | 2.27 nA / 49.3 nA | tt / fast_hot |
| pd_iout / pd_iout_corners: next stage's current in power-down | 1 nA at tt / 5 nA elsewhere | 0.23 nA / 1.70 nA | tt / fast_hot |
| pd_entry: PD rising until IOUT is below 1% of its value, 100 nA and 1 uA | at most 20 us | 1.89 us | fast_hot |
| pd_wake: PD falling until the gain stays within 2%, 100 nA at code 8 and 1 uA at code 15 | at most 200 us | 90.2 us | slow_cold |
| pd_wake_10n: the same at 10 nA, code 8 | at most 1 ms | 488 us | slow_cold |
| pd_peak: highest next-stage current over settled, after entry and wake | at most 1.5 | 1.47 | slow_cold |
| retention_shift: gain and supply change 1 ms after VDDD fell, running | at most 1% | 0.0002% | fast_hot |
| retention_pd_idd / retention_pd_idd_corners: supply 1 ms after VDDD fell, written to power-down | 10 nA at tt / 200 nA elsewhere | 0.21 nA / 48.7 nA | tt / fast_hot |
| idd_low_corners: idd_low at slow_cold and fast_hot | at most 4 uA | 4.68 uA, not met (pending) | fast_hot |

In the low range at codes 1 and 15, where one VAR drive has a single DAC
unit, the wake at 100 nA takes longer than 200 us.

The mismatch bench with 200 fixed-seed samples at each corner (the command
of `make mismatch-long`) gives a gain sigma of 2.11% at slow_cold, 1.66% at
tt and 1.23% at fast_hot with the cells of commit 9eaa600 (extracted core),
against the aim of 2.4% at slow_cold, and every sample found its operating
point. CI keeps the 30-sample row mismatch_sigma.

## Control register and the function bench

The control register `rtl/churm_ctrl.sv` holds CODE, RANGE and PD for the
microcontroller's bus. It loads `data` on the rising edge of the 50 MHz bus
clock while `we` is high, and the asynchronous reset sets code 8, the low
range and PD = 0. CODE, RANGE and PD come straight from flip-flops.

| port | direction | description |
|---|---|---|
| clk | input | bus clock, 50 MHz |
| rst_n | input | asynchronous reset, active low |
| we | input | write enable |
| data[5:0] | input | data[5] is PD, data[4] is RANGE, data[3:0] is CODE |
| CODE[3:0] | output | to the CODE pins of `churm` |
| RANGE | output | to the RANGE pin of `churm` |
| PD | output | to the PD pin of `churm` |

The function bench takes CODE and RANGE from this register, which runs in
Icarus Verilog inside ngspice through the XSPICE d_cosim model. The wrapper
`benches/churm_ctrl_cosim.sv` packs the bus into one input vector and the pins
into one output vector, and `make cosim` compiles both into
`build/cosim/churm_ctrl.vvp`. The bus comes from the d_source vector file
`benches/function.vec`, generated by `benches/function_bus.py`, which keeps
PD = 0 in every write. The register's PD output is not yet wired to a pin in
the function bench. Each write is a three-cycle burst of the 50 MHz clock,
which is idle in between, because a free-running clock slows the 10 ms
transient about seventyfold. The register
output leaves d_cosim 0.1 ns after the loading edge, since the default 1 ns
stopped the transient on a time step, and reaches the pins through dac_bridge
(0 and VDDD, 1 ns edges) and 1 kOhm.

The logic bench (`benches/logic.py`) fits the model from block simulations
with `benches/model_fit.py`, then runs the self-checking testbench
`tb/churm_ctrl_tb.sv` in Icarus and in Verilator. It writes all 64 data values
through the bus, holds them with `we` low, asserts reset between clock edges,
flags any output change away from a rising edge, and reads the model's gain
through the register against the specification's windows. It also sets PD
at four points that cover both ranges and codes 0, 8 and 15, where the
model's output must be exactly 0, and checks the gain again after PD is
cleared. The reset test
`tb/churm_ctrl_reset_tb.sv` runs in Icarus with `we` and `data` unknown during
reset and counts unknown output bits.

`scripts/flow.py` takes the register through the stock OpenROAD flow for
ihp-sg13g2 with the settings in `flow/`, in `build/flow`, and times the routed
design in OpenSTA with its extracted parasitics, one corner at a time, with a
5% derate. Inputs and outputs are constrained at 20% of the clock period.

## Model

`model/churm_model.sv` is a real-number SystemVerilog model of Churm for the
chip's simulations (`churm_model`: IIN and IOUT as reals in amperes,
CODE[3:0], RANGE, PD). It follows the circuit's equations. While PD is
asserted, IOUT is 0, and the leakage of the powered-down circuit is not
modelled. The duplicator sets
the copies by its ratio and offset. Each diode's gate voltage comes from an
EKV channel (specific current, VT0, gamma, phi and a mobility term theta) for
the low segment alone or both segments in parallel, less the off-current
floor. D1 sits one follower VGS above G1, with the follower's body effect.
The DAC splits the control current, and each VAR is two EKV halves whose
common gate is set by a replica diode at the VAR's middle node, so the tap a
follows from equal currents in both VARs and depends on the voltage across
the potentiometer as well as on the code. M3 conducts at VG3 = (1 - a) VG1 +
a VG2. The cascode gates of M2 and M3 sit at D1, below the level that their
own gate would give them, and each loses current by an exponential term in
that difference.

`benches/model_fit.py` fits the parameters at the corner of the run from block
sweeps on the same netlist as the benches, with scipy.optimize.least_squares,
and writes `churm_model_params.svh` into the run folder, which the model
includes.

| sweep | cells | fitted |
|---|---|---|
| D1 and D2 0.2 to 2 V, VARs off, each range | churm_bias, churm_sink, churm_core | follower VGS against G (quadratic) |
| gate voltage 0 to 1 V on G1, G2 and GX, drains one fitted follower VGS above, each range, then with every cascode gate 0.1 V lower | churm_core, churm_out | EKV parameters of M1, M2 and M3 in each segment, off-current floors, cascode-gate voltage of M2 and M3 |
| input current 1 nA to 100 uA, outputs held at 1.1 V | churm_dup | copy ratio and offset of I1 and I2 |
| codes 0 to 15 in each range, G1 and G2 held where the diodes carry the ends and the middle of the range (10 nA, 100 nA, 1 uA and 1 uA, 10 uA, 50 uA) | churm_ls, churm_bias, churm_dac, churm_varctl, churm_core | DAC unit current and group weights, VAR specific current, replica power and the balance of each range |

Each segment is fitted over the currents it carries in its range, from the
lowest input current to the highest (four times the highest for M3), with a
margin of 1.5 either side. The fit reads no whole-circuit point. The EKV form
with theta was chosen earlier while comparing with the whole-circuit points
at tt. The follower term, the cascode-gate terms of M2 and M3 and the VAR
law were found by comparing the model's parts (diode gates, tap and M3's
current) with node voltages of the whole circuit at tt, and their parameters
come from the block sweeps alone.

The model bench (`benches/model.py`) runs the fit, simulates the whole circuit
at codes 0, 4, 8, 12 and 15 and seven currents per range, and runs the model in
Icarus and in Verilator at the same points. It prints the largest gain error
at code 8 (`gain_err_pct`, the figure of model_agreement), over all five codes
(`gain_err_codes_pct`) and at each other code.

| range | code | error before (%) | error now (%) |
|---|---|---|---|
| low | 0 | 0.08 | 0.26 |
| low | 4 | 1.37 | 0.21 |
| low | 8 | 0.36 | 0.33 |
| low | 12 | 0.92 | 0.41 |
| low | 15 | 1.92 | 0.37 |
| high | 0 | 0.04 | 0.90 |
| high | 4 | 1.25 | 0.35 |
| high | 8 | 1.29 | 0.48 |
| high | 12 | 1.88 | 0.47 |
| high | 15 | 3.74 | 0.70 |

Both columns are the largest error over seven currents at tt, model against
extracted core, the same in Icarus and in Verilator. The first is from
`signoff sim signoff/churm.toml model --corner tt` before the fit was
reworked, the second from the model bench of the CI run with the cells of
commit 41ed881. `make model-sweep` prints the model's
gain from 1 nA to 100 uA at every code in both ranges; outside its own range
each segment's fit is extrapolated.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy, with a
[[fault]] entry that names the row that must fail.

| patch | slip | row that catches it |
|---|---|---|
| `dac_bits_swapped.patch` | code bits 2 and 1 wired to the DAC in swapped order | model_codes (the whole circuit at codes 4 and 12 gives the gain of codes 2 and 10; 20% off the model) |
| `dup_copy_width.patch` | the I2 copy of the duplicator drawn 20 um wide instead of 25 um, which moves the model's fitted copy ratio to 0.8 | logic_bench (the model's gain at code 8 leaves 1.9 to 2.1) |
| `ctrl_reset_code.patch` | the register resets to code 7 | function_tt (the gain after reset is the code-7 gain) |
| `pd_d1_hold_missing.patch` | the power-down hold of D1 left out, so the follower M4 conducts in power-down | retention_pd_idd |
| `core_centroid_order.patch` | the common-centroid order of the drawn core with an M1 unit where an M3 unit belongs (`signoff/churm_core.toml`) | lvs |

## Layout

The drawn core (`make layout`, `scripts/layout_core.py`) is 263 x 117 um. It
is signed off alone by `signoff run signoff/churm_core.toml`: the kit's
KLayout DRC, LVS with Magic and netgen, and the core_gain_mid row on its
extraction. `make rules` measures LU.b and the wide-metal spacing rules on it
with the project's own script (`scripts/layout_rules.py`).

![drawn core](doc/layout_core.png)

## Sign-off

The project needs the `signoff` tool, with ngspice 45 (XSPICE and its Icarus
library for d_cosim, `ivlng`), Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenSTA and the stock OpenROAD flow scripts in `$FLOW_HOME`, KLayout, Magic,
netgen and the IHP SG13G2 PDK in `$PDK_ROOT`. Two configurations sign Churm
off: `signoff/churm.toml` (kind models) judges every row of the specification
on the whole circuit at every corner, and `signoff/churm_core.toml` (kind
analog) judges the drawn core alone with DRC, LVS and its own row. Each prints
a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list.

## Use

| command | what it does |
|---|---|
| `make check` | the test command: the project's own tests, the drawn core, the rules script, the control register for d_cosim, then `signoff run` on both configurations |
| `make cosim` | compiles the control register and its wrapper into `build/cosim/churm_ctrl.vvp` for the function bench |
| `make sim` | draws the core and compiles the register first, then runs every bench on the whole circuit at the typical corner and prints the rows; it exits non-zero while a row is missed, pending ones included |
| `make layout` | draws churm_core into `build/gds/churm_core.gds` from the kit's PCells |
| `make layout-png` | redraws `doc/layout_core.png` from the GDS |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core |
| `make logic` | runs the register testbench and reset test on the model parameters of the last logic bench run (`MODEL_PARAMS=` another file) |
| `make flow` | takes the register through the OpenROAD flow and prints violations and slack |
| `make model-sweep` | fits the model at tt and prints its gain against current at every code, also as `build/model_sweep.csv` |
| `make schematic` | runs every bench on the schematic of every cell at the three corners, for the datasheet (after `make layout` and `make cosim`, which the configuration reads) |
| `make datasheet` | writes the datasheet's tables and plots from the last `signoff run` (its model fit included) and `make schematic` (needs matplotlib) |
| `make crossings` | runs every bench once at the crossings of the corners and writes `doc/crossings.rst` |
| `make mismatch-long` | runs the mismatch bench with 200 fixed-seed samples at the three corners into `build/mismatch_long`, outside CI (`JOBS=` the parallel runs) |
| `make kit-wide-metal` | runs the kit's KLayout deck (topmetal2 table, recommended rules on) on the wide TopMetal2 cases of `tests/cases/kit_wide_metal.json` and compares with what they record |

`.ci/run` installs what the checks use (make from Debian, pytest, klayout,
numpy and scipy from PyPI), checks for the tools above and the PDK, prints the pending list and
calls `make check`. On a clean clone with an empty HOME
(`env -i PATH=$PATH HOME= CI=true PDK_ROOT=/opt/pdk bash .ci/run`) on commit
1a43841 it exited 0 in 33 min 18 s on 8 cores, over the 30 minutes that CI
is given: 1612 s for the spec phase of `signoff/churm.toml` and 341 s for
its planted faults. It printed SIGNOFF OPEN for `signoff/churm.toml`, whose
only failures are the two rows of the project's own on the pending list
(range_change_errors and idd_low_corners), with all four planted faults
caught, and SIGNOFF PASS for `signoff/churm_core.toml`. The machine was
slower in that run than in the earlier runs of the same day: seven benches
at tt (flat, span, bw, startup, powerdown, range, loop) took 2412 s in all
against 1786 s in the run of commit 944d5ec, whose spec phase took 1251 s
and whose fault phase 601 s (31 min 37 s in all; the fault phase was then
bound by the span bench of the DAC fault). Why the machine slowed was not
found. The commits since 944d5ec aim two faults at shorter benches and start
the longest benches of the project's own rows first; scaled to the bench
times of the run of 944d5ec that run would take about 26 minutes, an
estimate that was not measured. The later commits change the documents
alone.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it.
Every row of the specification is met, the stretch row flat_deep included.
The list holds:

- two rows of the project's own that are not met: range_change_errors, the
  exit from the high range at code 15, 4.0 to 4.7% off its settled value
  20 us later against 2%, after three recorded attempts (design notes,
  section Range changes at every code), and idd_low_corners, 4.68 uA at
  fast_hot against 4 uA;
- the kit's Magic extraction counting poly capacitance over transistor gates,
  which makes the extracted core pessimistic (a 'tool:' row);
- the kit's wide-metal rule TM2.bR, which on the project's own cases (`make
  kit-wide-metal`, `tests/cases/kit_wide_metal.json`) flags a 10 um
  TopMetal2 line 4 um from a 3 um line but not two 10 um lines 4 um apart
  over 100 um, so the project's own script measures the rule;
- the start-up case with slow transistors and fast passives, which no locked
  corner can set, met only in the Crossings table;
- misses at crossings of the corners in the Crossings table, outside the
  locked corners: the power-down peak (1.86 at ff, 2.7 V, 125 C and 1.56 at
  ff, 3.6 V, -40 C, limit 1.5), bw_low_codes at 4.31 kHz (code 0),
  bw_high_codes at 438 kHz (codes 2 and 4 miss) and the entry into the high
  range at 0.5 uA up to 3.93% off after 20 us (ff, 3.6 V, 125 C with wcs
  passives), bw_high_codes at 447 kHz (ss, 2.7 V, 125 C, codes 2 and 4
  miss), and idd_low at 4.49 uA (ff, 2.7 V, 125 C);
- the powerdown bench's PD edges of 100 ns, where 1 ns edges stopped the
  entry at 10 nA on a time step;
- the parts not built yet: the drawing of every leaf other than churm_core,
  and the hard macro.

## Documents

- `doc/datasheet.rst` is the datasheet, written as a user guide.
- `doc/design_review.rst` holds the review of the plan and the run that covers each finding.
- `doc/design_notes.rst` keeps each design failure met on the way, with its cause and fix.
- `doc/crossings.rst` is the Crossings table of `make crossings`, run with the cells and benches of commit 9eaa600.
