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
as a schematic figure. Every run below was made on 2026-12-25 on the circuit
of commit e121912, with the runs of a target at most three at a time.

Each target was run once in full from an empty ``build/`` folder. The
targets, their commands and their netlists are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Target
     - Command as run
     - Netlist
   * - crossings
     - ``make crossings``, which runs ``signoff sim
       benches/crossings/crossings.toml core blk_fb_ladder
       blk_trim_comparator quiescent loadstep --corner C -j 3`` for each
       crossing C
     - ``quiescent`` and ``loadstep``: extracted core, the rest as
       schematics. ``core``: extracted core with the deck's own pass
       devices. ``blk_fb_ladder`` and ``blk_trim_comparator``: schematic.
   * - stress
     - ``make stress``, which runs ``signoff sim benches/stress/stress.toml
       stress --corner fast,ss_cold -j 2``
     - extracted core, the rest as schematics
   * - trim32
     - ``make trim32``, which runs ``signoff sim signoff/belay_rail.toml trim
       --corner typ --samples 32 --seed 1 -j 3``
     - extracted core, the rest as schematics, trim_sar in Icarus

Each target prints its table into ``build/`` and exits non-zero when it
finds a miss or a run without a value. All three do, for the reasons given
in sections 2.3, 3.4 and 4.2. Earlier runs of ``make crossings JOBS=1`` and
of ``make trim32 JOBS=2`` on the same circuit gave the same figures, and the
same failed trim sample.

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

Every run of the 28 gave its figures, and no run failed to converge. The
regulator and core figures are listed in the following table with the
specification's limits. The output error has two rows, 1.5 % at the typical
corner alone and 3 % at every corner. The quiescent row is set at the typical
corner only and the efficiency row is a stretch row, so neither gates a
crossing.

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
     - 2.01
     - 3.87
     - 2.60
     - 2.65
     - 12
   * - Output error (%)
     - 1.2 V
     - 1.03
     - **1.70**
     - 1.24
     - 1.27
     - 3 (1.5 at typ)
   * - Output error (%)
     - 1.8 V
     - 0.89
     - **1.76**
     - 1.09
     - 1.13
     - 3 (1.5 at typ)
   * - Undershoot (mV)
     - 1.2 V
     - 23.4
     - 36.9
     - 28.2
     - 28.4
     - 60
   * - Undershoot (mV)
     - 1.8 V
     - 24.8
     - 40.3
     - 28.5
     - 29.1
     - 60
   * - Efficiency (%)
     - 1.2 V
     - 99.49
     - 99.52
     - 99.50
     - 99.49
     - 99.7 (stretch)
   * - Efficiency (%)
     - 1.8 V
     - 99.48
     - 99.40
     - 99.49
     - 99.48
     - 99.7 (stretch)
   * - Quiescent current (uA)
     - 1.2 V
     - 3.66
     - 3.29
     - 3.49
     - 3.48
     - 5 (typ row)
   * - Quiescent current (uA)
     - 1.8 V
     - 4.10
     - 3.66
     - 3.88
     - 3.86
     - 5 (typ row)
   * - VDDL current at 10 uA load (nA)
     - 1.2 V
     - 17102
     - 101
     - 2.9
     - 4.4
     - none
   * - VDDL current at 10 uA load (nA)
     - 1.8 V
     - 0.64
     - 101
     - 2.9
     - 4.4
     - none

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
     - 0.673
     - **0.382**
     - 0.580
     - 0.534
     - none
   * - fb_ladder VIN current, quiet (uA)
     - 0.082
     - 0.015
     - 0.075
     - 0.061
     - none
   * - fb_ladder full-scale settling (us)
     - 12.9
     - 13.6
     - 16.1
     - 16.0
     - none
   * - fb_ladder worst ratio error, 1.2 V range (%)
     - 0.031
     - 0.021
     - 0.028
     - 0.025
     - none
   * - fb_ladder worst ratio error, 1.8 V range (%)
     - 0.039
     - 0.034
     - 0.038
     - 0.036
     - none
   * - trim_comparator wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_comparator kickback at the tap (uV)
     - 112
     - 115
     - 123
     - 117
     - none
   * - trim_comparator idle current (nA)
     - 0.59
     - 78
     - 2.4
     - 4.2
     - none
   * - trim_comparator active current (uA)
     - 0.021
     - 0.131
     - 0.030
     - 0.033
     - none

2.3 Misses and observations
---------------------------

No block stops working at a crossing, and every binding row holds there. The
following cases are written down.

- ff_hot, both ranges: the output error is 1.70 % (1.2 V range) and 1.76 %
  (1.8 V range). This meets the 3 % row of every corner but exceeds the 1.5 %
  that the specification sets at the typical corner alone. The output sits
  0.32 % high at 10 uA and falls 24.3 mV to 20 mA on the 1.2 V range
  (1.2 mV/mA, against 0.97 mV/mA at typical) and 40.3 mV on the 1.8 V range.
  The miss is therefore the load regulation that ``signoff/pending`` lists as
  ``load_regulation``, made worse at the hot fast corner with 2.0 V input.
- Every crossing, both ranges: the current efficiency is 99.40 to 99.52 %
  against the 99.7 % stretch target, as at the CI corners.
- ss_cold, 1.2 V range: the quiescent bench draws 17.1 uA from VDDL, against
  0.64 nA on the 1.8 V range. A rerun of that deck with the comparator nodes
  saved shows both outputs of the comparator's output latch (``q`` and
  ``qb``) at 0.61 V, 300 us into the transient, so the latch sits on its
  metastable point and conducts through both halves. The transient has no
  noise to leave that point, so the current reads as a start artefact of the
  bench rather than a state the part keeps. VDDL current is not part of the quiescent row. A bench that clocks
  the comparator once, or a nodeset that sets ``q`` and ``qb`` apart, would
  show the real idle current.
- ff_hot: the VDDL-good detector releases the level shifters at 0.38 V of
  VDDL, where the design review's fix of the floating shifters aims at about
  0.8 V. The threshold is set by the hv NMOS ``XMN_DET`` with its gate on
  VDDL against a long PMOS, and it follows that device's threshold voltage:
  0.67 V at ss_cold, 0.58 V at sf_typ, 0.53 V at fs_typ and 0.38 V at
  ff_hot. The ladder's bench passes at every crossing because its pins
  follow VDDL, but below about 0.8 V the pins come from 1.08 V logic that is
  not yet at a valid level. There is no row on this threshold.
- Every crossing: the comparator's kickback at the 400 kOhm tap is 112 to
  123 uV. This is well inside the first stage's linear range of about 9 mV
  that the kickback fix was sized for, and it is recorded for comparison
  with later runs.

3. Thick-oxide stress
=====================

3.1 Stimulus
------------

The stress run places the whole regulator on its bench sources and follows
every sg13_hv_nmos and sg13_hv_pmos device (261 devices: 47 in ecm_buffer, 11
in abl_mirror, 6 in pass_array and 197 in fb_ladder) through start-up, the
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
runs: 1.204 V before the step, 1.182 V (fast) and 1.188 V (ss_cold) at
20 mA, 1.799 V and 1.803 V on the 1.8 V range, and 1.198 V and 1.200 V at the
end. The worst device of each block is listed in the following table as the
signed voltage of largest magnitude, in the terminal order of the netlist.
The extracted netlist may name either end of a channel as its drain, so VGS
and VGD of one device can trade places. Values in bold exceed the rating.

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
     - x17 (NMOS 10/2)
     - **-3.600**
     - x17
     - **-3.600**
   * - ecm_buffer
     - VGD
     - x15 (NMOS 10/2)
     - **-3.600**
     - x15
     - **-3.600**
   * - ecm_buffer
     - VDS
     - x15
     - 3.600
     - x15
     - 3.600
   * - abl_mirror
     - VGS
     - x0 (PMOS 2/2)
     - -2.744
     - x0
     - -2.812
   * - abl_mirror
     - VGD
     - x10 (NMOS 2/2)
     - **-3.358**
     - x10
     - -2.683
   * - abl_mirror
     - VDS
     - x10
     - 3.469
     - x10
     - 3.083
   * - pass_array
     - VGS
     - M50r (PMOS 1.8/0.5)
     - -2.137
     - M50r
     - -2.312
   * - pass_array
     - VGD
     - M55 (PMOS 1.8/0.5)
     - **+3.489**
     - M55
     - 3.201
   * - pass_array
     - VDS
     - M55
     - -3.489
     - M55
     - -3.204
   * - fb_ladder
     - VGS
     - MP_SHA[5] (PMOS 0.5/4)
     - **-3.724**
     - MP_SHA[5]
     - **-4.055**
   * - fb_ladder
     - VGD
     - MP_DRV[5] (PMOS 1/0.45)
     - **-3.725**
     - MP_DRV[5]
     - **-4.055**
   * - fb_ladder
     - VDS
     - MP_SHB[5] (PMOS 0.5/4)
     - -3.724
     - MP_SHB[5]
     - -4.055

No device comes near the 5.3 V drain-source breakdown. The pass device's
source-gate voltage stays below that of M50r (2.14 V fast, 2.31 V ss_cold),
as the design review's fix intended.

3.4 Devices over their rating
-----------------------------

At the fast corner 17 devices exceed the documented rating in 19 voltages,
and at ss_cold 57 devices in 81 voltages. They fall into the groups of the
following table. ``build/stress.txt`` lists every device with its voltages,
phase and time.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 48

   * - Devices
     - Fast (V)
     - ss_cold (V)
     - Case
   * - ecm_buffer NMOS pull-downs of VG and VR (x8, x11, x15, x17, x25, x31,
       x34, x38)
     - 3.600
     - 3.600
     - Range change to 1.2 V, from 1051 us. The gate (node ``b``) is near
       0 V while VG and VR sit at VIN.
   * - abl_mirror x10
     - 3.358
     - under
     - Range change to 1.2 V. The gate (ISENSE) is near 0 V and the drain
       (``pd``) at 3.47 V.
   * - pass_array M55
     - 3.489
     - under
     - Range change to 1.2 V, gate VR at VIN with ISENSE near 0 V.
   * - fb_ladder ``MP_FEED``
     - 3.600
     - 3.600
     - From the end of the input ramp on, in every phase. The gate is tied to
       ground and the source to VIN.
   * - fb_ladder shifter and drivers of bit 5 (SEL18): ``MP_SHA[5]``,
       ``MP_SHB[5]``, ``MP_DRV[5]``, ``MN_DRV[5]``, ``MP_DRVB[5]``,
       ``MN_DRVB[5]``
     - 3.67 to 3.73
     - 4.05 to 4.06
     - Each SEL18 edge (750 us and 1050 us). The latch nodes ``sa[5]`` and
       ``sb[5]`` dip up to 0.58 V (fast) and 0.68 V (ss_cold) below ground.
   * - fb_ladder shifters, drivers, detector and selector gates on the local
       rail (the other 42 devices at ss_cold)
     - under
     - 3.39 to 3.42
     - From 67 us on, in every phase. The clamped local rail is 3.394 V at
       ss_cold, against 3.159 V at the fast corner.

Of the thick-oxide devices, 65 (fast) and 78 (ss_cold) exceed the 3.0 V SOA
thresholds of the model cards, most of them on the 3.16 V and 3.39 V local
rail. All 176 hv devices of fb_ladder that are drawn at 0.45 um (the
selector switches, shifters, drivers and detector inverters) are shorter
than the gate length for which the Process Specification states its 3.3 V
rating, so no rating is documented for them at all.

3.5 Reading of the causes
-------------------------

The following readings come from the node voltages of these runs. They were
not confirmed by a change of circuit.

- Range change to 1.2 V: the pass device cannot sink current, so the loop
  drives VG and VR to VIN and the first stage's pull-downs off until the load
  has discharged the output. The same state follows any output overshoot. It
  lasted from 1051 us to beyond 1150 us at 1 mA in these runs, and by the
  design review's estimate it lasts about 26 ms at 10 uA, so it is a long
  stress, not an edge. Bounding the
  swing of VG and VR, or of the gates that face them, would remove it.
- ``MP_FEED`` is a long PMOS from VIN to the local rail with its gate at
  ground, so its gate oxide carries the whole input voltage. Above 3.3 V of
  VIN it is over its rating in every state.
- The local rail is set by four diode-connected hv PMOS in series. Their
  threshold voltage rises at the slow cold corner, so the rail reaches
  3.394 V there, above the 3.3 V rating and well above the "near 3.0 V" of
  the design review's fix. At the fast corner the rail is 3.159 V.
- The SEL18 edge (10 ns through 1 kOhm) couples through the gate-drain
  capacitance of the shifter's input NMOS into ``sa[5]`` and ``sb[5]``,
  which are held only by the 0.5 um by 4 um PMOS of the latch, and drives
  them below ground for a few nanoseconds. The trim bits were not toggled in
  this run, and their shifters are built alike.

4. Trim distribution
====================

The trim bench searches the 5-bit code with trim_sar in Icarus at 27 C,
3.3 V input and 1.2 V VDDL on the 1.2 V range at 1 mA, holds the found code,
and reports the output error with the code (``error_mv``) and with the
nominal code (``untrimmed_mv``). One code moves the output by about 3.6 mV.
The run drew 32 mismatch samples at the typical corner with seed 1, and
``measure/trim_stats.py`` prints their distribution.

4.1 Statistics
--------------

Of the 32 samples, 31 gave figures and none of them exceeds the 18 mV limit.
Their distribution is summarized in the following table. Both figures are
magnitudes as the bench prints them. The signed trimmed error is the held
output less 1.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst
     - Worst sample
   * - error_mv (mV)
     - 4.51
     - 2.64
     - 9.70
     - 10010
   * - Trimmed error, signed (mV)
     - -1.14
     - 5.16
     - +9.70
     - 10010
   * - untrimmed_mv (mV)
     - 2.67
     - 1.89
     - 6.97
     - 10003
   * - code
     - -0.03
     - 1.66
     - +3
     - 10010

The errors fall into 2 mV bins as counted in the following table.

.. list-table::
   :header-rows: 1

   * - Bin (mV)
     - error_mv
     - untrimmed_mv
   * - 0 to 2
     - 5
     - 15
   * - 2 to 4
     - 10
     - 7
   * - 4 to 6
     - 7
     - 8
   * - 6 to 8
     - 5
     - 1
   * - 8 to 10
     - 4
     - 0

The found codes are counted in the following table.

.. list-table::
   :header-rows: 1

   * - Code
     - -3
     - -2
     - -1
     - 0
     - +1
     - +2
     - +3
   * - Samples
     - 1
     - 6
     - 7
     - 5
     - 5
     - 5
     - 2

4.2 Misses and observations
---------------------------

- Sample 10025 gave no value. Its search transient stopped at 317.6 us with
  "Timestep too small" (time step 1.25e-19 s), so the found code was never
  read. A second run of the whole target from a clean build stopped at the
  same time, so the failure is repeatable and is not the Icarus hand-over
  stall that the bench restarts. It is the search-transient failure that the
  review of the first circuit reported for other samples, met again in this
  draw. The trimmed_error row would count this sample as a run without a
  value.
- The trim moved the output away from 1.2 V in 20 of the 31 samples. The
  mean trimmed error (4.51 mV) is larger than the mean untrimmed error
  (2.67 mV), and the signed trimmed error has a sigma of 5.16 mV against a
  quantization error of at most 1.8 mV. Sample 10010 starts 1.15 mV from
  1.2 V and ends 9.70 mV high at code +3, and sample 10015 starts 0.19 mV
  away and ends 6.94 mV high at code +2. The comparator's decisions therefore
  carry an error of several millivolts referred to the output, larger than
  the core offset that the trim is meant to remove. The design review
  budgeted 4.0 mV for the comparator inputs in a 4 sigma sample, and a
  signed sigma of 5.16 mV over 31 samples exceeds that budget. The block
  bench decides 0.2 mV differences correctly at every crossing without
  mismatch, so the error comes from mismatch in the comparator's path
  (input pair, sampling switches or hold capacitors). This run does not
  separate these. A mismatch run of the comparator block bench alone, with
  the input difference swept, would.

5. Open items
=============

The misses and observations of this record are gathered in the following
table. None of them was mended here, since no circuit was changed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 30 14

   * - Item
     - Case
     - Figure
     - Section
   * - Output error above the typical-only row
     - ff_hot, both ranges, 20 mA
     - 1.70 % and 1.76 % (1.5 % at typical, 3 % met)
     - 2.3
   * - Current efficiency (stretch)
     - every crossing
     - 99.40 to 99.52 % (99.7 %)
     - 2.3
   * - VDDL current of a metastable comparator latch
     - ss_cold, 1.2 V range, quiescent bench
     - 17.1 uA
     - 2.3
   * - VDDL-good threshold low
     - ff_hot
     - 0.38 V (aim about 0.8 V)
     - 2.3
   * - Gate-drain stress of the first stage's pull-downs
     - fast and ss_cold, range change to 1.2 V
     - 3.600 V on 8 NMOS (3.3 V)
     - 3.4
   * - Gate-drain stress of M55 and abl_mirror x10
     - fast, range change to 1.2 V
     - 3.489 V and 3.358 V (3.3 V)
     - 3.4
   * - ``MP_FEED`` gate at ground
     - fast and ss_cold, every phase
     - 3.600 V (3.3 V)
     - 3.4
   * - Local rail above the rating
     - ss_cold, every phase
     - 3.394 V rail, 42 devices at 3.39 to 3.42 V (3.3 V)
     - 3.4
   * - SEL18 shifter undershoot
     - fast and ss_cold, each SEL18 edge
     - 3.73 V and 4.06 V (3.3 V)
     - 3.4
   * - Gate length below the documented condition
     - 176 fb_ladder devices at 0.45 um
     - no rating documented
     - 3.4
   * - Trim sample without a value
     - typ, sample 10025
     - timestep too small at 317.6 us
     - 4.2
   * - Trim worsens the output
     - typ, 20 of 31 samples
     - signed sigma 5.16 mV, worst 9.70 mV (18 mV met)
     - 4.2
