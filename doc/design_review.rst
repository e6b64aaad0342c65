Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who got only the requirements and the plan. They worked concrete cases by
hand (EKV, small-signal loop models, the kit's model parameters) and ran no
simulation. The table keeps each finding, the fix that the design carries, and
the run that now covers it. Results are from the schematic with estimated wire
loads, by ``signoff run signoff/churm.toml`` unless the entry names a
``signoff sim`` run, and give the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - VAR gates referenced to one end of each VAR skew the tap. At tt, low
       range, 100 nA, code 8 the gain lands at 2.15 to 2.5, and the two ranges
       differ by about 3%.
     - serious
     - Each VAR is two series halves whose gate is driven from its own middle
       node through a PMOS follower and matched PMOS diode replica
       (``churm_varctl``). The DAC splits 16 units, so code 8 gives a = 0.5 in
       both ranges.
     - ``function_tt``: 2.012 at tt. The span bench prints the code-8 gain at
       1 uA as 2.068 (low range) and 1.995 (high range) at tt.
   * - R2
     - M1 and M3 drain voltages drift apart with current. A fixed-bias output
       cascode lets the gap move 160 mV per decade, 2.3 to 3.4% of gain in the
       high range.
     - serious
     - M1 and M2 are cascoded inside their loops by devices matched to M3's
       output cascodes, on the same biases.
     - ``flat_high``: 2.69% worst (fast_hot). The flat bench prints the drain
       gap at 1, 10 and 50 uA as -12, -29 and -65 mV at tt. At fast_hot and
       1 uA the gap is +205 mV, because the follower leaves the M1H cascode
       near triode there.
   * - R3
     - A single long unit for both segments puts 40 pF on G1 (phase margin
       about 8 deg).
     - serious
     - The high segment uses its own 0.7 um unit and each segment is its own
       array. Gate capacitances come from the device areas in the schematic.
     - ``loop_stability``: 51.9 deg worst (slow_cold, high range), over codes
       0, 8 and 15.
   * - R4
     - The mismatch budget was closed at 27 C only. At -40 C the weak-inversion
       terms grow by 1.29.
     - serious
     - Budget closed at -40 C with M2L at 280 um^2 and 152 um^2 PMOS copies.
       The VAR halves and their gate drive were enlarged after the first
       run (see the design notes).
     - ``mismatch_sigma``: 1.92% at tt (30 samples). At slow_cold 2.44% in
       ``make mismatch-cold`` (30 samples), outside CI.
   * - R5
     - Follower sinks starve at slow_cold and at the end codes, down to 35 to
       48 deg.
     - moderate
     - Sinks sized from a PTAT bias with margin (1.4 and 0.4 uA at tt in the
       low range, ten times that in the high range). The loop bench runs codes
       0, 8 and 15.
     - ``loop_stability``: 51.9 deg worst over all twelve cases and corners.
   * - R6
     - Output compliance planned for 140 uA at code 15 where 200 uA flows.
     - moderate
     - The high cascode bias sits 0.15 V above the VGS of M3H's cascode at
       200 uA at tt.
     - ``span_high_max``: 3.49 at slow_cold. ``function_corners``: code 15 at
       50 uA in the window at every corner.
   * - R7
     - The start-up bench could pass a wrong final state, and VDDD may arrive
       after VDD.
     - moderate
     - ``startup_state`` tightened to 1.9 to 2.1. The level shifters hold code
       8 and the low range while VDDD is absent.
     - ``startup_settle``: 109 us worst (slow_cold). ``startup_state``: 1.99 to
       2.01 over the three cases.

Changes from the plan
---------------------

Two changes were made while the first cut was built. They have not been
through an independent review.

- ``churm_dup`` has one segment. Its cascodes take their gate from the input
  pin (a self-biased cascode, 16 times the squares of the mirror device), so
  the copies stay saturated over the whole 10 nA to 50 uA span without a bias,
  and a single 42-square, 152 um^2 device meets both the leakage rule and the
  mismatch budget. A switched high segment would add its switch leakage at
  10 nA and gain nothing at 50 uA.
- The common cascode bias is split into VCASL for the low segments and VCASH
  for the high ones. With one bias, the low-segment cascodes in the high range
  carry 2% of the current and their sources would sit above D1.
