Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that the cells or benches now carry. Entries up to "Input device above
its leakage limit" come from the first cut, on the schematic with estimated
wire loads. Later entries come from the whole circuit with churm_core from its
extracted layout, unless they say otherwise. Whole-circuit figures come from the bench named in
the entry, run by ``signoff sim`` or ``signoff run``. Figures of a single
block come from block decks run by hand outside the project, which are not
committed.

Level shifter keepers drew static current
-----------------------------------------

The first ``churm_ls`` held its idle state with an always-on long NMOS keeper
on one latch node. Two shifters drew 5.6 uA at slow_cold, more than the whole
low-range supply budget, because the keeper fights the latch PMOS in one of
the two states. The keeper is now a half latch (its gate on the opposite latch
node), enabled by the HOLD0 or HOLD1 strap, so it conducts only in the state
that it holds. Two shifters now draw 3.4 nA at fast_hot.

Level shifter woke in the wrong state at slow_cold
--------------------------------------------------

With VDDD absent the shifter strapped for 0 came up as 1 at slow_cold on a
10 us VDD ramp. The output inverter hung on one latch node only, and its PMOS
gate capacitance pulled that node up with VDD. The outputs now take one
inverter from each latch node, and a 16 um^2 gate capacitor on each node,
tied to the strap, pulls the chosen side along with the ramp. Both straps
settle correctly on 10 us and 1 ms ramps at all three corners.

Trapezoidal ringing on the pin currents
---------------------------------------

The first whole-circuit transient (bench ``function``) counted three unsettled
steps at tt. The pin currents alternated between 0.48 uA and 1.52 uA on every
time step while the node voltages moved by 3 uV, which is trapezoidal
integration ringing on the capacitor currents. The configuration sets
``method=gear`` for every bench, and all eight steps settle.

VAR gate drive started in 290 us
--------------------------------

The start-up bench settled 290 us after a 10 us VDD ramp at tt (limit 200 us).
In ``churm_varctl`` the twice-Ib source was mirrored from an Ib/8 branch whose
6 nA charged about 5 pF of PMOS gate, so the VAR gates crept up for 250 us.
The reference branch now carries the full Ib through shorter PMOS devices,
and the start-up settled in 77 us at tt and 140 us at slow_cold, for 88 nA
more supply in the low range.

Operating point failed at code 0 on the slow corner
---------------------------------------------------

At slow_cold and code 0 the span and loop benches returned a gain of 0.001.
ngspice failed gmin and source stepping, fell back to a transient operating
point, and returned a state that was no equilibrium. With ICTRL2 at zero the
second VAR gate drive has nodes that only femtoampere leakage defines. The DC
benches now set ``rshunt=1e12`` (1 pA at 1 V against the 10 nA floor of the
input), and ``benches/measure.py`` fails a DC bench whose log shows a
transient fallback. The shunt stays out of the transient benches, where it
stalled the 1 ms VDD ramp at slow_cold. The reference also got an off NMOS on
its start node, so that its zero-current state is no DC solution, although
that alone did not cure the failure.

Range compensation leaked into the low range
--------------------------------------------

The low-range bandwidth at 10 nA was 1.04 kHz at fast_hot (limit 5 kHz). The
16 pF range capacitors sat above an off NMOS switch to VSS, and the switch's
leakage conductance at 125 C (about 80 nS) put the capacitor on D1 above
roughly 800 Hz, so the loop ran five times slower. The switch now sits on the
top plate, where it is reverse biased in the low range and its conductance is
in the picosiemens. The bandwidth is now 5.4 kHz at fast_hot.

Low cascode bias left M1L without headroom
------------------------------------------

In the first signal-path run (ideal gate drive, tt) the low-range gain fell
from 1.85 to 1.72 at 1 uA. VCASL was one VGS of a 0.2-square diode (0.60 V),
and the low cascodes left M1L and M3L only 45 mV and 37 mV of drain voltage
there. The diode is now 0.025 square (VCASL 0.81 V at tt), which leaves M1L
0.20 to 0.32 V over the low range. In the same run the cascode bias diode was
first found unconnected to its bias current, which left VCASL at 0 V. The bias
current now enters the VCASL node directly.

Cascode bias stacked with body effect
-------------------------------------

A two-diode stack for the high cascode bias gave 1.77 V at tt in the high
range, because the upper diode sits 0.8 V above the substrate. The drain of
M1H then needed more than the follower could give at 1 uA. The low and high
cascode biases are now separate diodes on their own copies of the bias
current, 0.8 V and 1.2 V at tt.

Gain mismatch twice its budget
------------------------------

The first mismatch run gave a gain sigma of 3.2 to 4.4% at tt and 4.1% at
slow_cold (limit 3%, 30 samples). Runs with the mismatch of all but one block
turned off (``mm_ok=0``) put 2.7% in ``churm_varctl`` and 0.8% in the VAR
halves, against about 1% each for the duplicator and the core. The largest
term was the mismatch between the ICTRL copy into the gate diode and the ICTRL
sink at node B, which lands on B through the replica (about 1.7 mV). The copies
are now 1:1 and larger, the replica runs at twice the current with 800 um^2
devices, and the VAR halves and gate diode are 48/8 (384 um^2, W/L 6 so that
R1 parallel R2 stays at 42 kOhm). The sigma is now 1.9% at tt and 2.4% at
slow_cold. The supply at 10 nA rose from 3.26 to 3.63 uA.

Start-up slowed to 196 us by the larger VAR gates
-------------------------------------------------

After the mismatch resize the start-up took 196 us at slow_cold (limit
200 us). The VAR gate node carried about 8 pF (four 384 um^2 halves, the gate
diode and a 3 pF capacitor), charged by ICTRL alone, about 70 nA at
slow_cold, and the ICTRL mirror gates (3 x 1600 um^2) charged from the same
current. The 3 pF capacitor was dropped, because the larger halves now slow
the gate against the node B sink on their own, and the ICTRL mirror went to
400 um^2 per device. The start-up now settles in 109 us at slow_cold, with the
gain sigma at 1.9% (tt) and 2.4% (slow_cold).

Input device above its leakage limit
------------------------------------

The first duplicator used 84/1.9 PMOS devices, 44 squares, against the limit
of 43 squares that keeps the input device ten times above its off current at
10 nA on the fast corner at 125 C. The devices are now 80/1.9 (42 squares,
152 um^2, still above the 150 um^2 that the mismatch budget needs).

Input cascode of the duplicator starved at 10 nA
------------------------------------------------

At 10 nA on the fast corner at 125 C the 42-square input device had a VSG of
only 4.5 UT, so its diode-connected cascode was left with 17 mV and the input
device with 4 UT of VSD against 6.9 UT on the copies. The copy ratio
I(D1)/IIN read 1.016 (``signoff sim signoff/churm.toml flat --corner
fast_hot``, probe between the duplicator and the core). The mirror devices are
now 25/6.2 (4 squares, 155 um^2) and the cascodes 32/0.5 (64 squares). The
input VSD now sits within 0.5 UT of the copies, and the copy ratio is 1.003 at
10 nA on fast_hot. The lower square count also lowers the leakage floor.

Loop cascodes in triode at the fast, hot corner
-----------------------------------------------

With the fixed high cascode bias (a 0.017-square diode, about 1.0 V at ff and
125 C), D1 at 1 uA in the high range sat 2 mV above M1H's drain, while M3H's
drain sat 205 mV higher, and the core ratio read 1.06 at code 8. The diode
bias does not fall with temperature as fast as D1 does. Every core cascode
gate now sits at D1 (the low ones always, the high ones through a
transmission gate in the high range), so each cascode source lands one
cascode VGS below D1 at any corner and current. The drain gap V(ODH) - V(M1H
drain) at 1 uA is now -14 mV at fast_hot, and V(ODL) - V(M1L drain) at 10 nA
is -9 mV. The IBC output of churm_bias and both cascode bias diodes were
removed, which saved 0.15 uA in the low range. At code 15 and 50 uA on
fast_hot the output carries 175 uA and ODH falls to 86 mV (2.5 UT), so M3H
leaves saturation there and the gain reads 3.17 against 3.62 at 1 uA. That
point lies outside the gain range of 1.6 to 2.8 and outside every row, and it
is left as it is.

Output overshoot at power-up
----------------------------

At slow_cold the output rose to 3.8 times its settled value about 60 us after
a 10 us VDD ramp (start-up bench, case fast). While a VAR is off, its middle
node only sees the follower gate in churm_varctl, and that 800 um^2 gate rode
up with the follower's source and well to 2.6 V. When the VAR gates rose,
that charge went into GX, G1 and G2. Each VAR middle node is now held at its
G end by a switch while its gate is below the VAR threshold. The detector has
the gate diode's own VGS, so the switch opens as the VAR turns on. The peak is
now 1.04 of the settled value or less in the three ramp cases at every
corner.

The first detector was a 1-square device against its 2.5 nA pull-up. At codes
1 to 6 it could not pull the hold node down, the switch shorted half of VAR2,
and the span bench counted three reversals at fast_hot. The detector is now
20 squares and sits on the replica node B beside the gate diode.

The brown-out cases still peak at up to 3.9 times the settled output at
100 nA. The input pin sits one VSG below VDD, so a dip of VDD pulls it down,
and on the return the source's 1 pF and the pin's own capacitance recharge
through the input diode. The pin current itself peaks at about three times
100 nA, and the mirror copies it. No circuit in Churm can tell that current
from signal, so the peak is recorded and not repaired.

Idle current read from a transient operating point
--------------------------------------------------

The idd bench's operating point in the low range failed, and ngspice fell back
to a transient one. With the 1 TOhm shunt of the DC benches the operating point
now converges, the bench fails on a fallback (``benches/measure.py idd``), and
the idle current from the end of the transient is unchanged (3.48 uA at tt).
The bench also prints the gain at the end of each transient.

Start-up bench stopped on a time step
-------------------------------------

After the hold switches were added, the case with VDDD arriving late stopped at
slow_cold with "timestep too small" at the range pin at 7.9 us, during the
VDD ramp. The case now runs with a 0.5 us largest step. This is a numerical
failure of the simulator and not of the circuit.

The crossings run (``make crossings``) met the same stop in other cases: at
ff, 3.6 V, -40 C the 1 ms ramp stopped at 170 us at the pin CODE2 and the
three brown-out cases with a 1 ms hold at 2.2 us at the pin RANGE, and at ss,
2.7 V, -40 C with fast passives one case stopped at 271 us. A smaller largest
step, ``method=trap``, ``vntol=1e-7``, ``chgtol=1e-16`` or ``abstol=1e-13`` each
let the failing case run through (one case, ff, -40 C, read from the run
logs). The start-up bench now sets ``abstol=1e-13``: its currents go down to
leakage in picoamperes, below the default tolerance of 1 pA. All nine cases
then run at both crossings and at the three locked corners, with the same
figures where they ran before (for example 103 us and 2.017 at fast_hot). The
crossing of fast transistors with -40 C is kept as the rows
startup_settle_fast_cold and startup_state_fast_cold (fast_hot at -40 C);
the one with fast passives at ss and -40 C is no locked corner with another
temperature or supply, so it is held by the crossings run alone and stands in
the pending list.

The next crossings run carried the fast-cold rows to the other crossings as
well, each at -40 C. With fast transistors, 3.6 V and rppd and MIM at wcs, the
brown-out to 0 V with a 1 ms hold stopped at 1307 us, 6 us into the return of
VDD, at the pin CODE3. Steps of at most 0.5 us in the 1 ms brown-out runs let
it through, and the whole bench then ran at nine corners; but the run after
that stopped three cases at 1.4 us into the first ramp at the pin CODE0 with
fast transistors, 2.7 V and -40 C. Of the mends tried there (the 0.5 us
steps, 0.3 or 1 pF on each pin, the pins driven without their 1 kOhm), only a
tighter charge tolerance (``chgtol=1e-16``, 0.1 fC against the default 10 fC)
let every case run there, and with it every case ran at
ten corners (the three locked ones, with tt's transistors at 3.6 V in the
trial and at 3.3 V in the sign-off run, the five crossings, and these two):
each code pin holds a few tens of femtocoulombs of gate charge, so with
the default tolerance the error estimate of those nodes probably allowed steps that the
level shifters' switching could not follow. The bench now sets
``abstol=1e-13 chgtol=1e-16`` and keeps its 1 us steps. The trials ran from
copies of the deck that signoff wrote, with the corner lines changed; the
committed bench then ran through ``make crossings`` and ``signoff run
signoff/churm.toml``, and every figure was met, the largest settling time and
the end gain being 102.4 us and 2.018 at ff, 3.6 V, -40 C with wcs passives,
101.4 us and 2.013 at ff, 2.7 V, -40 C, and 102.1 us and 2.009 at tt.

Tie ring too far from the middle of the high array
--------------------------------------------------

The project's rules script found LU.b broken on the first drawn core: the
high segment's 43 um fingers placed the middle of every N+ strip 23.1 um from
the tie ring. The kit's deck did not flag it, because every strip touches the
grown tie region near its ends. The high units now have 16 fingers of 21.4 um,
the range switches 4 and the followers 8 and 4, and the largest distance of
N+ from a tie is under 20 um.

Gain sigma close to its limit
-----------------------------

After the repairs above, the 30-sample gain sigma at 100 nA and slow_cold read
between 2.3% and 3.0%, depending on the netlist, because every change of the
device list changes the mismatch draws. Runs with the mismatch of all but one
block turned off (``mm_ok=0``) give about 1.9% for churm_varctl, 1.3% for the
duplicator, 1.2% for the core and 0.7% for the DAC, or 2.7% in quadrature.
In churm_varctl the ICTRL copies (1.0%), the follower-current sink (1.1%) and
the gate diode (0.8%) lead. Doubling the follower-current sink halved bw_high
at slow_cold (292 kHz, limit 500 kHz), because the replica loop then lags the
middle node, so it was put back. The margin could not be widened without
giving up the bandwidth. The row holds at 2.32% worst in the CI run.
The section VAR gate drive mismatch and current below widens it later
without giving up bw_high.

The two ranges follow different gain laws
-----------------------------------------

At 1 uA and tt, code 12 gave 2.96 in the low range and 2.65 in the high range
(largest ratio 1.117 over the codes). The VAR halves and their gate diode
(48/8) left weak inversion at the high range's tenfold control current. They
are now 96/4 at the same area, which keeps them four times deeper in weak
inversion and raised bw_high at slow_cold from 582 to 782 kHz. The largest
ratio is now 1.09 at tt and 1.11 at slow_cold (span bench,
``range_ratio_max``). What remains comes from the core in the low range: at
1 uA M2L nears moderate inversion and the gain drifts from 4^a toward
(1 + a)^2, so the low range gives a = 0.795 at code 12 against 0.737 in the
high range. More squares in M2L would move 1 uA back into weak inversion, but
they lower G1 at 10 nA on fast_hot, where the VAR replica (below) already
costs 4% of flatness. You should take the gain against code of each range from
its own curve in the datasheet.

Flatness at 10 nA on fast_hot
-----------------------------

At 10 nA in the low range on fast_hot the gain reads 3.9 to 4.2% below its
100 nA value. G1 sits at 84 mV there, so the middle-node replica of VAR1
drives node B to about 0.1 V, where its two NMOS sinks leave saturation. VAR1
then conducts 11% less than VAR2 at equal control current, and the tap reads
0.472 at code 8. The high cascodes' off leakage (0.26 nA in each loop against
0.37 nA into the output) adds -0.8%. flat_low holds with 30% margin, so this
is recorded and not repaired.

Squares of the low segment
--------------------------

The low segment's square count sets both ends of flat_low. M2L has 11 squares
(56/5), so at 1 uA it nears moderate inversion and the code-8 gain at tt sits
3% above its 100 nA value (2.065 against 2.002). At 10 nA on fast_hot the
same devices put G1 at 84 mV, where the VAR replica and the high cascodes'
off leakage pull the gain 4% below it. Halving the squares would lift G1 by
n UT ln 2 (32 mV at 125 C) and ease the bottom end, but it would push 1 uA
further into moderate inversion and raise the top end by about as much.
Doubling them does the reverse. With 11 squares the two ends are 2.8% and
4.2% away (tt and fast_hot), inside the 6% of the row, so the count was kept.

Range change from the low to the high range
-------------------------------------------

The 16 pF range capacitors floated near VSS in the low range, so closing the
range switch pulled D1 and D2 to about 0.4 V and the output fell to zero for
8 to 26 us. Each plate is now held at its D node by a 50 nA unity-gain buffer
through a hold switch, which opens before the range switch closes. A plain
buffer charged its plate at 2 mV/us and was still 0.5 V short at 450 us after
power-up at slow_cold, so its output side is eight times its input side. A
fast opening of the 100 um range switches kicked D by 16 mV, so their gate now
falls at half of IBS. The output then stayed above 0.67 of its settled value at
every corner and is within 0.02% of it 20 us later (function bench). The held
plates also stop the 2.7 nA leak from D into an empty plate at power-up on
fast_hot.

High-to-low range change
------------------------

Going back to the low range, the output fell to a hundredth of its settled
value and was still 79 to 99% off 20 us later, at every corner (first
attempt: the plates held, the rest as in the first cut). Probes showed two
paths. First, the tenfold step of the control currents leaves the large
matching mirrors of churm_varctl (3840 and 1280 um^2 gates) at their old
level for tens of microseconds, so they over-sink the replica node B, VR
falls by 0.6 V and both VARs turn off. Second, when VCASH drops in
nanoseconds, M3H leaves at once while the loops need microseconds to move G1
and G2 up by n UT ln 45 through the low segment, whose gm is a 45th of the
whole.

The second attempt sequenced the change with a timer and kicked the mirror
gates through small capacitors by the range signal. It held at slow_cold (dip
0.56, within 0.5% after 20 us) but the kick is a fixed swing while the step
that each node needs grows with temperature, so tt (dip 0.51, 3.8% off after
20 us) and fast_hot (dip 0.19) failed.

The third attempt lets the DAC and VAR drive currents leave the high range
slowly: the adders' switch gate falls at 0.7 nA into 2 pF, and the currents
reach their low value 3 to 8 ms later. Faster ramps were tried first. A 30 nA
ramp still dropped the output to 0.42, and a 3.3 nA ramp moved the tap by 6%,
because the gate and follower charge of both VARs flows into GX while the
low-range potentiometer is weak. VCASH now falls at a sixteenth of the sink
unit current, over about 5 us at tt. The dip during the fade is set by how
fast the loops can hand the current to the low segment, and it moved with the
fade rate: a 32nd gave 0.67 at tt but the fade came 25 us late at slow_cold;
a 24th failed slow_cold and fast_hot. With a 16th the output stays within
0.3% of its settled value 20 us after the change at every corner, but dips to
0.45 of it at tt for about a microsecond in the CI run (floor 0.5), to 0.67 at
slow_cold and to 0.54 at fast_hot. (This entry first gave 0.47 for slow_cold.
That figure was the low-to-high dip of the same run, which the section High
segments joined too early at slow_cold traces and repairs.) The row function_corners is therefore
listed in the pending list. A repair that holds at every
corner needs the VARs scaled by switched segments instead of by their control
current, so that the range change does not move the replica at all, and the
high segments faded under the control of the loops instead of by a fixed
ramp. Note also that the low range draws the high range's DAC and VAR drive
current for up to 8 ms after the change.

Control register stopped the function transient
-----------------------------------------------

With the control register driving CODE and RANGE through d_cosim, the function
bench at tt stopped on "Timestep too small" at the first pin edge (450 us, on
the RANGE shifter node) with the d_cosim output delay at its default of 1 ns,
and again at 0.5 ns. At 0.1 ns and 0.2 ns it ran. The cause was not found; a
coincidence of the delayed edge with ngspice's first step after the clock edge
is suspected but was not confirmed. The deck uses 0.1 ns, and each write is
placed so that the pin edge starts at the time that the bench expects. A
free-running 50 MHz bus clock made the 10 ms transient about seventy times
slower, so the clock runs in three-cycle bursts around each write. Both were
seen at tt only; the CI run of commit 24cb152 then ran the bench at all three
corners without a time-step stop.

High segments joined too early at slow_cold
-------------------------------------------

With the control register driving the pins, the change from the low to the
high range at 1 uA dipped to 0.473 of the settled output at slow_cold (floor
0.5), after a spike to 20 times it. Probes of D1, G1, G2, GX and VCASH showed
the cause. RANGE connected VCASH to D1 within about 10 ns, while G1 was still
at its low-range level. The high segments' drains rose from VSS to about
0.45 V and kicked G1 and GX up by 30 mV through the gate-drain capacitance of
M1H and M3H, and M1H then drew many times the input current out of D1. D1
fell to 55 mV below its settled level, and only the input current recharges
its 20 pF, so G1 (0.522 V against 0.567 V settled) and then GX (0.562 V
against 0.585 V) stayed low for about a microsecond.

The gate between D1 and VCASH in ``churm_out`` now closes after a delay. Its
PMOS gate falls at an eighth of the sink unit current into about 28 fF, and
an inverter closes the NMOS as it crosses the threshold, 0.47 us (slow_cold),
0.40 us (tt) and 0.32 us (fast_hot) after RANGE. By then the followers, whose
sinks step up tenfold with RANGE, have taken G1 and G2 most of the way down,
so the high segments join near their settled share. The delay was chosen
with an ideal RC on the gates first, in copies of the function deck run by
hand to 520 us. A time constant of 0.3 us gave 0.80 at
slow_cold, and 1 us gave 0.89 to 0.93 at the three corners, but 3 us failed
at slow_cold and tt (0.45). A late join misses the dip that the VAR drive
makes about 1 us after the change, while it re-settles at its tenfold current
and pulls GX low. Leaving the high range, the gate opens at once, as before.

The figures below are from ``signoff sim signoff/churm.toml function`` at
each corner, before and after the change. The peak is the largest output
over its settled value right after the join, a figure that no row judges.

.. list-table::
   :header-rows: 1

   * - corner
     - low to high, lowest
     - high to low, lowest
     - peak, time above twice
   * - tt
     - 0.724 to 0.925
     - 0.438 to 0.441
     - 14 to 18, 0.74 to 0.45 us
   * - slow_cold
     - 0.473 to 0.862
     - 0.673 to 0.673
     - 20 to 24, 0.65 to 0.41 us
   * - fast_hot
     - 0.928 to 0.908
     - 0.545 to 0.560
     - 10 to 13, 0.77 to 0.53 us

Both changes settle within 0.4% 20 us later at every corner. The high-to-low
error at slow_cold reads 0.39% against 0.37% before, because the first sample
after 20 us lands 30 ns earlier on the same settling tail (the two runs differ
by 0.01% there). The high-to-low dip at tt is the separate miss described in
the section High-to-low range change. The idle current at tt is unchanged
(3.58 uA in the low range, 35.7 uA in the high range, ``signoff sim
signoff/churm.toml idd --corner tt``), and the start-up bench at slow_cold
settles within 101.4 us with a gain of 2.013 at the end.

The function_corners miss at slow_cold in the last full run before the
register was this low-to-high dip, not the high-to-low one as first recorded.
The deck of that commit, with PWL sources on the pins, gives 0.469 from low to
high and 0.673 from high to low at slow_cold (``signoff sim
signoff/churm.toml function --corner slow_cold``).

Range switches left closed through the high-to-low fade
--------------------------------------------------------

Probes of a copy of the function deck at tt, from 1045 to 1075 us, showed
what sets the high-to-low dip near 8 us. The gate of the range switches in
``churm_sink`` is pulled down by a mirror of IBS, and IBS has already
stepped to its low-range value when RANGE falls. The gate therefore fell at
about 0.1 V/us and the switches stayed closed for about 12 us, through the
whole VCASH fade (M1H and M3H are cut off between 6 and 9 us). The loops had
to move D1 and D2 up by about 80 mV against 20 pF instead of 4 pF, so G1, G2
and GX were still 40 to 50 mV below their low-range values when the high
segments left, and the output fell to 0.44 of its settled value at 8 us. The
same slow opening gave the spike to 1.75 near 1 us.

The pull-down mirror (``xnl``) is now five times the sink diode instead of
half of it, so the gate falls at the current that the previous design
intended for the high range. The switches now open about 0.3 us after RANGE
at tt, and the fade runs against 4 pF. Nothing else was changed, and the
mirror carries no idle current in either range. The figures are from
``signoff sim signoff/churm.toml function`` and ``signoff sim
crossings/churm_crossings.toml function``, run once at each corner after the
change (lowest output over its settled value, then the error 20 us later).
The figures before it are from earlier runs of the previous design, of which
only tt was repeated here.

.. list-table::
   :header-rows: 1

   * - corner
     - high to low, before
     - high to low, after
     - low to high, after
   * - tt
     - 0.441, 0.32%
     - 0.664, 0.32%
     - 0.975, 0.01%
   * - slow_cold
     - 0.673, 0.39%
     - 0.673, 0.15%
     - 0.856, 0.01%
   * - fast_hot
     - 0.560, 0.31%
     - 0.628, 0.31%
     - 0.971, 0.02%
   * - ss_hot_low
     - 0.463, 0.33%
     - 0.606, 0.33%
     - 0.829, 0.03%
   * - ff_hot_low
     - 0.462, 0.33%
     - 0.601, 0.33%
     - 0.899, 0.02%
   * - ff_cold_high
     - 0.507, 0.67%
     - 0.660, 0.01%
     - 0.988, 0.00%
   * - ss_passives_bcs
     - missed, figure not kept
     - 0.671, 0.29%
     - 0.793, 0.00%
   * - ff_passives_wcs
     - met, figure not kept
     - 0.636, 0.00%
     - 0.938, 0.04%

The low-to-high dip at slow_cold reads 0.856 against 0.862 in the previous
run. At tt and fast_hot it rose (0.925 to 0.975, 0.908 to 0.971). The
low-to-high figures at the crossings were not kept before the change. The
rest of the high-to-low dip comes from the fade itself. While M1H and M3H are
limited by their common cascode gate, they carry nearly the same current, so
the high segments lose their gain before they leave, and the output falls
towards the input current until the low segments have taken over. A fade of
the high segments by their gates, which are drawn in the core, would avoid
that.

The idle current at tt is unchanged (3.58 uA in the low range, 35.7 uA in the
high range, ``signoff sim signoff/churm.toml idd --corner tt``). At slow_cold
the start-up bench settles within 101.4 us with a gain of 2.013 at the end,
and the loop bench reads a phase margin of 55.9 deg or more.

With both repairs, function_corners is met at every corner in the CI run of
commit 24cb152 (``signoff run signoff/churm.toml``) and at every crossing
(``make crossings``), and the row has left the pending list.

Gain fell at code 15 in the high range
--------------------------------------

With the flat bench run at codes 0, 4, 8, 12 and 15, the high-range gain at
code 15 read 11.43% below its 10 uA value at 50 uA on fast_hot, and 10.15% at
the same corner with 2.7 V (code 12: 4.56% and 3.82%). M3H carries 3.6 times
M1H's current at code 15 through an output cascode (``xmc3h``, 24/1) that is a
copy of the loop cascode on the same gate, so its source, M3H's drain, sat at
77 to 82 mV and M3H left saturation. (``signoff sim signoff/churm.toml flat
--corner fast_hot``, with ``--at vdd=2.7``, extracted core.)

Widening ``xmc3h`` itself was tried first. At 48/1 the low-range deviation at
code 0 rose from 1.80% to 5.01% on fast_hot, because in the low range the
cascode's gate sits at VSS and an NMOS of 1 um or longer leaks about 14 pA per
um of width at 125 C from IOUT into the off high segment. A cascode three
times wider, on the other hand, left a drain gap that grew with current and
put code 8 at 2.3%. The added width (``xmc3x``, 18/0.5, beside ``xmc3h``) now
reaches ODH through a range switch, and in the low range a follower from D1
holds its source about a threshold below D1 while its gate is at VSS, which
cuts its leak about eightyfold. Its gate comes from VCASH through a pass gate
and falls on its own when RANGE falls. Left on VCASH, the added gate slowed
the fade of VCASH and the dip after leaving the high range came 5 us later at
slow_cold, 30% off after 20 us. A plain pull-down on the pass gate drained
VCASH at the RANGE edge and took the output to 0.13 of its settled value, so
the pull-down is limited to a sixteenth of the sink unit current. M3H's
drain now stays at 174 mV or more at fast_hot, and the high range holds within
2.1% at every code there.

With the high segments joined by their common source SH (section Range
changes at every code), the high cascodes sit at D1 in both ranges, and in
the low range SH about 0.1 V above VSS keeps the high segment's leak from
IOUT down as well. The range switch, the follower and the pass gate of
``xmc3x`` were then dropped, and ``xmc3x`` sits beside ``xmc3h`` on D1. In
the CI run with that change the lowest M3 drain reads 167 mV (fast_hot), and
the largest deviation over the five codes is 5.27% in the low range (fast_hot,
at code 8, the locked flat_low case) and 2.90% in the high range (slow_cold).

Model read high at code 15
--------------------------

The model bench at five codes read the model 3.74% high at code 15 and 50 uA
in the high range, and 1.9% at code 15 in the low range. The core sweep of
the fit held each drain 0.62 V above its gate, while the follower gives 0.69
to 0.72 V in the high range, so the fitted channels carried the sweep's own
drain compression. M2's and M3's cascode gates also sit at D1, not at a level
of their own, which the model left out. The fit now takes the follower's
voltage from a sweep of its own, repeats the core sweep with every cascode
gate 0.1 V lower for a cascode term of M2 and M3, and sweeps the
potentiometer at three levels in each range. The VAR law is now two EKV
halves set by the replica diode, where one power law had left tap errors of
0.005 at code 15. The largest error over the five codes fell to 0.49% at tt.

With the model's solver loops, Verilator took about 95 s to build the model
bench and the logic bench, because it unrolls loops of fixed count. The benches
build with ``--unroll-count 4``, which gives the same outputs in 8 s.

Range changes at every code
---------------------------

The range bench (``benches/range.sp``) changes RANGE at codes 0, 8 and 15 and
at 0.5, 1 and 2 uA, and reads the next stage's diode current through a 0 V
probe apart from its 2 pF. With the high segments joined by their common
cascode gate VCASH, entering the high range drove the next stage to 23 times
its settled current at tt for about 0.5 us, because M3H joined while GX still
sat at its low-range level. A ramp of VCASH does not cure it: cascodes that
limit pass nearly equal currents, so M3H's share falls towards 1 at code 15
and towards 4 at code 0. The high segments are now joined by their common
source SH (``churm_core``), with their cascodes on in both ranges. In weak
inversion a step of SH scales the currents of M1H, M2H and M3H by the same
factor, so the tap, and with it the gain, holds while the high segments come
in or leave. ``churm_out`` drives SH from a ramp through a flipped follower.
Three attempts are recorded here. The figures are from the range bench on the
schematic at tt unless named.

The first attempt (commit 9fefb3a) rested SH about 0.2 V above VSS in the
low range and ramped it down as RANGE rose and up as it fell, with the DAC
and VAR drive currents still fading over milliseconds as before. The peaks
fell to 2.3 or less, but the output dipped to 0.33 to 0.47 of its settled
value on entry, and was 25 to 49% off 20 us after leaving the high range,
because the high segments had left while the control currents were still at
their high-range level. The low range drew the high range's supply current
for milliseconds.

The second attempt (commit 7791e59) rested the ramp a little below the
follower's threshold, so that SH left VSS at once, and faded the DAC and VAR
drive adders from a clamped gate over tens of microseconds. The supply was
back within 32 us, but leaving the high range the output was still 7 to 17%
off 20 us later, the dips lay between 0.39 and 0.52, and entry peaked at up to
3.3. Probes showed that the VAR gates VR1 and VR2 fell by about 60 mV together
while their drive faded, and pulled charge out of GX through the VAR gate
capacitance while the low-range potentiometer was weak. A follow-up on a
branch (commit 33303be, not merged) slowed the follower's sink gate with 1 pF,
which raised the exit dip to 0.61 at tt, but no fade rate of the shared gate
met both the tap error after 20 us and the supply return.

The third attempt, which the design carries, gives the VAR drive adders a
gate of their own (``slowv`` in ``churm_bias``) that falls about six times
faster than the gate of the DAC and sink adders, so the VAR drive leaves
within about 10 us while the DAC current still keeps the potentiometer
strong. Each failure on the way, with its fix:

- Biased from IBS, the SH ramp's currents stepped with RANGE and SH jumped
  10 us after the change. Every bias of the SH drive now comes from IBR, a
  fixed 1/80 of the reference.
- A clamp diode in the discharge path slowed the last 0.1 V of the ramp to
  tens of microseconds; it was removed.
- Parked at VSS in the high range, SH waited until the follower's gate came
  down from VDD and then jumped by 0.1 V within 2 us, which dipped the output
  to 0.46 at fast_hot. The follower ``xkf`` now holds the ramp so that SH is
  regulated 6 to 30 mV above VSS, and SH follows the ramp at once.
- Faded with the DAC current, the VAR drive moved the tap by 4.9% at code 8.
  Faded within 1 us, or together with a fast DAC fade, it turned both VARs
  off. Hence the own gate ``slowv`` at a rate between.
- Opened within 0.5 us, the range switches kicked D1 down by 8 mV and the
  output to 0.84; their pull-down ``xnl`` in ``churm_sink`` is now an eighth
  of IBS, which is still at its high-range value when they open.
- The SH ramp started at a fixed delay after RANGE fell drifted against the
  VAR fade from corner to corner. It now starts on GO, from a replica of an
  IBV switch on a replica of the IBV diode, once the VAR drive has left.
- The added bias and gate circuits raised idd_low by about 38 nA at tt; the
  row still holds (figure below).

With this cut every change at codes 0, 8 and 15 stays within the peak bound
and the dip floor at every corner, and the low range is back at its own
supply current within 100 us. The figures below are from the range bench in
``signoff run signoff/churm.toml`` with the cells of commit 41ed881
(extracted core), the worst over codes 0, 8 and 15, 0.5, 1 and 2 uA and both
directions; the error 20 us later leaves out the exit at code 15.

.. list-table::
   :header-rows: 1

   * - corner
     - highest
     - lowest
     - error 20 us later
     - supply back
     - exit at code 15, error 20 us later
   * - tt
     - 1.312
     - 0.657
     - 1.09%
     - 62.4 us
     - 5.47 to 5.95%
   * - slow_cold
     - 1.215
     - 0.658
     - 1.99%
     - 85.7 us
     - 5.12 to 5.31%
   * - fast_hot
     - 1.435
     - 0.677
     - 1.60%
     - 61.0 us
     - 4.59 to 5.37%

The entry at slow_cold, code 0 and 0.5 uA is 1.99% off 20 us later, just
inside the 2% bound. One case is still missed: leaving the high
range at code 15 the next stage is 4.6 to 6.0% off its settled value 20 us
after the change (limit 2%) at 0.5, 1 and 2 uA, at every corner. At 1 uA it is
within 1% 15 to 20 us after the change at tt and fast_hot, and then falls
again, to 5.8% below at 30 us (tt), while the DAC and sink currents fade; it
reads within 0.5% of its settled value 75 us after the change (tt, fast_hot)
and 100 us after it (slow_cold). At code 15 the DAC puts 15 of its 16 units
into one VAR, so the tap (a = 0.93 in the high range, 0.95 in the low) follows
the DAC current itself, and the VAR that carries one unit has a gate that
lags its current. A fade slow enough for that tap misses the supply return,
and a faster one turns the VAR drive off. The case stays in the range bench
and its row in the pending list, with its best figure. A repair would scale
the VARs by switched segments, so that the range change does not move the
control currents at all.

Crossings after the common-source join
--------------------------------------

``make crossings`` with the cells of commit 41ed881 met every row of the
locked corners' benches at the five crossings except the code-15 exit above
and three new misses. Each is in the pending list with its figure. None of
their causes has been traced yet.

.. list-table::
   :header-rows: 1

   * - crossing
     - row
     - now
     - crossings run of commit 24cb152
   * - ff, 2.7 V, 125 C
     - flat_low (code 8), flat_low_codes
     - 6.15%
     - 5.06% (flat_low)
   * - ff, 3.6 V, 125 C, rppd and MIM at wcs
     - bw_low
     - 4.98 kHz
     - 6.13 kHz
   * - ff, 3.6 V, 125 C, rppd and MIM at wcs
     - range entry at 0.5 uA, error 20 us later
     - 3.18% (code 0), 2.87% (code 8)
     - not run (no range bench)

Between the two runs the cells gained the added output cascode, the common
source SH with its drive, and the ramped adders of ``churm_bias``. The
low-range idle current at the crossings reads 4.14, 4.80 and 4.06 uA (ss,
2.7 V, 125 C; ff, 2.7 V, 125 C; ff with wcs passives), against 4.08, 4.87
and 4.12 uA before.

Power-down
----------

PD is shifted by a sixth ``churm_ls`` that starts at 0 while VDDD is absent.
``churm_bias`` pulls pgate to VDD and ngate to VSS, resets the start node and
opens the injector's source, so PD falling restarts the reference as a VDD
ramp does. ``churm_sink`` holds D1, D2, G1, G2 and GX at VSS, and
``churm_dup`` pulls the gates of its copy cascodes to VDD while the input
device stays a diode. Figures below are from ``signoff sim signoff/churm.toml
powerdown --corner tt`` on the extracted core.

Holding the reference alone left the bias outputs floating on the diodes of
the other cells. A floating diode gate decays as C n UT / t, so the supply
less the input was still 7 nA some 400 us after entry (limit 10 nA at tt)
and the plate buffers' mirrors charged their plates. The bias outputs, the
ICTRL diodes (from ``churm_dac``) and the buffer mirrors are now held as
well, and the supply less the input is 2.27 nA at tt.

With the buffer-mirror pull-ups at 1u/0.4u, the entry at 100 nA stopped on
"timestep too small" at the PD shifter's output. At 1u/10u it ran. The
cascode-gate pull-up of the duplicator is 1u/20u, so that the few
nanoseconds in which it overlaps the pass switch put little charge on the
input pin. At 10 nA the entry still stopped with 1 ns and 10 ns PD edges,
and ran with 100 ns edges or with the cascode-gate pull-up removed. The bench
drives PD with 100 ns edges. The cause was not found.

A range plate that sat on a stopped buffer may be far from D, so a range
switch now closes only once the lock node has fallen from VDD to an
inverter threshold on a 32nd of IBS. The timer starts at VDD with the supply
and is set again in power-down while the switch is open. With RANGE high the
switch stays closed through power-down and its plate follows D. The range
bench is unchanged at tt (peak 1.313, 3 errors, supply return 62.3 us).

At tt the bench gives 2.27 nA of supply less input and 0.23 nA in the next
stage in power-down, an entry within 1.26 us, a wake within 42.9 us (378.6 us
at 10 nA, without a pre-charge of D1 and D2, which was not tried) and a
highest next-stage current of 1.33 times its settled value. With RANGE raised
10, 20 and 50 us after a wake at 1 uA with empty plates, the output stays
above 0.95 of its settled value once it has come within 2% of it.

VAR gate drive mismatch and current
-----------------------------------

With 200 samples at slow_cold the gain sigma read 2.73% (aim 2.4% or less),
and ``churm_varctl`` drew about 0.42 uA per instance in the low range beyond
ICTRL and Ib. Each device's share was found by a 1 mV gate offset on one
instance at a time at the nominal operating point, weighted by its sigma(VT).
This gave 1.86% for the two drives against about 1.9% from the runs with
``mm_ok=0``. The follower-current sink (0.56% each), the gate diode (0.54%),
the ICTRL copy into the gate diode (0.53%) and the replica pair (0.30% each)
led. Note that an offset placed in the subcircuit itself moves both VARs
together and leaves the gain unchanged, so the trial copy must replace one
instance only.

The gate diode is now two VAR halves in series at ICTRL/2. It sets the same
VGS as one half at ICTRL, with twice the area, and the sink at B carries only
half of ICTRL, so the B error from the copies falls by half. The replica pair
went from 40/20 to 160/5, at the same area and gate load on MID, so it moved
from moderate into weak inversion and a current error moves B less. The ICTRL
units are 10/40, closer to moderate inversion, where a VT offset moves the
copy's current less. The follower-current sink is 160/12 (1920 um^2). The
block share is now 1.15% for both drives.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
     - bench
   * - mismatch_sigma, 200 samples, slow_cold
     - 2.73%
     - 2.25%
     - ``signoff sim signoff/churm.toml mismatch --corner slow_cold --samples 200``
   * - bw_high, slow_cold
     - 693 kHz
     - 709 kHz
     - ``signoff sim signoff/churm.toml bw --corner slow_cold``
   * - loop_stability, slow_cold
     - 55.5 deg
     - 55.6 deg
     - ``signoff sim signoff/churm.toml loop --corner slow_cold``
   * - idd_low, tt
     - 3.63 uA
     - 3.42 uA
     - ``signoff sim signoff/churm.toml idd --corner tt``
   * - idd_high, tt
     - 35.8 uA
     - 33.7 uA
     - ``signoff sim signoff/churm.toml idd --corner tt``

The gate of each VAR is now charged at power-up by ICTRL/2 into about a third
more gate area than before, so the start-up at slow_cold settles in 119.3 us
against 101.4 us (limit 200 us, ``signoff sim signoff/churm.toml startup
--corner slow_cold``), with a gain of 2.013 at the end. At slow_cold the span
rows read 1.001 and 3.755 in the low range and 1.009 and 3.636 in the high
range with no reversal, and flat_low_codes reads 3.21%. The other corners
were not run for this change, and flat_low at fast_hot, where node B sits
near 0.1 V at 10 nA, must be checked again.


Operating point failed at two mismatch samples
----------------------------------------------

``make mismatch-long`` with the cells of commit 9793096 gave 2.11% at
slow_cold on 200 samples (aim 2.4%). At tt, samples 34 and 177 failed their
operating point: ngspice fell back to a transient operating point, which the
mismatch bench refuses, so signoff gives no 200-sample figure there. The
other 198 samples give 1.66% (mean 2.009), read from their post logs by a
short script outside the project. The cause was not traced, and the case is
in the pending list. The 30-sample row of CI was not affected at any corner.
The make target first stopped at the failing corner. It now runs all three
corners and fails at the end.

The same run of commit 9793096 left the stretch row flat_deep unmeasured. In
the flat bench at tt and 85 C, the operating points of the high-range sweeps
at codes 8 and 12 failed in the same way. Both failures appeared with the
cells that carry the PD pin and the reworked VAR gate drive; the run of
commit 41ed881 had neither. Which of the two changes causes them was not
traced.

With the cells of commit 9eaa600 (the smaller D1 plate and hold of section
Bandwidth at the low codes, and the longer pull-up of the lock-out) every
one of these operating points is found: the flat bench at tt and 85 C
measured flat_deep (2.76% at worst, CI run of commit f8eb4f0), and the
mismatch bench with 200 samples at each of the three corners gave 2.11%
(slow_cold), 1.66% (tt) and 1.23% (fast_hot) with no transient fallback. Which
of those changes cured the failures was not traced, so they stay a weak spot
to watch when the cells change.

Sleep current at fast_hot
-------------------------

A sleeping chip pays the low-range supply current at 10 nA, which read
4.68 uA at fast_hot against the 4 uA of idd_low_corners (3.42 uA at tt). The
deck ``benches/idd_split.sp`` gives every leaf instance its own 0 V source
from VDD, takes the operating point of the idd bench at 10 nA in the low
range and prints the current of each leaf and of each transistor. It carries
no corner of its own, so you append it to the corner lines of an idd run:

.. code-block:: sh

   signoff sim signoff/churm.toml idd --corner fast_hot --out build/runs/idd
   run=build/runs/idd/spec/idd/fast_hot
   (sed -n "1,/^.include cells.spice/p" $run/run.sp | sed "s#cells.spice#$PWD/$run/cells.spice#"
    cat benches/idd_split.sp) > build/split.sp
   cp build/runs/idd/spice/.spiceinit build/ && (cd build && ngspice -b split.sp)

The bias outputs are counted in ``churm_bias``, which sources them, and not
in the cells whose diodes they feed.

.. list-table::
   :header-rows: 1

   * - leaf, fast_hot, low range, 10 nA
     - before (nA)
     - now (nA)
   * - followers M4 and M5 (``churm_core``), set by the sinks of ``churm_sink``
     - 2386
     - 1599
   * - both VAR drives (``churm_varctl``)
     - 1400
     - 1400
   * - reference, its outputs IBS, IBD, IBV1, IBV2 and the rest gates (``churm_bias``)
     - 693
     - 693
   * - plate buffers and switch drive (``churm_sink``)
     - 143
     - 142
   * - duplicator, input and two copies
     - 31
     - 31
   * - SH drive (``churm_out``)
     - 23
     - 23
   * - level shifters, DAC
     - 11
     - 11
   * - total, supply less input
     - 4678
     - 3890

The followers carry 18 times IBS, which is PTAT, so they take half of the
supply at fast_hot. Their sinks are now 9 and 3 units instead of 14 and 4.
The drop in phase margin is largest in loop 2 at code 0 in the low range
(63.5 to 58.2 degrees at fast_hot as the M5 sink went to 3 units). Each VAR
drive draws twice its ICTRL and about 5.4 times its Ib. Halving Ib would save
0.47 uA at fast_hot, but it would also double the error at node B from the
ICTRL sink copies, which the mismatch row was reworked to halve, so Ib was
not changed.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
     - bench
   * - idd_low_corners, fast_hot
     - 4.68 uA
     - 3.89 uA
     - ``signoff sim signoff/churm.toml idd --corner fast_hot``
   * - idd_low, tt
     - 3.42 uA
     - 2.81 uA
     - ``signoff sim signoff/churm.toml idd --corner tt``
   * - idd_high, tt
     - 33.7 uA
     - 27.6 uA
     - ``signoff sim signoff/churm.toml idd --corner tt``
   * - bw_low, fast_hot
     - 5.97 kHz
     - 6.00 kHz
     - ``signoff sim signoff/churm.toml bw --corner fast_hot``
   * - loop_stability, slow_cold
     - 55.6 deg
     - 49.8 deg
     - ``signoff sim signoff/churm.toml loop --corner slow_cold``
   * - flat_low_codes, fast_hot
     - 3.66%
     - 3.35%
     - ``signoff sim signoff/churm.toml flat --corner fast_hot``
   * - m3_drain, fast_hot
     - 167 mV
     - 151 mV
     - ``signoff sim signoff/churm.toml flat --corner fast_hot``
   * - range_change_peak, fast_hot
     - 1.341
     - 1.343
     - ``signoff sim signoff/churm.toml range --corner fast_hot``
   * - range_supply_return, fast_hot
     - 59.6 us
     - 60.5 us
     - ``signoff sim signoff/churm.toml range --corner fast_hot``

The range bench at fast_hot still counts the three code-15 exits of the
pending list (4.0 to 4.4% off) and no other error. The entries at 0.5 uA
are 1.39% (code 0) and 1.05% (code 8) off 20 us later. The lower follower
current lowers D1 (by 22 mV at 10 nA on fast_hot) and with it the drain of
M3, so m3_drain at fast_hot is now 14 mV above its limit. The other corners
and benches were not run for this change.

The reference core was first run at half its current (one PMOS unit and
half the NMOS width per branch on twice the resistor), which kept every
mirror at its density and saved 0.15 uA at fast_hot. The range bench then
left the entries into the high range at 0.5 uA 2.50% (code 0) and 2.16%
(code 8) off 20 us later at fast_hot, against 2%. Restoring the NMOS widths
and halving the lengths of the ngate mirrors instead gave the same errors,
so the cause is the core's lower current, which recovers more slowly from
the adders switching in. The flat bench also lost its operating point at
code 15 in the high range at ff and -40 C (flat_deep). The core was put
back at 100 nA per branch.

The cut was then taken back. In the CI run of commit e0f58a6, which carried
it, every row held at slow_cold and fast_hot (idd_low_corners 3.89 uA,
loop_stability 49.8 deg, m3_drain 151 mV, pd rows met there), but the
powerdown bench at tt stopped on "timestep too small" at node haltb of
``churm_sink`` 250 us into the case whose RANGE falls during power-down, so
no power-down row had a value at tt. Commit 9793096, with the sinks at 14
and 4 units, runs that case at every corner. The follower sinks are back at
14 and 4 units, idd_low_corners is in the pending list again at 4.68 uA
(fast_hot), and the time-step stop is listed with the PD edges of the same
bench. The split deck stays for the next attempt.

Crossings with the power-down mode
----------------------------------

``make crossings`` with the cells of commit 9793096 and the powerdown bench
among its benches gave these misses beyond the code-15 exit. Each is in the
pending list, and none has been traced yet.

- The power-down peak reads 1.74 at ff, 2.7 V, 125 C and 1.51 at ss, 2.7 V,
  -40 C with bcs passives (limit 1.5). At ff, 3.6 V, -40 C the powerdown
  bench stopped on "timestep too small" at node haltb of ``churm_sink``
  50 us into its first case, as PD rose.
- An operating point of the span bench failed at ff, 3.6 V, 125 C with wcs
  passives, so its rows have no value there.
- idd_low reads 4.49 uA at ff, 2.7 V, 125 C (4.80 uA with the cells of
  commit 41ed881). The other crossings read 3.02 to 3.90 uA.
- bw_low still reads 4.98 kHz at ff, 3.6 V, 125 C with wcs passives, and the
  entries into the high range at 0.5 uA there are 2.19 to 3.91% off 20 us
  later.

flat_low at ff, 2.7 V, 125 C now reads 4.57% (6.15% before the VAR gate
drive was reworked), so that miss has left the pending list.

Retention bench printed a figure by mistake
-------------------------------------------

The first retention run at tt reported a figure "pd" with no value, because
the post-processing printed "PD = 0: gain ..." and signoff reads every
"name = value" line of a bench as a figure. The line now reads "case with
PD at 0: ...", and the deck's own progress line was changed the same way.


Bandwidth at the low codes
--------------------------

The bw bench ran code 8 alone, and its 100 V/I shunt drew 0.33 nA from the
pin at fast_hot, where the pin sits at 3.31 V, so the pin carried 10.33 nA.
With the source trimmed to exactly 10.00 nA at the pin and codes 0, 1, 2, 4,
8 and 15 swept (``signoff sim signoff/churm.toml bw --corner fast_hot`` with
the cells of commit dc7bf78), the low range read 4.83, 4.89, 4.96, 5.10, 5.72
and 7.52 kHz against 5 kHz. The row bw_low_codes now judges every one of
those codes, and bw_high_codes the same codes at 10 uA.

The two diode loops do not have the same bandwidth. Opened at their follower
gates at 10 nA on fast_hot (hand decks from the deck that signoff wrote),
loop 1 crossed unity at 4.86 kHz and loop 2 at 7.70 kHz. D1 carries the gates
of all seven cascodes, and the admittance of D1 and D2 with both loops
opened gave 3.69 pF against 2.89 pF, 0.80 pF more on D1 at each of the three
corners. The follower M4 also gains 0.61 against 0.72 for M5, because G1
sits at 67 mV, within 2 UT of VSS, and its sink leaves saturation. At code 0
GX follows G1 alone, so IOUT has the bandwidth of the slower loop.

Three plates were tried on D1, each with the whole circuit at the three
corners and the crossings (``make crossings``) or, for the last two, hand
decks of the failing cases:

.. list-table::
   :header-rows: 1

   * - D1 plate
     - loop 1 at 10 nA, fast_hot
     - code 0 at 10 nA, fast_hot
     - peak, 10 nA wake with plates at 1 V, ff, 2.7 V, 125 C
   * - 45 x 45 um (before)
     - 4.86 kHz
     - 4.83 kHz
     - 1.73
   * - 32 x 32 um (commit fcaf965)
     - 7.61 kHz
     - 7.81 kHz
     - 2.80
   * - 38.5 x 38.5 um
     - 6.04 kHz
     - 6.09 kHz
     - 2.24
   * - 43 x 43 um
     - 5.19 kHz
     - 5.18 kHz
     - 1.86

The 32 um plate gave both loops the same bandwidth and a flat 7.42 to 7.81
kHz over the codes at fast_hot, and the 38.5 um plate equal capacitances on
D1 and D2 within 3% at every corner. Both raised pd_peak at ff, 2.7 V, 125 C,
a listed miss of the crossings, by more than a tenth, and were left out. The
peak comes from the powerdown case that wakes at 10 nA with both range
plates preset to 1 V and raises RANGE 10 us later. The lock-out runs ten
times faster once RANGE is high and releases the switches about 12 us
later, while the buffers have brought the plates only down to 0.56 V. Charge
sharing then leaves D1 at (C_D1 V_D1 + C_P V_P) / (C_D1 + C_P), nearer the
plate for a smaller C_D1, 0.50 V with the 32 um plate against 0.47 V before
(0.44 V settled), and G1 and GX follow. The 43 um plate keeps that peak
within a tenth (1.86) and gives the smallest margin of the three at code 0.

With the 32 um plate, D1 also fell faster at power-down entry, and the
cascode gates on D1 coupled the edge into IOUT. The next stage's current at
entry from 10 nA peaked at 1.66 times its settled value at slow_cold and
1.53 at tt (limit 1.5). A 1u/2u D1 hold brought it to 1.47. With the 43 um
plate the 1u/1u hold gave 1.49 at slow_cold and the 1u/1.25u hold, which
the cell carries, 1.47 (hand decks).

With the 1u/2u hold the powerdown bench at tt stopped on "timestep too
small" at node haltb 11 ns after RANGE fell during power-down, the stop that
the cut of the follower sinks met before (section Sleep current at fast_hot).
The falling RANGE opens the range switches at once in power-down, which sets
the lock-out again. Its node rose by 2.6 V within 10 ns through two 1u/0.4u
PMOS devices, and the channel of the long inverter xli1 kicked node ready to
4.17 V, 0.87 V above VDD. xlr2 is now 1u/10u, so lock rises over about 125
ns and ready stays below 3.41 V, and the case ran at every corner. The same
length on xlr1 instead made the operating point of the 1 uA case need source
stepping and then a transient fallback at tt, and the 50 uA case failed its
operating point. The lock-out thus takes part in the weak operating points
of the whole circuit (section Operating point failed at two mismatch
samples), which was not traced further.

The start-up bench with the 32 um plate stopped on "timestep too small" at a
code pin or the range pin in the cases with a 10 us ramp at slow_cold, 1.79
us into the ramp, and in the 1 ms ramp at ff and -40 C, 116 us into it. Each
stop came at VDD near 0.45 V, right after a step of 0.43 us or more, and no
node was outside its supplies at the last point. Each case now takes steps
of at most 0.5 us, which ran every case at the three corners and at ff and
-40 C. The first case took 23 s at slow_cold, as long as with the old cells
and 1 us steps.
