=============================
belay-rail design review
=============================

1. Scope
========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete
failing case at its worst corner, and the plan was fixed before the first
circuit. The last column names the bench, row or test that covers it in this
repository, or states plainly that it is not built yet.

2. Findings
===========

The findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - typ, 3.3 V, 20 mA: the first-stage outputs of a PMOS pair sit near
       ground and cannot drive the load sensor, so the replica loop ran
       backwards and the output collapsed above a few mA.
     - high
     - Replica node VR with its own diode M50r beside M50, driven by the same
       pull-down and pull-up as VG.
     - ``sense`` bench (I55 x M / Io from 10 uA to 20 mA, recorded in the
       README), ``loadstep`` and ``stab`` rows at 20 mA.
   * - DR-02
     - Any corner above 0.8 mA: an NMOS 2.5:1 mirror can only sink, so the
       tail of the PMOS pair reached zero.
     - high
     - NMOS 1:1 into a PMOS diode, then the fingered PMOS 2.5:1 mirror
       sourcing Iv into TAIL.
     - ``sense`` bench (Iv / I55 printed), ``loadstep`` at 20 mA.
   * - DR-03
     - typ, 10 uA: a bias-loop gain of 0.8 made the tail Ib / (1 - G), near
       13 uA in all.
     - high
     - Every branch budgeted at its closed-loop value.
     - ``quiescent`` row on both ranges.
   * - DR-04
     - 27 C, 1 mA, a sample needing code +5: a two's complement code searched
       as offset binary never reaches half the range.
     - high
     - Offset-binary search from 10000 with code[4] inverted at the pins.
     - ``trimmed_error`` row. The logic bench with the listed comparator
       cases is not built yet.
   * - DR-05
     - 4 sigma sample, 1.2 V range, 1 mA: the error budget reached 18 mV
       with a 1 um string and 40 um2 comparator inputs.
     - medium
     - String 2 um wide from one unit resistor, comparator inputs of
       120 um2 or more, budget 13.2 mV.
     - ``trimmed_error`` row, 3 corners x 8 samples, and ``make trim32``
       (32 samples at typ, doc/verification.rst).
   * - DR-06
     - VIN ramped with VDDL at 0 V: undefined level shifters can select
       1.8 V on a 1.2 V rail.
     - high
     - VDDL-good detector forces SEL18 = 0 and TRIM = 00000.
     - ``startup`` row with ``vddl_late = 1``, ``blk_fb_ladder`` bench.
   * - DR-07
     - 27 C, 1 mA, every CMP_CLK edge: comparator kickback into the FBN tap
       moved VOUT by several steps.
     - high
     - Matched sampling switches and hold capacitors, non-overlapping
       SAMPLE and CMP_CLK.
     - ``trim`` bench prints the FB disturbance at each strobe;
       ``blk_trim_comparator`` prints the kickback at the tap.
   * - DR-08
     - 27 C, 1 mA, a downward trial: the output falls at 2.1 mV/us and was
       not settled at the decision.
     - medium
     - Three clock periods per trial (75 us), 50 us from the code update to
       the hold instant, largest move 8 steps.
     - ``trim`` bench prints the output motion in the last 5 us before each
       decision.
   * - DR-09
     - fast corner, 3.6 V: rail-to-rail VIN-side logic overstresses 3.3 V
       gates.
     - medium
     - Clamped local rail for the VIN-side logic; the pass gate bounded by
       M50.
     - ``make stress`` over every thick-oxide device at the fast corner and
       at ss_cold (doc/verification.rst). No device exceeds 3.3 V since the
       fixes of design failure notes 2.1 and 2.9; 12 shifter inputs stay at
       0.45 um at 1.33 V at most and are listed in the pending list.
   * - DR-10
     - typ, 10 uA: M50 at 5 nA leaves VG at several MOhm, so the gate pole
       sits on the crossover.
     - high
     - Shunts hold VG and VR below 1.5 MOhm at 10 uA.
     - ``phase_margin_main`` at 10 uA, both ranges, every corner.
   * - DR-11
     - stab bench, bias loop: its gain never reaches 0 dB, so a margin
       measurement that needs a crossing has no value.
     - high
     - 180 degrees where no crossing exists, phase referred to the critical
       point, peak gain printed and held below 0.9.
     - ``tests/test_margin.py``, ``phase_margin_bias`` row, the project's
       ``peak_bias_gain`` row.
   * - DR-12
     - slow, 20 mA, 20 mOhm: FB capacitance and the gate pole took the
       margin to 42 degrees with VDDL absent.
     - medium
     - M = 2000, feed-forward capacitor on the ladder, comparator isolated
       outside the trim.
     - ``phase_margin_main`` at 20 mA, every corner, both ranges and ESR
       values, ``startup`` with VDDL late.
   * - DR-13
     - 3 to 4 sigma sample: the beta-ratio load latches at beta 0.9 with
       20 um2 devices.
     - high
     - beta 0.75 with 40 um2 load devices.
     - ``trimmed_error`` row (24 mismatch runs of the whole regulator), and
       the ``stage1_gain`` row: the stab bench's gain from FB to VG in 8
       mismatch samples at each corner at 10 uA, where the load devices are
       in weak inversion, which must stay positive.

3. Second review
================

A second reading of the plan brought the case below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - typ, 1 mA: the bias-loop gain near 0.93 multiplies the main loop's
       gain and pushes its crossover towards the gate pole, while the
       stability rows run only at 10 uA and 20 mA. Confirmed on the first
       circuit: 5 degrees of main-loop margin at 1 mA.
     - high
     - Current-limited shunts at VG and VR, 0.3 pF on VR, 3 pF feed-forward
       on the ladder, input pair in moderate inversion at 20 mA.
     - The project's rows ``phase_margin_main_mid``,
       ``phase_margin_bias_mid`` (0.1, 1 and 5 mA) and ``peak_bias_gain``
       (all five loads).

4. Review of the first circuit
==============================

The first circuit was run whole on a clean clone and its failing decks were
read. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-01
     - Sign-off run, typ 1.8 V range and scattered other points: every node
       NaN after gmin and source stepping, 28 of 108 runs without a value.
     - high
     - Operating points start from nodesets on every node that is not a
       device's own (the string at its ideal ratios, the selector, shifters,
       rail and detector, the comparator and the buffer), 1 pS on every node
       (``rshunt``) for the hold and selector nodes, and an electronic load
       with compliance. No device was changed. Every run of the plain
       benches now has an operating point at the three corners.
     - Every bench of the configuration at every corner and sample, which
       fails a run without a value.
   * - RV-02
     - trim bench, typ samples 3 and 4: the search stopped with a time step
       too small. Sample 1 moved 15.4 mV in the 5 us before its first
       decision.
     - high
     - The comparator's clock driver was made weak so that the StrongARM
       input pair no longer lifts its side nodes above VDDL, SAMPLE is held
       high through each operating point, and a trial lasts three clock
       periods, which gives the output 50 us from each code update to the
       hold instant.
     - ``trimmed_error`` row and the motion printed before every decision.
       With the fixes of design failure notes 2.6, 2.8 and 2.13 all 24
       samples give a value, 5.52 mV at worst (full sign-off run of
       2026-12-25 and its fast samples rerun, drawn core extracted).
   * - RV-03
     - fast, 1 mA, 1.2 V range, 20 mOhm: 45.9 degrees of main-loop margin on
       the schematic, too little to survive extraction.
     - medium
     - A 4.5 pF feed-forward capacitor and 100 nA gate shunts raise the
       worst schematic point to 49.4 degrees and typ, 10 uA to 61.6 degrees
       (hand reruns of the stab decks, 2026-12-25). With the drawn core
       extracted the worst mid-load point is 51.0 degrees (full sign-off
       run of 2026-12-25, with the cascodes of design failure note 2.1).
       The 55-degree budget is not reached after the attempts of design
       failure note 1.23. The gain margin of both loops is printed beside
       the phase margin.
     - ``stab`` rows and the project's mid-load rows, judged with the drawn
       core extracted.
   * - RV-04
     - typ, 10 uA to 20 mA: the output falls 19 mV on the 1.2 V range
       (0.97 mV/mA) and 29 mV on the 1.8 V range.
     - medium
     - Not reached. More first-stage gain costs the mid-load margin (design
       failure note 1.24), so 0.97 mV/mA (schematic, ``sense`` bench of
       2026-12-25) stands. With the cascodes of note 2.1 and the drawn core
       extracted it is 1.03 mV/mA (``make sense``, 2026-12-25).
     - ``loadstep`` rows and the ``sense`` bench.
   * - RV-05
     - typ, 1 mA, SEL18 from 1 to 0: the output takes 277 us to fall to the
       1.2 V range, since the pass device cannot sink.
     - low
     - None needed. The datasheet states the range-change time.
     - The ``range`` bench (``make range``), whose times at 10 uA, 1 mA and
       20 mA in both directions are given in the datasheet's section on the
       range change.

5. Review of the plan for the drawn core
========================================

The plan for the drawn core and its analog configuration was reviewed
before the core was drawn. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-06
     - ``signoff run signoff/belay_core.toml``: a listed cell with no layout
       fails the core row for good.
     - high
     - The analog configuration lists only ecm_buffer and abl_mirror, and
       the ``core`` deck carries the pass devices as a load subcircuit of
       its own.
     - ``core_offset`` judged on the extracted core in CI.
   * - RV-07
     - ``core_offset`` with samples and no corners runs at typ alone.
     - high
     - The locked row names the three corners.
     - The row's 24 runs in CI.
   * - RV-08
     - An operating point can sit on the symmetric metastable point of the
       latched beta pair, and a broken centroid cannot be seen in
       simulation.
     - medium
     - The ``core`` deck starts with the output 100 mV low and reads the
       offset at the end of a 300 us transient. The planted layout fault
       (a finger too few in the 2.5:1 mirror) aims at LVS.
     - ``core_offset``, LVS, and the fault ``mirror_finger``.
   * - RV-09
     - Drawing a leaf removed the wire loads that stood for routes between
       blocks.
     - medium
     - The estimates on VG, VR, TAIL, FB and ISENSE are the subcircuit
       ``belay_routes`` of the hand-written top level, which the
       hand-wired benches and the ``core`` deck instantiate too.
     - The undershoot and phase-margin rows on the extracted core.
   * - RV-10
     - Device probes in the ``sense`` bench break once a cell is extracted.
     - low
     - The replica and tail currents are read through 0 V sources on the
       ISENSE and TAIL nets.
     - The ``sense`` bench on the extracted core.

6. Review of the drawn core
===========================

The third delivery (drawn core, corners and mismatch) was reviewed from its
CI run on a clean clone, with the stab, loadstep and trim run folders read
point by point and the worst cases rerun by hand. The findings are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-11
     - Slow corner, 20 mA, both ranges and ESR extremes: the bias loop never
       reaches 0 dB, so its phase margin read 180 degrees, but its gain
       margin was 1.9 to 2.4 dB at 4.2 to 4.7 MHz (1.77 to 2.04 dB in four
       mismatch samples).
     - high
     - Two of the five output fingers of the 2.5:1 mirror take their gate
       through 200 kOhm of rhigh and 1.7 pF of MIM capacitor, a pole near
       0.46 MHz, and the other three stay direct. The DC ratio is kept, so
       the tail boost and the load regulation are unchanged. The filter is
       drawn in ``layout/abl_mirror.tcl``.
     - The rows ``gain_margin_bias`` (both loads, ranges and ESR extremes at
       the three corners), ``gain_margin_bias_samples`` (8 mismatch
       samples at 20 mA, 200 mOhm, 1.2 V range, three corners), and
       ``gain_margin_bias_samples_fast`` with ``distance_bias_samples_fast``
       (8 samples at the fast corner, 1 mA, 20 mOhm, 1.2 V range). The stab
       bench prints the gain margin and the least distance from -1 of both
       loops, with known-answer tests in ``tests/test_margin.py``.
   * - RV-12
     - ``peak_bias_gain`` ran at 20 mOhm only, where the peak is lower than
       at 200 mOhm at every corner, and in no mismatch sample.
     - medium
     - The row runs at both ESR extremes, and its sample row reads the same
       runs as ``gain_margin_bias_samples``. The configuration's comment was
       corrected.
     - ``peak_bias_gain`` and ``peak_bias_gain_samples``.
   * - RV-13
     - The load step fixed the ESR at 200 mOhm. At 20 mOhm the fast 1.8 V
       point read 42.1 mV against 40.0 mV.
     - medium
     - The locked undershoot row runs at 20 and 200 mOhm, and the load-step
       deck takes the ESR from signoff.
     - ``undershoot`` at both ESR extremes, three corners.
   * - RV-14
     - Most trim samples stalled at least once in the Icarus hand-over of
       d_cosim, each costing a minute and a rerun, and CI ran past its time.
     - high
     - trim_sar runs as a Verilator library through ngspice's d_cosim shim
       (``vlnggen``), with one input and one output vector, in the
       simulator's own thread. A stalled sample fails without a rerun. The
       search's longest step is 500 ns, and the two hold runs are one
       transient of 200 us, at the nominal code and then the found code.
     - ``trimmed_error`` in CI with no rerun in the bench, the cosim test
       ``tests/sar_cosim.sp`` and the bit-order test in
       ``tests/test_sar.py``.
   * - RV-15
     - ff_hot, 1.8 V range: the quiescent and loadstep decks found no
       operating point, and the start includes held 849 nodesets for a
       string of 666 units of which 63 nodes are used.
     - medium
     - The string is drawn as 2.4 kOhm units only where a selector picks a
       tap (both trim windows, the nominal taps and FBN, with 31 more units
       above the 1.2 V window so that FBN sees equal unit and merged lengths
       on both sides), and three merged rhigh runs between them, each
       lengthened by the heads of the units it replaces. The start includes
       fell from 849 to 264 nodesets.
     - Every CI run and every run of ``make crossings`` with a value. The
       ladder's block bench records the ratio error before and after.
   * - RV-16
     - The search truncated. Every sample ended 0 to 1 step below its kept
       trial.
     - low
     - FBN is placed half a unit below its tap (two half units), so the
       threshold sits half a step above the target and the search keeps
       the nearest code.
     - ``trimmed_error`` with the signed error of each sample printed.
   * - RV-17
     - ss, 2.0 V, 105 C, 1.8 V range, 20 mOhm: 62.4 mV of undershoot,
       a crossing no sign-off corner holds.
     - medium
     - Fixed tail 1 uA (was 0.8), VR capacitor 0.22 pF (was 0.3).
     - ``undershoot_hot_low_input`` at three corners.
