=====================================
belay-rail verification outside CI
=====================================

1. Runs
=======

The regulator was run outside CI at the crossings of the specification's
ranges, through a stress run of its thick-oxide devices, and through 32
mismatch samples of the trim search. The ECM buffer and the adaptive-bias
mirror are simulated from their Magic extraction. The pass array, the
feedback ladder and the trim comparator are schematics with estimated wire
loads, and signoff labels every figure of a bench that holds a schematic cell
as a schematic figure.

The first runs, made on 2026-12-25 on the circuit of commit e121912, found
the overstress, the low VDDL-good threshold, the metastable comparator latch
and the trim errors that doc/failures.rst describes in its section 2. The
circuit was mended, and the crossings and the stress run were made again on
commit 6d02c71. The trim run was made again on the mended comparator of
commit 9fd3796, which does not yet hold the cascodes of the core or the new
ladder. The trim of the final circuit is judged by the 24 samples of the
sign-off row.

After the bias loop was damped, the string redrawn and the search logic
moved to Verilator, the crossings and the stress run were made again on
commit 1ba78a1 with ``make crossings JOBS=6`` and ``make stress``. Section 2
gives the crossings of that run. The stress run gave no device over the
documented rating at either corner, the worst being 3.191 V across gate and
drain of fb_ladder MP_DRVB[5] at ss_cold, with 57 devices over the model
cards' 3.0 V SOA thresholds at ss_cold and 1 at the fast corner, and the 12
shifter inputs of 0.45 um at 1.325 V at most. The tables of section 3 are
those of the earlier run on commit 6d02c71. The 32-sample trim run of
section 4 was made again on commit 51a6594, which holds the circuit of
commit 1ba78a1, with the string of 97 devices and the rounding search in
Verilator. The targets, their commands
and their netlists are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Target
     - Command as run
     - Netlist
   * - crossings
     - ``make crossings JOBS=6``, which runs ``signoff sim
       benches/crossings/crossings.toml core blk_fb_ladder
       blk_trim_comparator quiescent loadstep --corner C -j 6`` for each
       crossing C
     - ``quiescent`` and ``loadstep``: extracted core, the rest as
       schematics. ``core``: extracted core with the deck's own pass
       devices. ``blk_fb_ladder`` and ``blk_trim_comparator``: schematic.
   * - stress
     - ``make stress``, which runs ``signoff sim benches/stress/stress.toml
       stress --corner fast,ss_cold -j 2``
     - extracted core, the rest as schematics
   * - trim32
     - ``make trim32 JOBS=2``, which runs ``signoff sim
       signoff/belay_rail.toml trim --corner typ --samples 32 --seed 1 -j
       2``
     - extracted core, the rest as schematics, trim_sar in Verilator

Each target prints its table into ``build/`` and exits non-zero when it
finds a miss or a run without a value. The crossings still do, for the
reasons given in section 2.3.

2. Range crossings
==================

2.1 Corners
-----------

The crossings put the transistors at one extreme of process and temperature,
the input at the other end of its range, and the resistors and capacitors at
the extreme opposite to the transistors. The mixed process corners keep
typical passives, because neither transistor type sets which extreme opposes
them. The corners are defined in ``benches/crossings/crossings.toml``, which
includes the project's configuration unchanged, so the specification's rows
judge the regulator benches with their own limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - VDDL (V)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 3.6
     - -40
     - 1.32
     - bcs
   * - ff_hot
     - ff
     - 2.0
     - 105
     - 1.08
     - wcs
   * - sf_typ
     - sf
     - 3.3
     - 27
     - 1.2
     - typical
   * - fs_typ
     - fs
     - 3.3
     - 27
     - 1.2
     - typical

Each block is run once per crossing on its shortest bench: the drawn core on
``core`` (offset as a follower at 1 mA), ``fb_ladder`` and
``trim_comparator`` on their block benches, and the whole regulator on
``quiescent`` and ``loadstep`` on both ranges. The pass array has no bench of
its own and is covered by the regulator benches.

2.2 Results
-----------

All 44 runs of commit 1ba78a1 gave their figures, the 1.8 V range at ff_hot
(2.0 V input, 105 C) included. The regulator and core figures are listed in
the following table with the specification's limits, from the load steps at
the default 100 mOhm. The output error has two rows, 1.5 % at the typical
corner alone and 3 % at every corner. The quiescent row is set at the
typical corner only and the efficiency row is a stretch row, so neither
gates a crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range
     - ss_cold
     - ff_hot
     - sf_typ
     - fs_typ
     - Limit
   * - Core offset (mV)
     - none
     - 2.49
     - 4.18
     - 3.11
     - 3.18
     - 12
   * - Output error (%)
     - 1.2 V
     - 1.18
     - **1.81**
     - 1.41
     - 1.44
     - 3 (1.5 at typ)
   * - Output error (%)
     - 1.8 V
     - 0.96
     - **1.95**
     - 1.27
     - 1.30
     - 3 (1.5 at typ)
   * - Undershoot (mV)
     - 1.2 V
     - 33.3
     - 54.7
     - 41.4
     - 41.7
     - 60
   * - Undershoot (mV)
     - 1.8 V
     - 33.8
     - 55.5
     - 41.8
     - 42.2
     - 60
   * - Efficiency (%)
     - 1.2 V
     - 99.53
     - 99.54
     - 99.53
     - 99.53
     - 99.7 (stretch)
   * - Efficiency (%)
     - 1.8 V
     - 99.52
     - 99.44
     - 99.52
     - 99.52
     - 99.7 (stretch)
   * - Quiescent current (uA)
     - 1.2 V
     - 3.73
     - 3.34
     - 3.58
     - 3.54
     - 5 (typ row)
   * - Quiescent current (uA)
     - 1.8 V
     - 4.17
     - 3.71
     - 3.97
     - 3.93
     - 5 (typ row)
   * - VDDL current at 10 uA load (nA)
     - 1.2 V
     - 1.23
     - 107
     - 5.3
     - 5.4
     - none
   * - VDDL current at 10 uA load (nA)
     - 1.8 V
     - 1.22
     - 107
     - 5.3
     - 5.4
     - none

The undershoot row also runs at 20 and 200 mOhm. Its worst case at each
crossing is on the 1.8 V range at 20 mOhm: 34.8 mV (ss_cold), 56.7 mV
(ff_hot), 42.8 mV (sf_typ) and 43.2 mV (fs_typ).

The block benches print one pass figure each, ``forced_ok`` for the ladder
(FB held on its nominal tap while VDDL is absent) and ``wrong_decisions`` for
the comparator. Their other figures have no limit and are listed for
reference in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - sf_typ
     - fs_typ
     - Pass print
   * - fb_ladder forced_ok
     - 1
     - 1
     - 1
     - 1
     - 1
   * - fb_ladder VDDL-good threshold (V)
     - 0.965
     - 0.763
     - 0.869
     - 0.833
     - none
   * - fb_ladder VIN current, quiet (uA)
     - 0.199
     - 0.033
     - 0.180
     - 0.149
     - none
   * - fb_ladder full-scale settling (us)
     - 12.6
     - 13.7
     - 15.0
     - 15.6
     - none
   * - fb_ladder worst ratio error, 1.2 V range (%)
     - 0.061
     - 0.041
     - 0.030
     - 0.037
     - none
   * - fb_ladder worst ratio error, 1.8 V range (%)
     - 0.167
     - 0.096
     - 0.024
     - 0.033
     - none
   * - trim_comparator wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_comparator kickback at the tap (uV)
     - 112
     - 370
     - 123
     - 154
     - none
   * - trim_comparator idle current (nA)
     - 1.16
     - 84
     - 4.8
     - 5.2
     - none
   * - trim_comparator active current (uA)
     - 0.053
     - 0.208
     - 0.075
     - 0.072
     - none

2.3 Misses and observations
---------------------------

No block stops working at a crossing where it has an operating point. The
following cases are written down.

- ff_hot, 1.8 V range: the quiescent and loadstep decks, which found no
  operating point with the string of 666 units, converge with the redrawn
  string of 97 devices and its start include of 265 values
  (doc/failures.rst, 3.5).
- ff_hot: the output error is 1.81 % on the 1.2 V range and 1.95 % on the
  1.8 V range. This meets the 3 % row of every corner. The table of
  ``make crossings`` also holds every crossing to the 1.5 % that the
  specification sets at the typical corner alone, marks the figure
  "MISSED (typ row)" and exits 1. No row of the specification is missed.
  The error comes from the load regulation, made worse at the hot fast
  corner with 2.0 V input.
- ff_hot: the undershoot at 20 mOhm on the 1.8 V range is 56.7 mV against
  60 mV on the circuit of this run. On the present circuit (commit
  7636864, fixed tail 1 uA, 0.22 pF on VR, doc/failures.rst, 4.9) the
  loadstep bench at ff_hot, rerun alone with ``signoff sim
  benches/crossings/crossings.toml loadstep --corner ff_hot``, extracted
  core with the other blocks as schematics, gives 52.15 mV at 20 mOhm and
  49.97 mV at 200 mOhm on the 1.8 V range, and 51.01 mV and 49.18 mV on the
  1.2 V range. The output error is 1.80 % on the 1.2 V range and 1.94 % on
  the 1.8 V range. The row ``undershoot_hot_low_input`` holds the same crossing
  with each corner's own passives and logic supply in CI. The other
  crossings were not rerun on the present circuit.
- Every crossing: the current efficiency is 99.44 to 99.54 % against the
  99.7 % stretch target, as at the CI corners.
- ff_hot: the comparator's kickback figure is 370 uV. It comes at the SAMPLE
  edge from the gate leakage of the wide input pair (doc/failures.rst, 2.5),
  37.5 us before a decision.
- The comparator latch now starts in its reset state at every crossing. The
  ss_cold quiescent run draws 1.2 nA from VDDL, against 17.1 uA in the first
  run.

3. Thick-oxide stress
=====================

3.1 Stimulus
------------

The stress run places the whole regulator on its bench sources and follows
every sg13_hv_nmos and sg13_hv_pmos device (307 devices) through start-up, the
load step and two range changes. The run starts from all nodes at 0 V
(``uic``), with the solver tolerances of the start-up bench, and saves only
the device terminals. The events are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0 to 20
     - VIN ramps from 0 V to 3.6 V (50 mOhm, 1 uF at the pin)
   * - 20 to 30
     - VDDL ramps from 0 V to its corner value (on time)
   * - 0 to 300
     - 10 uA load, 1.2 V range
   * - 300
     - load steps to 20 mA with a 100 ns edge
   * - 500
     - load returns to 10 uA with a 100 ns edge
   * - 700
     - load steps to 1 mA with a 100 ns edge
   * - 750
     - SEL18 rises (10 ns edge through 1 kOhm), 1.2 V to 1.8 V
   * - 1050
     - SEL18 falls, 1.8 V to 1.2 V
   * - 1450
     - end

The range change is run at 1 mA so that the output returns to 1.2 V within
the run, because the pass device cannot sink current. The output capacitor
is 470 nF with 200 mOhm ESR. The phase given with each figure below is where
the extreme is first reached within 1 mV, so a level that is held from
start-up on is shown under start-up.

3.2 Ratings
-----------

The kit documents the ratings below in the SG13G2 Process Specification,
Rev. 1.2, section 2.4 (HV-NMOS) and section 2.5 (HV-PMOS). It gives
VGS at most 3.3 V at 27 C, for a gate length of at least 0.6 um (NMOS) or
0.5 um (PMOS), and a drain-source breakdown voltage of at least 5.3 V. It
states no gate-drain rating, so the gate-source rating is applied to the
gate-drain voltage across the same oxide. No rating is given at 105 C. The
kit's thick-oxide model cards carry SOA thresholds of 3.0 V for VGS, VGD and
VDS, with the check off by default, and these are counted separately.

.. list-table::
   :header-rows: 1

   * - Voltage
     - Rating (V)
     - Source
   * - abs(VGS)
     - 3.3
     - Process Specification, sections 2.4 and 2.5
   * - abs(VGD)
     - 3.3
     - same oxide as VGS
   * - abs(VDS)
     - 5.3
     - BVDSS minimum, sections 2.4 and 2.5

3.3 Worst device per block
--------------------------

The run is made at the fast corner of the design review (ff, 105 C, 3.6 V
input, 1.32 V VDDL, bcs passives) and again at the ss_cold crossing (ss,
-40 C, 3.6 V input, 1.32 V VDDL, bcs passives), where the clamped local rail
of the ladder's logic is highest. The regulator holds its output in both
runs: 1.203 V and 1.204 V before the step, 1.180 V (fast) and 1.186 V
(ss_cold) at 20 mA, 1.797 V and 1.801 V on the 1.8 V range, and 1.196 V and
1.199 V at the end. The worst device of each block is listed in the following
table as the signed voltage of largest magnitude, in the terminal order of
the netlist. The extracted netlist may name either end of a channel as its
drain, so VGS and VGD of one device can trade places.

.. list-table::
   :header-rows: 1

   * - Block
     - Voltage
     - Fast device
     - Fast (V)
     - ss_cold device
     - ss_cold (V)
   * - ecm_buffer
     - VGS
     - x7 (PMOS 4/2)
     - -1.675
     - x7
     - -2.202
   * - ecm_buffer
     - VGD
     - x11 (PMOS 8/8)
     - 1.824
     - x15 (NMOS 10/2)
     - -2.024
   * - ecm_buffer
     - VDS
     - x11
     - -2.594
     - x11
     - -2.281
   * - abl_mirror
     - VGS
     - x0 (PMOS 1.8/0.5)
     - -2.509
     - x0
     - -2.701
   * - abl_mirror
     - VGD
     - x3 (NMOS 2/1)
     - -2.469
     - x0
     - -1.976
   * - abl_mirror
     - VDS
     - x3
     - 2.939
     - x3
     - 2.527
   * - pass_array
     - VGS
     - M50r (PMOS 1.8/0.5)
     - -1.801
     - M50r
     - -2.156
   * - pass_array
     - VGD
     - Mp (PMOS 3600/0.5)
     - 2.840
     - Mp
     - 2.729
   * - pass_array
     - VDS
     - Mp
     - -2.972
     - Mp
     - -2.986
   * - fb_ladder
     - VGS
     - MP_FEED (PMOS 0.6/100)
     - -3.124
     - MP_SHB[5] (PMOS 0.3/2.4)
     - -3.188
   * - fb_ladder
     - VGD
     - MP_DRVB[5] (PMOS 1/0.5)
     - -2.808
     - MP_DRVB[5]
     - -3.191
   * - fb_ladder
     - VDS
     - MP_FEED
     - -3.177
     - MP_FEED
     - -3.228

No device comes near the 5.3 V drain-source breakdown, and none exceeds the
3.3 V gate rating at either corner. The run follows 307 devices, 46 more
than the first run, because the cascodes of the core and the keepers and
cascodes of the ladder's shifters were added.

3.4 Devices against their rating
--------------------------------

The first run found 17 devices over the rating at the fast corner and 57 at
ss_cold. The causes and fixes are given in doc/failures.rst, 2.1 and 2.9. The
groups are compared in the following table, as the largest magnitude of
VGS or VGD in each.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fast, first (V)
     - ss_cold, first (V)
     - Fast, now (V)
     - ss_cold, now (V)
   * - ecm_buffer pull-downs of VG and VR
     - 3.600
     - 3.600
     - 1.580
     - 2.024
   * - abl_mirror NMOS below the PMOS diode
     - 3.358
     - 2.683
     - 1.560
     - 1.496
   * - pass_array M55
     - 3.489
     - 3.201
     - 2.631
     - 2.370
   * - fb_ladder ``MP_FEED``
     - 3.600
     - 3.600
     - 3.124
     - 2.887
   * - fb_ladder shifter and drivers of SEL18
     - 3.67 to 3.73
     - 4.05 to 4.06
     - 2.81
     - 3.19
   * - fb_ladder devices on the local rail
     - under 3.3
     - 3.39 to 3.42
     - under 2.81
     - under 3.19

The local rail is 2.69 V at the fast corner and 3.13 V at ss_cold, against
3.16 V and 3.39 V in the first run. At ss_cold 57 devices exceed the 3.0 V
SOA thresholds of the model cards (1 at the fast corner), most of them on
that rail. These thresholds are off by default and are counted only.

The selector switches, drivers and detector are now drawn at the lengths for
which the rating is stated. The shifter inputs ``MN_SHA`` and ``MN_SHB`` of
the six bits (12 devices) stay at 0.45 um, for which no rating is
documented. Cascodes on VDDL hold them to 1.33 V at most. At 0.6 um the trim
search stops at its first two-bit code step (doc/failures.rst, 2.11), which
was tried again with the cascodes in place, at 2.7 um by 0.6 um, on
2026-12-25 with ``signoff sim signoff/belay_rail.toml trim --corner typ,slow
--samples 2 --seed 1``: 3 of 4 samples stopped at 180.012 us on node
``sb[3]``. They are listed in ``signoff/pending``.

4. Trim distribution
====================

The trim bench searches the 5-bit code with trim_sar, run as a Verilator
library in ngspice, at 27 C, 3.3 V input and 1.2 V VDDL on the 1.2 V range
at 1 mA. It then holds the found code in the same transient and reports the
output error with the code (``error_mv``) and with the nominal code
(``untrimmed_mv``). One code moves the output by about 3.6 mV. FBN is placed
half a unit below its tap, so the search rounds to the nearest code. The
run drew 32 mismatch samples at the typical corner with seed 1
(``make trim32 JOBS=2`` on commit 51a6594, whose circuit is that of commit
1ba78a1), and ``measure/trim_stats.py`` prints their distribution. The
drawn core is extracted, and the ladder and comparator are schematics.

4.1 Statistics
--------------

All 32 samples gave figures, and none exceeds the 18 mV limit. The trim
moved the output away from 1.2 V in 5 of them. Their distribution is
summarized in the following table. Both figures are magnitudes as the bench
prints them, and the signed trimmed error is the held output less 1.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst
     - Worst sample
   * - error_mv (mV)
     - 1.33
     - 1.19
     - 4.82
     - 10006
   * - Trimmed error, signed (mV)
     - +0.29
     - 1.77
     - -4.82
     - 10006
   * - untrimmed_mv (mV)
     - 3.63
     - 2.86
     - 10.27
     - 10032
   * - code
     - +0.88
     - 1.07
     - +3
     - 10007, 10032

The errors fall into 2 mV bins as counted in the following table.

.. list-table::
   :header-rows: 1

   * - Bin (mV)
     - error_mv
     - untrimmed_mv
   * - 0 to 2
     - 23
     - 11
   * - 2 to 4
     - 8
     - 8
   * - 4 to 6
     - 1
     - 4
   * - 6 to 8
     - 0
     - 6
   * - 8 to 10
     - 0
     - 2
   * - 10 to 12
     - 0
     - 1

4.2 Observations
----------------

- The signed mean of +0.29 mV shows the rounding search. The earlier
  truncating search on the string of 666 units ended -1.41 mV on average.
- Eleven decisions of the 160 went the wrong way, all with FBN within
  0.8 mV of TARGET, which is within the comparator's offset of 0.62 mV RMS
  in 8 samples of its own bench. Sample 10006 took its fourth decision
  wrong at -687 uV and ended at code +1, 4.82 mV below 1.2 V, where code +2
  would have left about 1.2 mV.
- No sample printed a stall, a restart or a held-output motion
  (``hold_motion_uv`` is 0 in every sample).

5. Range change and datasheet runs
==================================

The range change of the design review's RV-05 was run with ``make range``
at the typical corner on commit 51a6594, extracted core with the other
blocks as schematics, with 1.2 pF in the mirror filter. The ``range`` bench
of ``benches/plots/plots.toml`` switches SEL18 through 1 kOhm with a 100 ns
edge at 150 us and measures the time from the pin's mid level to the last
entry of VOUT into 2 % of its new value. The times are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Load
     - 1.2 to 1.8 V
     - 1.8 to 1.2 V
   * - 10 uA
     - 14.7 us
     - 25.06 ms
   * - 1 mA
     - 14.9 us
     - 270 us
   * - 20 mA
     - 19.0 us
     - 13.1 us

A downward change is the discharge of 470 nF by the load and the ladder.
Every run starts at 10 uA and ramps to its load in 1 us, and the bench uses
the start-up bench's tolerances (doc/failures.rst, 4.6).

``make plot-runs`` ran the ``step_wave``, ``psrr_sweep`` and ``quiescent``
benches at the typical corner and the stability bench at the typical and
slow corners on commit 2182c6a. Their undershoot, PSRR at 1 MHz and loop
margins equal those of the CI run of the same commit. ``make plots`` drew
the datasheet's PNGs from these runs and the 32-sample trim run of section 4,
and gave a figure of merit of 192.4 ps against the reference design's 4 ps.

6. Open items
=============

The items that remain are gathered in the following table and listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 30 14

   * - Item
     - Case
     - Figure
     - Section
   * - Current efficiency (stretch)
     - every crossing
     - 99.44 to 99.54 % (99.7 %), design failure note 4.8
     - 2.3
   * - Shifter inputs below the rated length
     - 12 fb_ladder devices at 0.45 um
     - 1.33 V at most, no rating documented
     - 3.4
