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
so the high segments join only in the high range, through their cascodes. The
control currents and the follower sinks scale by 10 with RANGE.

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

The subcircuit ``churm`` in ``cells/churm.spice`` has the port order
VDD VDDD VSS IIN IOUT CODE3 CODE2 CODE1 CODE0 RANGE. While VDDD is absent the
level shifters hold code 8 and the low range.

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

A range change disturbs the output for a few microseconds, and the low range
keeps drawing the high range's control current for up to 8 ms after a change
from the high to the low range (see Range change below). Change the range
while the consumer of IOUT can tolerate that.

Characteristics
---------------

Each row of the specification is given in three views, all with the cells
and benches of commit 24cb152.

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
extracted core, tt) at codes 0, 8 and 15 beside them.

.. image:: datasheet_gain_current.png

Against code at 1 uA, the model at tt is drawn with the transistor points of
the span bench at the three corners.

.. image:: datasheet_gain_code.png

Supply current
--------------

The current that Churm draws from VDD beyond its input current is 3.58 uA in
the low range at 10 nA and 35.7 uA in the high range at 1 uA (tt, rows
idd_low and idd_high of the CI run, extracted core). The specification sets it at the typical corner.
At the crossings of the corners (Crossings, made by ``make crossings``) the
low-range figure rises to 4.87 uA at ff, 2.7 V, 125 C.

Bandwidth
---------

The small-signal bandwidth from IIN to IOUT at code 8 is set by the diode
loops. It is lowest at the bottom of each range, where the input current alone
charges the drain capacitance of each loop: 10 nA in the low range and 10 uA
in the high range are the specified points, where the CI run gives 7.25 kHz
(fast_hot) and 782 kHz (slow_cold) at worst. The curves are from the bw bench
of that run, extracted core.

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

The plot shows three cases at tt. The spikes at the start of each ramp are
displacement currents of the supply edge and are clipped. In the brown-out
cases the output peaks at up to about four times its final value while VDD
recovers, because the input pin follows VDD and its capacitance recharges
through the input diode. No row of the specification judges that peak.

.. image:: datasheet_startup.png

Range change
------------

The function sequence changes RANGE through the register at 1 uA and code 8,
from low to high at 450 us and back at 1050 us. The table gives the current
into the next stage over its settled value after each change, and its error
20 us later. The specification asks for at least 0.5 and at most 2%.

.. include:: datasheet_transients.rst
   :end-before: .. start-up

.. image:: datasheet_range_change.png

Going from the low to the high range, the range switches close at once, and
the gate of the high segments' cascodes joins D1 0.3 to 0.5 us later, when the
followers have moved G1 and G2 most of the way. The high segments then take
their share in a spike that lasts less than half a microsecond and reaches
the peak in the table, so a consumer that must not see it should change the
range while it is idle. Going from the high to the low range, the range
switches open within about 0.3 us, the high segments fade out over about
5 us, and the DAC and VAR drive currents fade to their low-range value over
3 to 8 ms, so that the potentiometer keeps its tap. During that fade the low
range draws the high range's control current.

Real-number model
-----------------

``model/churm_model.sv`` (module ``churm_model``: IIN and IOUT as reals in
amperes, CODE[3:0], RANGE) gives IOUT from the circuit's equations: the
duplicator's copy ratio, each diode's gate voltage from an EKV channel in each
segment, the DAC's split and each VAR's conductance law, which set the tap a,
VG3 = (1 - a) VG1 + a VG2, and M3's current with its off-current floor. You
must compile it with ``churm_model_params.svh`` on the include path. That file
is written by ``benches/model_fit.py`` from block simulations at the corner
that you need, and it is never committed. The model is static and has no
dynamics, so it gives no bandwidth, start-up or range-change behaviour.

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

Every row of the specification is met in the CI run. ``signoff/pending``,
which CI prints, keeps three items of the project's own:

- The kit's Magic extraction rules count poly capacitance over transistor
  gates as well (about 180 fF more on G1 and GX), so the extracted core is
  pessimistic for bw_high and loop_stability. Both still hold.
- The kit's KLayout rules for wide-metal spacing check separation with
  shielding on, and missed a gap between two wide TopMetal2 lines in a test
  case of the project's own. ``make rules`` measures them without shielding.
- Slow transistors with fast passives cannot be set from the signed-off
  corners. That start-up case is met in the Crossings table (101.4 us, gain
  2.013) but is not repeated in CI.

The supply current is specified at tt only. At three crossings of the corners
the low-range figure reads above the typical limit, up to 4.87 uA at ff, 2.7 V
and 125 C (Crossings).
