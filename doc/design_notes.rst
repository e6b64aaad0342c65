Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix that the cells or benches now carry. Figures come from the schematic
with estimated wire loads. Whole-circuit figures come from the bench named in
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
