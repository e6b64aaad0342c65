Churm datasheet
===============

Churm is a programmable-gain bias current distributor for a low-power
microcontroller on IHP SG13G2. It takes one reference current at IIN and
sinks a copy of it at IOUT, scaled by a gain that you set with a 4-bit code
from about 1 (code 0) to 3.6 to 3.8 (code 15, by range), with 2 at code 8. The gain holds
flat from 10 nA to 50 uA in two ranges, which the RANGE pin selects. Every
device is a 3.3 V sg13_hv transistor, and the code pins take 1.2 V logic
levels.

How it works
------------

The input current is copied twice by a cascoded PMOS duplicator into two
diode-connected NMOS transistors M1 and M2, sized 4:1. Each diode closes its
drain-to-gate loop through a source follower, so its gate voltage (VG1, VG2)
is set by the current alone. A potentiometer of two variable active resistors
(VAR1 and VAR2) between G1 and G2 drives the gate of the output transistor M3,
sized as M1, with

    VG3 = (1 - a) VG1 + a VG2.

In weak inversion the output current is then 4^a times the input at any
current, as described in "A Wide Dynamic Range Continuously Adjustable CMOS
Current Mirror" (Gupta, Haslett and Trofimenkoff, Sections II to IV). A 4-bit
binary DAC splits 16 unit control currents between the two VARs,
ICTRL2 = code x Iu and ICTRL1 = (16 - code) x Iu, and each VAR's conductance
follows its control current, so a is close to code/16. Code 8 gives a = 0.5
by symmetry, whatever the inversion level of the VARs.

M1, M2 and M3 each have a low-range segment and a high-range segment with the
same 4:1:4 ratio. A core sized for 50 uA would leak more than 10 nA at 125 C,
so the high segments join only in the high range. Their common source SH sits
about 0.1 V above VSS in the low range and at VSS in the high range, which in
weak inversion scales all three high segments by one factor, so the gain holds
while they come in or leave. The control currents and the follower sinks
scale by 10 with RANGE.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VDDD
     - supply
     - 1.08 to 1.32 V, logic level of CODE and RANGE
   * - VSS
     - ground
     - substrate and sources
   * - IIN
     - input
     - reference current, drawn out of the pin by your source (a PMOS diode
       inside), 10 nA to 1 uA in the low range and 1 uA to 50 uA in the high
       range
   * - IOUT
     - output
     - gain x IIN, sunk from the next stage's PMOS diode
   * - CODE[3:0]
     - input
     - gain code, mid code 8
   * - RANGE
     - input
     - 0 selects the low range, 1 the high range
   * - PD
     - input
     - 1 powers Churm down (leakage only, IOUT off), 0 runs it

The subcircuit ``churm`` in ``cells/churm.spice`` has the port order
VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE PD. When VDD comes up
without VDDD, the level shifters start in code 8, the low range and PD = 0,
so Churm runs from VDD alone. When VDDD drops after VDD is up, each shifter
keeps the last state that was written, so write the state that you want
while the chip sleeps (PD = 1, for example) before you drop VDDD.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners signed off
   * - VDD
     - 2.7 to 3.6 V
     - 2.7 V (slow_cold), 3.3 V (tt), 3.6 V (fast_hot)
   * - VDDD
     - 1.08 to 1.32 V
     - 1.08, 1.2 and 1.32 V
   * - Junction temperature
     - -40 to 125 C
     - -40, 27 and 125 C
   * - Process
     - ss, tt, ff (MOS); passives wcs, typ, bcs
     - ss with wcs passives, tt, ff with bcs passives
   * - Input current
     - 10 nA to 1 uA (RANGE = 0), 1 uA to 50 uA (RANGE = 1)
     -
   * - Load at IOUT
     - PMOS diode of the next stage (the benches use sg13_hv_pmos W/L = 40/1
       with 2 pF)
     -

At code 15 and 50 uA the output carries up to about 190 uA. The output
cascodes are biased for IOUT at 1.5 V or higher at that current, which the
benches' load gives at 2.7 V. A load with a larger VSG pulls IOUT lower and
squeezes the output cascodes, so keep its VSG at the full output current
below VDD - 1.5 V.

Control register
----------------

The register ``rtl/churm_ctrl.sv`` (module ``churm_ctrl``) holds CODE,
RANGE and PD for the microcontroller's bus. It loads ``data`` on the rising
edge of the bus clock while ``we`` is high. CODE, RANGE and PD come straight
from flip-flops, so the analog pins never see a decoding glitch.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - bus clock, up to 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, sets code 8, the low range and PD = 0
   * - we
     - input
     - write enable, sampled on the rising edge of clk
   * - data[5:0]
     - input
     - data[5] is PD, data[4] is RANGE, data[3:0] is CODE
   * - CODE[3:0]
     - output
     - to the CODE pins of ``churm``
   * - RANGE
     - output
     - to the RANGE pin of ``churm``
   * - PD
     - output
     - to the PD pin of ``churm``

Using Churm
-----------

Pick the range from the input current you will feed, and the code from the
gain you need. The gain against code at 1 uA is plotted below for both
ranges. The two ranges follow slightly different gain laws above code 8
(3.8 against 3.6 at code 15), because the VARs leave weak inversion at the
high range's control current. Write the range first and then the code, or
both in one write.

After a range change the output stays between 0.5 and 1.5 times its settled
value (range bench at codes 0, 8 and 15, extracted core), and the low range
is back at its own supply current within 100 us of leaving the high range.
At code 15 the output is still 4.0 to 4.7% off 20 us after leaving
the high range (see Range change below). Change the range while the consumer
of IOUT can tolerate that.

Characteristics
---------------

Each row of the specification, and each row of the project's own in
``signoff/churm.toml``, is given in three views, all with the cells and
benches of commit 41ed881.

- Schematic: ``make schematic``, which runs every bench with ``signoff sim
  --schematic`` on the schematics of all cells (junction areas and estimated
  wire loads) at the three corners.
- Extracted core: ``signoff run signoff/churm.toml`` in the CI run of that
  commit, in which churm_core is simulated from its extracted layout
  (capacitance only) and the other cells from their schematic. The logic and
  flow rows come from the same run and have no transistor view.
- Model: the real-number model, fitted at tt in the same CI run, evaluated by
  ``scripts/model_sweep.py`` over the currents and codes of the row's bench.
  The model is static, so rows of dynamics, supply current and mismatch are
  not modelled.

Each value is the worst over the three corners on the side of the limit, with
the corner in parentheses, or the range of values for a row with a window.
model_agreement compares the model with the transistors of its own column.
The table is generated by ``make datasheet``.

.. include:: datasheet_rows.rst

Gain
----

The curves below are the model's gain at tt at five codes, each range over
its own span, with the transistor points of the model bench (whole circuit,
extracted core, tt) at the same codes 0, 4, 8, 12 and 15 beside them.

.. image:: datasheet_gain_current.png

Against code at 1 uA, the model at tt is drawn with the transistor points of
the span bench at the three corners.

.. image:: datasheet_gain_code.png

Supply current
--------------

The current that Churm draws from VDD beyond its input current is 3.42 uA in
the low range at 10 nA and 33.7 uA in the high range at 1 uA (tt, rows
idd_low and idd_high of the CI run of commit f8eb4f0, extracted core). At
fast_hot the low-range figure is 4.68 uA and at slow_cold 2.44 uA. The specification sets it at the typical corner.
At the crossings of the corners (Crossings, made by ``make crossings`` with
the cells of commit 9eaa600) the low-range figure rises to 4.49 uA at ff,
2.7 V, 125 C.

Bandwidth
---------

The small-signal bandwidth from IIN to IOUT is set by the two diode loops.
It is lowest at the bottom of each range, where the input current alone
charges the drain capacitance of each loop: 10 nA in the low range and 10 uA
in the high range are the specified points, where the CI run of commit
f8eb4f0 gives 5.97 kHz and 626 kHz at code 8 at worst (both at fast_hot,
extracted core, exactly 10 nA and 10 uA at the pin). Over the codes it is
lowest at code 0 in the low range, where the gate of M3 follows the slower
loop 1 alone, and at codes 2 and 4 in the high range, 5.18 kHz (code 0) and
534 kHz (code 4) at fast_hot (bw_low_codes, bw_high_codes), and at ss,
2.7 V, 125 C the high range reads 447 kHz at those codes (Crossings,
extracted core), below the specification's 500 kHz. The curves are from the
bw bench of that run at code 8, extracted core.

.. image:: datasheet_bandwidth.png

Start-up
--------

After the last supply reaches 90%, IOUT settles within 2% of its final value
in the times below, for a 10 us or a 1 ms VDD ramp (fast, slow), with VDDD
100 us after VDD (late), and after VDD, once settled, dips to 0 V, 1.0 V or
1.8 V for 10 us or 1 ms (dip cases). The register's reset state, code 8 and
the low range, is also the state that the level shifters hold while VDDD is
absent, so the gain at the end is the mid-code gain in every case. A time of
zero means that IOUT had settled before the last supply reached 90%.

.. include:: datasheet_transients.rst
   :start-after: .. start-up

The plot shows the three power-up cases and three brown-out cases at tt
(startup bench of the CI run, extracted core), each over its whole
excursion, with its peak after the last supply reached 90% in the legend.
The spikes at the start of each ramp are displacement currents of the supply
edge. In the brown-out cases the output peaks at up to about four times its
final value while VDD recovers, because the input pin follows VDD and its
capacitance recharges through the input diode. No row of the specification
judges that peak.

.. image:: datasheet_startup.png

Range change
------------

The range bench changes RANGE from low to high at 20 us and back at 100 us,
at codes 0, 8 and 15 and at 0.5, 1 and 2 uA, and reads the current into the
next stage's PMOS diode. The table gives, for each corner and code, the
lowest and highest current over its settled value after each change and its
error 20 us later, the worst of the three input currents, and the time until
the supply current is back within 5% of its low-range value (range bench of
the CI run, extracted core). The project's own rows hold the peak at 1.5 at
most, the dip at 0.5 at least, the error at 2% at most and the supply return
at 100 us at most.

.. include:: datasheet_transients.rst
   :end-before: .. start-up

.. image:: datasheet_range_change.png

Going from the low to the high range, the range plates, held at D1 and D2,
are switched in, and the common source SH of the high segments falls from
about 0.1 V to VSS over about 10 us while the sink, DAC and VAR drive
currents rise to their high-range values. Because SH scales M1H, M2H and M3H
alike, the gain holds while they come in. Going from the high to the low
range, the VAR drive currents fade within about 10 us, the range switches
open over a few microseconds, SH rises once the VAR drive has gone, and the
DAC and sink currents follow over some 40 us. At code 15 the tap follows the
DAC current itself, and the output is still 4.0 to 4.7% off its settled
value 20 us after that change; this is listed as open.

Power-down
----------

Set PD to 1 to power Churm down. The reference and every bias stop, D1, D2,
G1, G2 and GX are held at VSS, and the duplicator's copies are cut, so Churm
draws only leakage and IOUT is off. The input device stays a diode, so your
reference source keeps its compliance and you can leave it on. Set PD to 0
to wake Churm. The reference restarts as at power-up, and the gain is within
2% of its settled value in the times below. The range switches follow RANGE
in power-down too. After a power-down with the low range, a range switch
closes only once its plate has had time to reach D (about 150 us at tt in
the low range), so you can raise RANGE right after a wake.

The figures are the worst over the three corners from the powerdown and
retention benches of ``signoff run signoff/churm.toml`` in the CI run of
commit f8eb4f0 (extracted core).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - worst
     - limit
   * - supply current in power-down, less the input
     - 2.27 nA
     - 49.3 nA (fast_hot)
     - 10 nA at tt, 200 nA elsewhere
   * - next stage's current in power-down
     - 0.23 nA
     - 1.70 nA (fast_hot)
     - 1 nA at tt, 5 nA elsewhere
   * - entry, IOUT below 1% of its value, 100 nA and 1 uA
     - 1.26 us
     - 1.89 us (fast_hot)
     - 20 us
   * - wake, gain within 2%, 100 nA at code 8 (low range) and 1 uA at code
       15 (high range)
     - 60.7 us
     - 90.2 us (slow_cold)
     - 200 us
   * - wake at 10 nA, code 8
     - 366 us
     - 488 us (slow_cold)
     - 1 ms
   * - highest next-stage current over settled, entry and wake
     - 1.33
     - 1.47 (slow_cold)
     - 1.5

In the low range at codes 1 and 15, where one VAR drive has a single DAC
unit, the wake at 100 nA takes longer than 200 us.

At 10 nA the wake is bound by slew, because only the 10 nA copy charges the
drain capacitance of each loop. If VDDD drops while Churm runs or sleeps, the
level shifters keep the last written state, and the retention bench reads
the same gain (within 0.0002%) and the same supply current 1 ms after VDDD
fell, or the power-down leakage if PD was 1 (48.7 nA at fast_hot).

Real-number model
-----------------

``model/churm_model.sv`` (module ``churm_model``: IIN and IOUT as reals in
amperes, CODE[3:0], RANGE, PD) gives IOUT from the circuit's equations: the
duplicator's copy ratio, each diode's gate voltage from an EKV channel in each
segment, the DAC's split and each VAR's conductance law, which set the tap a,
VG3 = (1 - a) VG1 + a VG2, and M3's current with its off-current floor. You
must compile it with ``churm_model_params.svh`` on the include path. That file
is written by ``benches/model_fit.py`` from block simulations at the corner
that you need, and it is never committed. The model is static and has no
dynamics, so it gives no bandwidth, start-up, range-change or wake behaviour.
While PD is 1 it gives IOUT = 0 and leaves out the leakage.

Layout
------

The core (churm_core) is drawn by ``scripts/layout_core.py`` from the kit's
PCells and measures 263.1 x 117.2 um. M1, M2 and M3 of each segment are
common-centroid arrays with dummies, one array for each segment, with the
followers and the VAR halves beside them. It passes the kit's KLayout DRC and
LVS with Magic and netgen (``signoff run signoff/churm_core.toml``). The other
cells are not drawn.

.. image:: layout_core.png

Open items
----------

Every row of the specification is met in the CI run, the stretch row
flat_deep included. ``signoff/pending``,
which CI prints, keeps these items of the project's own:

- The exit from the high range at code 15 is 4.0 to 4.7% off its settled
  value 20 us after the change (row range_change_errors, limit 2%).
- The kit's Magic extraction rules count poly capacitance over transistor
  gates as well (about 180 fF more on G1 and GX), so the extracted core is
  pessimistic for bw_high and loop_stability. Both still hold.
- The kit's KLayout rule for wide TopMetal2 spacing (TM2.bR) flags a 10 um
  line 4 um from a 3 um line but not two 10 um lines 4 um apart over 100 um
  (``make kit-wide-metal``). ``make rules`` measures the rule itself.
- Slow transistors with fast passives cannot be set from the signed-off
  corners. That start-up case is met in the Crossings table but is not
  repeated in CI.
- The low-range supply current reads 4.68 uA at fast_hot (row
  idd_low_corners of the project's own, limit 4 uA; the specification sets
  idd_low at tt only, where it reads 3.42 uA).
- The powerdown bench drives PD with 100 ns edges.
- Not built yet: the drawing of every cell but the core, and the hard macro.

The supply current is specified at tt only. At crossings of the corners the
low-range figure reads 4.49 uA at ff, 2.7 V, 125 C, above the typical limit.
The Crossings table (``make crossings`` with the cells of commit 9eaa600,
extracted core) also shows these misses outside the locked corners, each on
the pending list: the power-down peak, 1.86 at ff, 2.7 V, 125 C and 1.56 at
ff, 3.6 V, -40 C (limit 1.5); at ff, 3.6 V, 125 C with wcs passives,
bw_low_codes at 4.31 kHz (code 0), bw_high_codes at 438 kHz (codes 2 and 4
miss) and the entry into the high range at 0.5 uA up to 3.93% off after
20 us; and bw_high_codes at 447 kHz at ss, 2.7 V, 125 C (codes 2 and 4
miss).
