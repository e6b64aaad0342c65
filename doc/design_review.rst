Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who got only the requirements and the plan. They worked concrete cases by
hand (EKV, small-signal loop models, the kit's model parameters) and ran no
simulation. The table keeps each finding, the fix that the design carries, and
the run that now covers it. The first cut was reviewed in the same way, with
its netlists and waveforms and a set of cases run at eight corners, and its
findings are R8 to R14. Results are from ``signoff run signoff/churm.toml``
in the CI run of commit 24cb152 (the whole circuit with churm_core from its
extracted layout, the other cells from their schematic with estimated wire
loads) unless the entry names a
``signoff sim`` run, and give the worst of the three corners.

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
     - ``function_tt``: 2.009 at tt. The span bench prints the code-8 gain at
       1 uA as 2.065 (low range) and 1.993 (high range) at tt.
   * - R2
     - M1 and M3 drain voltages drift apart with current. A fixed-bias output
       cascode lets the gap move 160 mV per decade, 2.3 to 3.4% of gain in the
       high range.
     - serious
     - M1 and M2 are cascoded inside their loops by devices matched to M3's
       output cascodes, on the same biases.
     - ``flat_high``: 1.51% worst (slow_cold). The flat bench prints the
       drain gap at the bottom of each range, -14 mV at worst (see R14).
   * - R3
     - A single long unit for both segments puts 40 pF on G1 (phase margin
       about 8 deg).
     - serious
     - The high segment uses its own 0.7 um unit and each segment is its own
       array. Gate capacitances come from the device areas in the schematic.
     - ``loop_stability``: 55.9 deg worst (slow_cold), over codes 0, 8 and
       15, with gate capacitances from the extracted core.
   * - R4
     - The mismatch budget was closed at 27 C only. At -40 C the weak-inversion
       terms grow by 1.29.
     - serious
     - Budget closed at -40 C with M2L at 280 um^2 and 152 um^2 PMOS copies.
       The VAR halves and their gate drive were enlarged after the first
       run (see the design notes).
     - ``mismatch_sigma``: 2.32% worst (slow_cold, 30 samples), now run at
       every corner. See the design notes on its margin.
   * - R5
     - Follower sinks starve at slow_cold and at the end codes, down to 35 to
       48 deg.
     - moderate
     - Sinks sized from a PTAT bias with margin (1.4 and 0.4 uA at tt in the
       low range, ten times that in the high range). The loop bench runs codes
       0, 8 and 15.
     - ``loop_stability``: 55.9 deg worst over all twelve cases and corners.
   * - R6
     - Output compliance planned for 140 uA at code 15 where 200 uA flows.
     - moderate
     - The high cascode bias sits 0.15 V above the VGS of M3H's cascode at
       200 uA at tt.
     - ``span_high_max``: 3.59 at slow_cold. The function sequence holds code
       15 at 50 uA in its window at every corner. The high cascode bias is now
       D1 (R14).
   * - R7
     - The start-up bench could pass a wrong final state, and VDDD may arrive
       after VDD.
     - moderate
     - ``startup_state`` tightened to 1.9 to 2.1. The level shifters hold code
       8 and the low range while VDDD is absent.
     - ``startup_settle``: 102.6 us worst (fast_hot) over nine cases.
       ``startup_state``: 2.009 to 2.017.
   * - R8
     - A range change drops the output. At 1 uA, RANGE 0 to 1, IOUT falls to
       zero for 8 to 26 us, because the 16 pF plates float near VSS. RANGE 1
       to 0 leaves it more than 20% off for about 19 us. The floating plates
       also leak from D at power-up on fast_hot.
     - serious
     - Each plate is held at its D node by a buffer through a switch that
       opens before the range switch closes (``churm_sink``). Entering the
       high range, VCASH joins D1 after a delay. Leaving it, the range
       switches open at once, VCASH fades over about 5 us and the DAC and VAR
       drive currents fall over milliseconds (``churm_out``, ``churm_sink``,
       ``churm_bias``).
     - ``function_corners``: 0 at every corner. The sequence changes range
       both ways at 1 uA, with RANGE written through the control register,
       and judges each change. 0 to 1: lowest 0.856 of the settled output
       (slow_cold), 0.02% off after 20 us. 1 to 0: lowest 0.628 (fast_hot),
       0.32% off after 20 us. The high segments now join 0.3 to 0.5 us after
       RANGE rises, and the range switches open within about 0.3 us when it
       falls (design notes, sections High segments joined too early at
       slow_cold and Range switches left closed through the high-to-low
       fade). ``make crossings`` meets the row at all five crossings.
   * - R9
     - Start-up overshoot: at slow_cold IOUT peaks at 3.6 times its settled
       value.
     - moderate
     - The cause was the VAR middle nodes floating to near VDD while the VARs
       are off. Each is now held at its G end until its VAR conducts
       (``churm_varctl``).
     - ``startup``: peak_ratio 1.04 or less in the three ramp cases at every
       corner. The brown-out cases peak at up to 3.9, because the input pin
       follows VDD and its capacitance recharges through the input diode
       (design notes).
   * - R10
     - The idle current was read from a state that nothing checks, after a
       transient operating point.
     - moderate
     - The idd bench takes the 1 TOhm shunt of the DC benches and converges.
       ``benches/measure.py idd`` fails on a fallback.
     - ``idd_low``: 3.58 uA, ``idd_high``: 35.7 uA (tt), with the gain at the
       end of each transient 2.002 and 1.993.
   * - R11
     - The two ranges follow different gain laws: 1.40 and 1.50 at code 4,
       2.88 and 2.66 at code 12 (1 uA, tt).
     - moderate
     - The VAR halves and gate diode are 96/4 at the same area, four times
       deeper in weak inversion. The rest comes from the low segment's
       inversion level at 1 uA, recorded in the design notes for the datasheet.
     - ``span``: range_ratio_max 1.09 (tt) to 1.11 (slow_cold), against the aim
       of 1.03. Not met.
   * - R12
     - Brown-out was never simulated.
     - moderate
     - The start-up bench dips VDD to 0, 1.0 and 1.8 V for 10 us and 1 ms and
       ramps back in 10 us.
     - ``startup_settle``: 60 us worst over the six brown-out cases
       (slow_cold). ``startup_state``: in its window in every case.
   * - R13
     - The duplicator's input cascode is starved at 10 nA on fast_hot, and the
       copy ratio reads 1.016.
     - moderate
     - The mirror devices are 4 squares at 155 um^2, so the input VSG rises
       and the input VSD stays within 0.5 UT of the copies.
     - ``flat``: copy ratio 1.0027, 1.0004 and 1.0001 at 10 nA, 100 nA and
       50 uA (fast_hot, the worst).
   * - R14
     - The loop cascodes leave saturation at fast_hot, and the core ratio at
       code 0 reads 1.043.
     - moderate
     - Every core cascode gate sits at D1, the high ones in the high range
       only, so each loop cascode keeps one cascode VGS of drain voltage.
     - ``flat``: drain gap -14.3 mV at 1 uA (high range) and -9.4 mV at 10 nA
       (low range), worst corners. ``flat_high``: 0.89% at fast_hot.

Review of the specification as built
------------------------------------

With every locked row signed off, the netlists, the datasheet's waveforms and
the layout were read again, the function, mismatch and model benches were run
again, and a set of cases ran at eight corners. Its findings are R15 to R26.
R15, R16, R18, R20, R21 and R24 are repaired below. Results are from
``signoff run signoff/churm.toml`` with the cells and benches of commit
41ed881 (churm_core from its extracted layout, the other cells from their
schematic) unless the entry names another run, and give the worst of the
three corners. R17, R19, R22, R23, R25 and R26 belong to the power-down mode
and to the margins of mismatch and sleep current. Their results are from
``signoff run signoff/churm.toml`` with the cells and benches of commit
9793096, the first with the PD pin, unless the entry names another run.
R27 to R29 were found after that review, and their results are from the CI
run of commit f8eb4f0.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R15
     - The gain is flat only at code 8. In the high range at code 15 the
       gain at 50 uA is 11.4% (ff, 3.6 V, 125 C) and 11.7% (ff, 2.7 V,
       125 C) below its 10 uA value, 4.6 to 4.8% at code 12. M3H carries 3.6
       times M1H's current through a copy of the loop cascode on the same
       gate, so its drain falls to about 86 mV.
     - serious
     - ``churm_out`` adds 18/0.5 of output cascode beside M3H's, on the same
       gate D1, so that together they have 2.5 times the loop cascode's
       squares (design notes, section Gain fell at code 15 in the high
       range). The flat bench sweeps codes 0, 4, 8, 12 and 15 in both
       ranges.
     - ``flat_low_codes``: 5.27% (fast_hot, code 8, the locked flat_low
       case). ``flat_high_codes``: 2.90% (slow_cold). ``m3_drain``: 167 mV
       (fast_hot, limit 4 UT at 125 C, 137 mV). The widest drain gap of M3H
       over M1H is 72 to 101 mV at code 0 and -14 to -22 mV at code 15
       (high range), and of M3L over M1L 5 to 13 mV at code 0 and -29 to
       -38 mV at code 15 (low range), over the three corners.
   * - R16
     - Each change from the low to the high range drives the next stage to
       23 times its settled current at tt (32 at ss, 2.7 V, -40 C, 15 at ff,
       3.6 V, 125 C) for about 0.5 us, because M3H joins while GX sits at
       its low-range level. Leaving the high range at code 15 dips to 0.49
       at ff, 3.6 V, 125 C. At ss, 2.7 V, -40 C and 500 nA the transient
       stopped on a time step at pgate. The low range drew the high range's
       control current for 3 to 8 ms.
     - serious
     - The high segments join and leave by their common source SH (R24).
       The VAR drive leaves on its own faster ramp, the DAC and sink currents
       after it, and SH rises once GO reports the VAR drive gone (design
       notes, section Range changes at every code). The range bench changes
       RANGE at codes 0, 8 and 15 and at 0.5, 1 and 2 uA, with tighter
       current and charge tolerances.
     - ``range_change_peak``: 1.43 (fast_hot; limit 1.5).
       ``range_supply_return``: 85.7 us (slow_cold; limit 100 us).
       ``range_change_errors``: 3 at every corner, all three the exit from
       the high range at code 15, 4.6 to 6.0% off 20 us later (limit 2%);
       listed in the pending list with three recorded attempts. No run
       stopped on a time step. ``function_corners``: 0.
   * - R18
     - ``make sim`` failed on a fresh clone: every row read that there was
       no file build/gds/churm_core.gds.
     - moderate
     - ``make sim``, ``make schematic``, ``make crossings`` and ``make
       model-sweep`` depend on ``make layout``, and those that run the
       function bench on ``make cosim``.
     - ``make sim`` on a fresh clone of commit 41ed881 with an empty HOME
       drew the core, compiled the register, ran the nine benches at tt and
       printed every row. It exits non-zero while range_change_errors is
       missed (pending list).
   * - R20
     - The start-up plot clipped at twice the settled output, and the
       brown-out peak (3.9 times) was stated only in the design notes. The
       pending row on the kit's wide-metal rules said its behaviour was not
       confirmed on the kit's deck.
     - minor
     - The start-up plot shows the whole excursion, with each case's peak
       in its legend. ``make kit-wide-metal`` runs the kit's deck (table
       topmetal2, recommended rules on) on two cases of the project's own in
       tests/cases.
     - ``make kit-wide-metal``: a 10 um TopMetal2 line 4 um from a 3 um line
       is flagged by TM2.bR; two 10 um lines 4 um apart over 100 um are not,
       as recorded in the pending list. The datasheet plot comes from the
       startup bench of the CI run.
   * - R21
     - The model read 3.7% high at code 15 at the top of the high range, and
       its form was chosen against the tt whole-circuit points.
     - minor
     - The fit takes the follower's voltage from a sweep of its own, a
       cascode-gate term for M2 and M3, and the VAR law from three
       potentiometer levels, on scipy.optimize.least_squares (design notes,
       section Model read high at code 15). The model bench compares codes
       0, 4, 8, 12 and 15 at seven currents per range.
     - ``model_codes``: 0.90% (tt, Icarus and Verilator; limit 2%).
       ``model_agreement``: 0.48%.
   * - R24
     - A ramp of the common cascode gate VCASH dips or peaks at the end
       codes, because cascodes that limit pass nearly equal currents
       (quasi-static 0.38 of settled at code 15).
     - serious
     - The high cascodes stay on in both ranges, and the three high segments
       share one source SH, which ``churm_out`` holds near 0.1 V in the low
       range and brings to VSS in the high range. In weak inversion that
       scales M1H, M2H and M3H by one factor.
     - The range bench above, at codes 0, 8 and 15 (codes 4 and 12 are not
       run): peak 1.43 or less, and no dip below 0.5 at any corner.
   * - R17
     - The mismatch row holds by less than CI shows: 200 samples give 2.73%
       at slow_cold, 2.14% at tt and 1.60% at fast_hot, against 2.32%,
       1.81% and 1.34% from CI's 30 samples.
     - moderate
     - In ``churm_varctl`` the gate diode is two VAR halves in series at half
       of ICTRL, the replica pair moved into weak inversion at the same area,
       the ICTRL copies are longer units and the follower-current sink is
       longer (design notes, section VAR gate drive mismatch and current).
       ``make mismatch-long`` runs 200 samples at the three corners outside
       CI.
     - ``make mismatch-long`` (cells of commit 9eaa600): 2.11% at slow_cold
       (aim 2.4%), 1.66% at tt and 1.23% at fast_hot on 200 samples, every
       operating point found.
       ``mismatch_sigma`` (30 samples): 2.22% (slow_cold). ``bw_high``:
       631 kHz (fast_hot).
   * - R19
     - The sleep current has little margin: idd_low 3.58 uA at tt, above
       4 uA at three crossings (up to 4.87 uA).
     - moderate
     - The VAR gate drive's cut (R17) takes 0.21 uA off at tt. A cut of the
       follower sinks to 9 and 3 units met the row (3.89 uA at fast_hot) but
       stopped the powerdown bench at tt on a time step, and was taken back
       (design notes, section Sleep current at fast_hot). Row
       ``idd_low_corners`` holds 4 uA at slow_cold and fast_hot.
     - ``idd_low``: 3.42 uA (tt). ``idd_low_corners``: 2.44 uA (slow_cold),
       4.68 uA at fast_hot, not met after two recorded attempts; in the
       pending list.
   * - R22
     - Power-down that holds only G1, G2 and GX leaves D1 near its running
       voltage, so the followers draw microamps to half a milliamp, and at
       fast_hot a cascode gate at D1 keeps M3H's off current flowing into
       IOUT.
     - serious
     - PD stops the reference and resets its start-up, holds every bias
       output off, and ``churm_sink`` holds D1, D2, G1, G2 and GX at VSS.
       The duplicator's copy cascodes are cut from the input pin while the
       input device stays a diode. The planted fault
       ``pd_d1_hold_missing.patch`` leaves the D1 hold out.
     - ``pd_idd``: 2.26 nA (tt, limit 10 nA); ``pd_idd_corners``: 52.5 nA
       (fast_hot, limit 200 nA). ``pd_iout``: 0.23 nA (tt, limit 1 nA);
       ``pd_iout_corners``: 1.71 nA (fast_hot, limit 5 nA). V(D1) and V(D2)
       read 0.03 mV or less in power-down. ``pd_entry``: 1.86 us (fast_hot).
       The planted fault made pd_idd fail in that run; CI now aims it at
       ``retention_pd_idd``, a shorter bench, where it reads 48.4 uA at tt.
   * - R23
     - Waking at 10 nA is slew bound, 180 to 520 us before the loop settles.
     - serious
     - The wake limit is 200 us at 100 nA and 1 uA and 1 ms at 10 nA. A timed
       pre-charge of D1 and D2 was not tried.
     - ``pd_wake``: 88.9 us (slow_cold). ``pd_wake_10n``: 506.8 us
       (slow_cold), 378.6 us (tt). ``pd_peak``: 1.48 (slow_cold, entry at
       10 nA; limit 1.5).
   * - R25
     - A range plate that lost its charge in power-down repeats R8 when RANGE
       rises soon after wake (slow_cold, 1 uA, 20 us after wake: IOUT
       collapses for about 18 us).
     - serious
     - A lock-out timer in ``churm_sink`` keeps a range switch open until its
       plate has had time to reach D: a capacitor discharged by a 32nd of
       IBS, armed at power-up and by power-down while the switch is open.
     - The powerdown bench raises RANGE 10, 20 and 50 us after a wake at
       1 uA with empty plates: settled within 2% 28 to 75 us after the wake,
       never below 0.98 of the settled value afterwards, peak 1.41 at most,
       at every corner. With plates at 1 V at 10 nA the same cases settle in
       0.58 to 1.85 ms, because the 10 nA copy charges 20 pF; no row judges
       them.
   * - R26
     - Dropping VDDD keeps the last state, not code 8 and the low range.
     - serious
     - The retention is kept and stated in the README and datasheet: the
       chip writes its sleep state before dropping VDDD. The retention bench
       settles at code 15 in the high range at 10 uA with PD at 0 and at 1,
       ramps VDDD to 0 in 10 us and reads gain and supply current 1 ms
       later.
     - ``retention_shift``: 0.0002% or less at every corner (limit 1%).
       ``retention_pd_idd``: 0.21 nA (tt); ``retention_pd_idd_corners``:
       48.7 nA (fast_hot).
   * - R27
     - The bandwidth at 10 nA is 4.83 kHz at code 0 (fast_hot); the bench ran
       code 8 alone.
     - moderate
     - D1 plate cut to 43 x 43 um; the bw bench sweeps six codes at exactly
       10 nA (design notes).
     - ``bw_low_codes``: 5.18 kHz (fast_hot).
   * - R28
     - Bandwidth figures named no code, and the summaries left out bandwidth
       misses at the crossings.
     - minor
     - Rows name code 8; the datasheet gives the lowest codes and the misses.
     - ``bw_low_codes``: 5.18 kHz; ``bw_high_codes``: 534 kHz (fast_hot).
   * - R29
     - Wake times named no code; codes 1 and 15 wake at 100 nA, low range,
       in over 200 us.
     - minor
     - Rows name codes 8 and 15; a sentence names the slow codes.
     - ``pd_wake``: 90.2 us (slow_cold).

Changes from the plan
---------------------

Two changes were made while the first cut was built, three more with the
repairs of R1 to R14, and one with R24. None has been through an independent
review.

- ``churm_dup`` has one segment. Its cascodes take their gate from the input
  pin (a self-biased cascode, 16 times the squares of the mirror device), so
  the copies stay saturated over the whole 10 nA to 50 uA span without a bias,
  and a single device meets both the leakage rule and the mismatch budget
  (now 4 squares at 155 um^2, R13). A switched high segment would add its switch leakage at
  10 nA and gain nothing at 50 uA.
- The common cascode bias is split into VCASL for the low segments and VCASH
  for the high ones. With one bias, the low-segment cascodes in the high range
  carry 2% of the current and their sources would sit above D1.
- Every cascode of the core takes its gate from D1 (R14), so the bias
  diodes of VCASL and VCASH and the IBC output of ``churm_bias`` are gone.
- The range change is sequenced: the plates are held, the high segments join
  and leave by their common source SH, and the VAR drive, DAC and sink
  currents leave the high range on ramps of their own (R8, R16, R24). VCASH
  is gone: the high cascodes sit at D1 in both ranges.
- Each VAR middle node has a hold switch to its G end while the VAR is off
  (R9).
