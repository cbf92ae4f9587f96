===================================
belay-rail adaptively biased LDO
===================================

1. Description
==============

belay-rail is a low-dropout regulator hard block for IHP SG13G2. It regulates
a 2.0 to 3.6 V input to 1.2 V or 1.8 V, selected by the SEL18 pin, at loads
from 10 uA to 20 mA. It is stable with a 470 nF external capacitor of 20 to
200 mOhm ESR, which sets the dominant pole, so no on-chip compensation
capacitor is used. The error amplifier is absorbed into an enhanced
current-mirror (ECM) buffer with a sg13_hv PMOS input pair, a cross-coupled
beta-ratio load and an active pull-up of the pass gate. An adaptive-bias loop
raises the buffer's tail current with the load. It senses the load through a
replica of the pass device whose gate is driven separately (node VR), so the
bias loop never passes through the pass gate's pole. The output is trimmed
once, at 27 C, by a 5-bit successive-approximation search against a tester
target.

Unless stated otherwise, every figure comes from ngspice runs of the whole
regulator in which the drawn core (ecm_buffer and abl_mirror) is simulated
from its Magic extraction and the pass array, the feedback ladder and the
trim comparator from their schematics with estimated wire loads. signoff
labels such figures as schematic figures, because the bench holds schematic
cells. The sign-off figures come from the CI run of commit 7636864 on
2026-12-26 (``signoff run signoff/belay_rail.toml`` on a clean clone,
8 cores, SIGNOFF PASS). The other runs are listed in section 15.

2. Pins
=======

The pins of the hard block are listed in the following table.

=========== ========= ================ ==============================================
Pin         Direction Range            Function
=========== ========= ================ ==============================================
VIN         supply    2.0 to 3.6 V     input supply and pass-device source
VOUT        output    1.2 or 1.8 V     regulated output, 470 nF to GND externally
GND         supply    0 V              ground
VDDL        supply    1.08 to 1.32 V   logic and comparator supply, may be late
IBIAS       input     250 nA           bias current drawn from the pin to GND
VREF        input     0.6 V            reference
SEL18       input     VDDL logic       1 selects the 1.8 V range
TRIM[4:0]   input     VDDL logic       trim code, two's complement, 00000 nominal
TARGET      input     0.6 V            tester target of the trim comparator
SAMPLE      input     VDDL logic       comparator sampling, low outside the trim
CMP_CLK     input     VDDL logic       comparator strobe
CMP_OUT     output    VDDL logic       comparator decision
=========== ========= ================ ==============================================

While VDDL is below about 0.8 V, the decoded SEL18 is held at 0 and the
decoded trim code at 00000, because the level shifters have no defined state
without their input supply.

3. Operating conditions
=======================

The block is specified over the conditions in the following table.

============================== ================= =========================
Condition                      Range             Note
============================== ================= =========================
Input supply VIN               2.0 to 3.6 V
Logic supply VDDL              1.08 to 1.32 V    on time or late
Temperature                    -40 to 105 C
Load current                   10 uA to 20 mA
Output capacitor               470 nF            external
Output capacitor ESR           20 to 200 mOhm
Bias current IBIAS             250 nA            from the bench
Reference VREF                 0.6 V             10 kOhm source
============================== ================= =========================

The three corners of the sign-off run are defined in the following table.
The slow corner is also the cold, low-supply one, because headroom is the
hardest limit there.

======= ======= ====== ============ ======= =========
Corner  Process VIN    Temperature  VDDL    Passives
======= ======= ====== ============ ======= =========
typ     tt      3.3 V  27 C         1.2 V   typical
slow    ss      2.0 V  -40 C        1.08 V  wcs
fast    ff      3.6 V  105 C        1.32 V  bcs
======= ======= ====== ============ ======= =========

4. Electrical characteristics
=============================

The following table holds the specification's rows at the three corners,
with the worst value over each row's points (both ranges, both ESR extremes,
both loads and the mismatch samples where the row has them). Rows marked
stretch gate nothing. The figures come from the sign-off run of commit
7636864, extracted core with the other blocks as schematics.

=================================== ================================ ========== ======== ======== ======== =====================
Parameter                           Conditions                       Limit      typ      slow     fast     Status
=================================== ================================ ========== ======== ======== ======== =====================
Output error, untrimmed             10 uA and 20 mA, typical only    1.5 %      1.41     ..       ..       met
Output error, untrimmed             10 uA and 20 mA                  3 %        1.41     1.33     1.71     met
Undershoot                          10 uA to 20 mA, 100 ns edges     60 mV      39.67    33.09    52.87    met
Undershoot at 2.0 V input, 105 C    10 uA to 20 mA, 100 ns edges     60 mV      54.38    54.44    54.52    met, note 2
Main-loop phase margin              10 uA and 20 mA                  45 deg     56.2     55.9     56.9     met
Bias-loop phase margin              10 uA and 20 mA                  45 deg     note 1   note 1   note 1   met, note 1
Start-up time to 2 %                VDDL on time or 200 us late      500 us     253.1    266.8    248.1    met
Quiescent current                   10 uA load, typical only         5 uA       4.50     ..       ..       met
Output at 2.0 V input               1.8 V range, 20 mA, slow only    1.75 V     ..       1.776    ..       met
PSRR at 1 MHz                       20 mA, 1.2 V range, 3.3 V input  30 dB      48.87    48.47    49.70    met
Trimmed error                       1.2 V range, 1 mA, 8 samples     18 mV      2.80     3.16     3.06     met
Untrimmed error                     1.2 V range, 1 mA, 8 samples     none (mV)  7.70     7.27     9.01     reported
Current efficiency                  20 mA                            99.7 %     99.52    99.46    99.52    missed (stretch)
Line regulation                     VIN 2.0 to 3.6 V, 1 mA           5 mV/V     0.45     0.50     0.40     met (stretch)
=================================== ================================ ========== ======== ======== ======== =====================

Note 1: the adaptive-bias loop never reaches 0 dB, so it has no unity
crossing and its phase margin reads 180 degrees. It is judged by its gain
margin and its least distance from -1, which are given in section 5.

Note 2: a row of the project's own. It runs each corner's transistors,
passives and logic supply at 2.0 V input and 105 C, a crossing that none of
the three corners joins, on both ranges and at both ESR extremes.

The quiescent current includes the bench bias and the ladder. It is 4.11 uA
on the 1.2 V range and 4.50 uA on the 1.8 V range. The current efficiency
misses its stretch target, because the regulator draws 95 uA (1.2 V range)
and 97 uA (1.8 V range) beside a 20 mA load at the typical corner, and
109 uA at the slow corner, against the 60 uA that 99.7 % allows. The rows
of the real-number model and of the trim logic are given in sections 13
and 14.

5. Stability
============

Each loop is probed with the other loop closed, by Tian injection at its own
break point (FB for the main loop, the ISENSE path for the adaptive-bias
loop), never by opening the divider. The following table gives the least
phase margin and gain margin of the main loop over both ranges, and the
least gain margin of the bias loop, from the stability bench of the sign-off
run (extracted core). The crossover frequency is the typical one on the
1.2 V range.

========= ======== ========= ===================== ===================== =====================
Load      ESR      Crossover Main PM (deg)         Main GM (dB)          Bias-loop GM (dB)
                   typ       typ / slow / fast     typ / slow / fast     typ / slow / fast
========= ======== ========= ===================== ===================== =====================
10 uA     20 mOhm  9.6 kHz   56.2 / 64.7 / 57.5    39.3 / 36.1 / 43.8    36.9 / 38.1 / 35.2
100 uA    20 mOhm  28.7 kHz  61.2 / 67.0 / 57.3    27.9 / 26.2 / 31.0    18.7 / 21.3 / 16.1
1 mA      20 mOhm  102 kHz   53.8 / 54.1 / 52.0    19.9 / 19.4 / 20.9    10.4 / 11.3 /  7.7
5 mA      20 mOhm  264 kHz   51.1 / 50.5 / 51.1    19.4 / 18.5 / 19.3    10.7 / 11.0 /  9.1
20 mA     20 mOhm  557 kHz   56.3 / 55.9 / 56.9    22.5 / 20.9 / 22.3    10.4 /  7.3 / 12.2
10 uA     200 mOhm 9.6 kHz   56.5 / 65.1 / 57.7    42.6 / 40.0 / 46.7    36.9 / 38.1 / 35.2
100 uA    200 mOhm 28.7 kHz  62.1 / 68.1 / 57.9    31.8 / 31.0 / 34.3    18.8 / 21.4 / 16.2
1 mA      200 mOhm 102 kHz   56.9 / 57.8 / 54.4    28.3 / 28.8 / 27.2    10.7 / 11.8 /  7.9
5 mA      200 mOhm 267 kHz   58.9 / 59.4 / 57.6    38.8 / 32.8 / 39.1    11.8 / 11.1 /  9.9
20 mA     200 mOhm 581 kHz   72.1 / 73.2 / 70.3    33.0 / 26.6 / 35.7    10.0 /  6.9 / 11.7
========= ======== ========= ===================== ===================== =====================

The specification's phase-margin row holds at 10 uA and 20 mA. The project's
own rows add 100 uA, 1 mA and 5 mA at 20 mOhm, where the least main-loop
margin is 50.5 degrees (slow, 5 mA, 1.2 V range). The bias loop's least
gain margin is 6.92 dB and its least distance from -1 is 0.540 (slow,
20 mA, 1.2 V range, 200 mOhm), against the project's own limits of 6 dB
and 0.5. In 8 mismatch samples at that point the bias loop keeps at least
6.74 dB, and in 8 samples at fast, 1 mA and 20 mOhm, its least nominal
margin at that corner, at least 7.27 dB and 0.566.
The design budgets of 55 degrees for the main loop and 10 dB for the bias
loop are not reached at mid load.

The loop gain of both loops is plotted below for the typical and slow
corners on the 1.2 V range. It is drawn by ``doc/plots.py loops`` from the
Tian probe files (``main_loop.txt``, ``bias_loop.txt``) of the stability
bench as run by ``make plot-runs`` (section 15), extracted core. That run
repeats the sign-off run's margins at its eight points.

.. image:: img/loop_gain.png

6. Load and line regulation
===========================

The output at 10 uA and at the end of 300 us at 20 mA is read by the
load-step bench of the sign-off run, and it is the same at every ESR. The
load regulation over the 19.99 mA step is given in the following table.

======== ================ ================ ================
Range    typ              slow             fast
======== ================ ================ ================
1.2 V    1.02 mV/mA       0.95 mV/mA       1.19 mV/mA
1.8 V    1.54 mV/mA       1.55 mV/mA       1.80 mV/mA
======== ================ ================ ================

At the typical corner the 1.2 V output moves from 1.2035 V at 10 uA to
1.1830 V at 20 mA. The fall is the offset that the buffer needs to drive the
pass gate, divided by the ladder. Line regulation over the input range is
0.45 mV/V (typ), 0.50 mV/V (slow) and 0.40 mV/V (fast) on the 1.2 V range
at 1 mA, from the line-regulation bench of the same run.

The load step below was drawn from the ``step_wave`` bench at the typical
corner (``make plot-runs``, section 15), which repeats the sign-off load step
and writes the output waveform. It shows VOUT less its value before the step
on both ranges at both ESR extremes.

.. image:: img/load_step.png

The peaks of the waveforms are given in the following table. The
undershoot is taken from the value before the step and the overshoot on
release from the value at the end of 20 mA. The undershoot equals that of
the sign-off run's load-step row at the same points.

======== ======== ================ ================ ================
Range    ESR      Undershoot (mV)  Overshoot (mV)   Peak to peak (mV)
======== ======== ================ ================ ================
1.2 V    20 mOhm  39.0             22.2             40.7
1.2 V    200 mOhm 37.4             21.7             38.6
1.8 V    20 mOhm  39.7             30.9             39.7
1.8 V    200 mOhm 37.9             30.9             38.0
======== ======== ================ ================ ================

On release the 1.2 V output passes its 10 uA value by 1.7 mV at
20 mOhm, and the 1.8 V output returns to its 10 uA value without passing
it.

7. Power-supply rejection
=========================

PSRR is the ratio of the ripple at VIN, behind the 50 mOhm source and the
1 uF board capacitor of the bench, to the ripple at VOUT. The sweep was run
by the ``psrr_sweep`` bench at the typical corner on the 1.2 V range
(``make plot-runs``), and its values at a few frequencies are given in the
following table.

=========== ================ ================ ================ ================
Frequency   10 uA, 20 mOhm   10 uA, 200 mOhm  20 mA, 20 mOhm   20 mA, 200 mOhm
=========== ================ ================ ================ ================
1 kHz       67.0 dB          67.0 dB          62.8 dB          62.8 dB
10 kHz      47.5 dB          47.6 dB          47.1 dB          47.1 dB
100 kHz     72.9 dB          72.9 dB          46.7 dB          46.7 dB
1 MHz       96.9 dB          95.6 dB          48.9 dB          49.9 dB
10 MHz      104.7 dB         90.5 dB          68.1 dB          53.7 dB
=========== ================ ================ ================ ================

The least PSRR over the sweep is 42.9 dB near 32 kHz at 20 mA, where the
loop gain has fallen and the output capacitor does not yet shunt the
ripple. At 1 MHz the values equal those of the sign-off run's PSRR row at
the typical corner.

.. image:: img/psrr.png

8. Start-up
===========

VIN is ramped from 0 V over 20 us with every other supply at 0 V, and VDDL
rises with VIN or 200 us late. The start-up time runs from the start of the
ramp to the last entry of VOUT into a band of 2 % around its nominal value.
The worst times of the sign-off run are given in the following table.

========================= ======== ======== ========
Case                      typ      slow     fast
========================= ======== ======== ========
1.2 V, VDDL on time       57.1 us  224.5 us 48.0 us
1.8 V, VDDL on time       63.5 us  243.4 us 51.7 us
1.2 V, VDDL 200 us late   53.2 us  207.7 us 229.7 us
1.8 V, VDDL 200 us late   253.1 us 266.8 us 248.1 us
========================= ======== ======== ========

Each cell is the worse of the 10 uA and 20 mA loads. With VDDL late, the
1.8 V output first comes up on the 1.2 V range, because the VDDL-good
detector holds SEL18 low, and moves to 1.8 V once VDDL arrives. At the fast
corner the 1.2 V output at 20 mA with VDDL late also settles only after VDDL
arrives (229.7 us, against 36.1 us at 10 uA). That case was not examined
further.

9. Range change
===============

When SEL18 changes, the output moves to the new range. An upward change is
driven by the pass device. A downward change waits for the load and the
ladder to discharge the output capacitor, because the pass device cannot
sink current, so it takes about 0.6 V x 470 nF divided by the load current.
The times from the SEL18 edge (its mid level, 100 ns edge behind 1 kOhm) to
the last entry of VOUT into 2 % of its new value are given in the following
table. They come from the ``range`` bench at the typical corner
(``make range``, section 15), run on an earlier circuit with a 1.2 pF
mirror filter, 0.3 pF on VR and a fixed tail of 0.8 uA, and not repeated
on the present one.

======== ================== ==================
Load     1.2 to 1.8 V       1.8 to 1.2 V
======== ================== ==================
10 uA    14.7 us            25.06 ms
1 mA     14.9 us            270 us
20 mA    19.0 us            13.1 us
======== ================== ==================

The downward times agree with the discharge of 470 nF through 0.576 V by the
load and about 0.8 uA of ladder current. The bench starts every run at 10 uA
and ramps the load in 1 us at 10 us, because the operating point on the
1.8 V range at 20 mA does not converge from the project's nodesets. SEL18
turns over at 150 us.

A system that lowers the range at light load must allow for these times or
add load during the change.

10. Trim
========

The trim code moves the ladder tap by one unit resistor, about 3.6 mV
(0.30 %) of the 1.2 V output a code, over codes -16 to +15 (-58 to
+54 mV). The search runs once at 27 C, 3.3 V input and 1.2 V VDDL, on the
1.2 V range at 1 mA, and the code is then held at the corner. The trimmed
error is within 2.80 mV (typ), 3.16 mV (slow) and 3.06 mV (fast) over 8
mismatch samples a corner in the sign-off run, where the untrimmed error
reaches 9.01 mV.

The distribution of the trimmed error is taken from a longer run of 32
mismatch samples at the typical corner (``make trim32 JOBS=2``, seed 1,
commit 51a6594), extracted core with the other blocks as
schematics and trim_sar as a Verilator library. Its statistics are given in
the following table. The signed error is the held output less 1.2 V. That
run had 1.2 pF in the mirror filter, 0.3 pF on VR and a fixed tail of
0.8 uA, and it was not repeated on the present circuit.

=============================== ======== ======== ======== ===============
Figure                          Mean     Sigma    Worst    Worst sample
=============================== ======== ======== ======== ===============
Trimmed error, magnitude (mV)   1.33     1.19     4.82     10006
Trimmed error, signed (mV)      +0.29    1.77     -4.82    10006
Untrimmed error (mV)            3.63     2.86     10.27    10032
Code                            +0.88    1.07     +3       10007
=============================== ======== ======== ======== ===============

Every sample gave a value and none exceeds the specification's 18 mV. In 5
of the 32 samples the trimmed output lies farther from 1.2 V than the
untrimmed one. The histogram below is drawn by ``doc/plots.py trim`` from
the samples' logs of that run.

.. image:: img/trim_error.png

11. Figure of merit
===================

The figure of merit of Table II of "Design and Analysis of an Adaptively
Biased Low-Dropout Regulator Using Enhanced Current Mirror Buffer"
(section V) is FOM = Co x dVo,pp x IQ,min / dIo squared, the response time
Co x dVo,pp / dIo weighted by the idle current per unit of load step. The
reference design reports 4 ps with 470 nF, 25 mV, 0.9 uA and 50 mA. The
inputs for belay-rail are given in the following table.

================================ ================== ==================
Input                            belay-rail         Reference design
================================ ================== ==================
Co                               470 nF             470 nF
dVo,pp                           40.7 mV            25 mV
IQ,min                           4.11 uA            0.9 uA
dIo                              19.99 mA           50 mA
FOM                              196.9 ps           4 ps
================================ ================== ==================

dVo,pp is the peak to peak of the 1.2 V output at 20 mOhm over both edges
of the ``step_wave`` run (section 6), and IQ,min the quiescent current at
10 uA on the 1.2 V range from the ``quiescent`` bench of ``make plot-runs``,
equal to the sign-off run's. Both are typical. ``doc/plots.py fom`` computes
the figure. With the reference's own inputs the formula gives 4.2 ps, so
belay-rail's figure is 45 times the reference's. The load step, 2.5 times
smaller, enters squared and gives a factor of 6.3, the idle current, which
includes the bench bias and the ladder, a factor of 4.0, and the peak to
peak a factor of 1.8.

12. Layout
==========

The core, ecm_buffer and abl_mirror, is drawn by one Magic script each. The
input pair and the beta pair are placed in common centroid with dummy
fingers, and the 2.5:1 PMOS mirror is one row of seven equal 2 um fingers
with the two fingers of the diode at the centre and a dummy at each end. The
pass array, the ladder and the comparator remain schematics. Two output
fingers of the mirror take their gate through 200 kOhm of rhigh and 1.7 pF
of MIM capacitor, which damps the adaptive-bias loop. The figures in the
following table come from ``signoff run signoff/belay_core.toml`` in the
CI run of commit 7636864 (SIGNOFF PASS), on the extracted layout.

============= ========== ================= ======= =======
Cell          Area       Extracted wiring  DRC     LVS
============= ========== ================= ======= =======
ecm_buffer    6012 um2   378 fF            clean   match
abl_mirror    3627 um2   85 fF             clean   match
============= ========== ================= ======= =======

The unity-gain offset of the extracted core with the pass devices at 1 mA
(row ``core_offset``) is 0.15 to 5.00 mV over 8 mismatch samples at each
corner, against 12 mV. The two cells are shown below, drawn by
``layout/png.py`` from their GDS.

.. image:: img/ecm_buffer.png

.. image:: img/abl_mirror.png

13. Real-number model
=====================

The timed SystemVerilog model has real ports for load current, range and
trim code. Its poles and slew are fitted from block simulations at the
typical corner, and its undershoot for the 10 uA to 20 mA step is compared
with the transistors. The specification holds the model's undershoot within
20 % of the transistors at the typical corner. The comparison is given in
the following table.

=========================== ============ ================ ================ ======= ========
Case                        Model (mV)   Transistors (mV) Difference (%)   Limit   Status
=========================== ============ ================ ================ ======= ========
10 uA to 20 mA step, typ    40.77        38.99            4.58             20 %    met
=========================== ============ ================ ================ ======= ========

The figures come from the ``model`` bench of the sign-off run of commit
7636864. It fits the model from block runs of the extracted core and the
schematic blocks at the typical corner, then runs the step on the 1.2 V
range at 20 mOhm in Icarus and on the transistors. The settled output error
is 1.481 % in the model and 1.415 % on the transistors. The equations, the
block run behind each parameter and the model's limits are described in
``doc/model.rst``.

14. Trim logic
==============

trim_sar is a successive-approximation state machine in SystemVerilog. It
resets to 10000 and drives code[4] inverted, so the first decision is taken
at the nominal tap, and each trial lasts three periods of the 40 kHz clock
(75 us), two of tracking and one of evaluation.
It is checked by a self-checking bench around the model, by a reset test in
Icarus that fails on any unknown output, and by the stock OpenROAD flow on
sg13g2_stdcell at the slow and fast corners with a 5 % derate. The results
are given in the following table.

================================ ========= ============ ========
Figure                           Limit     Result       Status
================================ ========= ============ ========
Self-checking bench failures     0         0            met
Unknown outputs after reset      0         0            met
Worst setup slack                0 ns      12398.87 ns  met
Worst hold slack                 0 ns      0.125 ns     met
Detailed-route violations        0         0            met
================================ ========= ============ ========

The figures come from the ``logic`` and ``flow`` benches of the sign-off
run of commit 7636864. The bench searches six tester targets set from the
model's own output, which need the codes -16, -5, -1, 0, +5 and +15, and
checks the pins during reset. The reset test drives every input unknown
and then random through reset and reads the eight output bits at every
clock edge. The flow places and routes 113 standard cells in 99 s on
2 cores. The worst setup path runs from the falling-edge copy of the
evaluation phase to the CMP_CLK output, with half a period, at the slow
corner, and the worst hold path is a search bit back to itself at the fast
corner (0.374 ns at the slow one).

15. Runs
========

The figures of this datasheet come from the runs in the following table.

================== ================================================ =========================== =========
Run                Command                                          Sections                    Netlist
================== ================================================ =========================== =========
sign-off, 7636864  ``signoff run signoff/belay_rail.toml`` in CI    4, 5, 6, 8, 10, 13, 14      note 3
core, 7636864      ``signoff run signoff/belay_core.toml`` in CI    12                          extracted
trim32, 51a6594    ``make trim32 JOBS=2``                           10                          note 3
plots, 7636864     ``make plot-runs``                               5, 6, 7, 11                 note 3
range, 51a6594     ``make range``                                   9                           note 3
================== ================================================ =========================== =========

Note 3: extracted core (ecm_buffer and abl_mirror), with the pass array, the
ladder and the comparator as schematics with estimated wire loads.

``make plot-runs`` runs the ``step_wave`` and ``psrr_sweep`` benches of
``benches/plots/plots.toml`` (a configuration that includes the project's
own unchanged) and the ``quiescent`` bench at the typical corner, and the
stability bench at the typical and slow corners at the points of the loop
plot. ``make plots`` then draws the PNGs of ``doc/img`` with
``doc/plots.py`` and prints the figure of merit. The make target puts
matplotlib into a venv under ``build/``, and the script exits non-zero when
a data file is missing or garbled. The curves of this datasheet were drawn
by ``doc/plots.py`` from the plot runs, and the trim histogram from the
trim32 run's folder. ``make range`` runs the ``range`` bench and prints its
table into ``build/range.txt``.
The step, PSRR, quiescent and range runs were made at the typical corner
only and the stability run at the typical and slow corners. The plot runs
were made on commit 7636864, the circuit of the sign-off run, by the four
``signoff sim`` commands of ``make plot-runs`` with 4 to 6 jobs in place of
2, which changes no figure, and the curves, the figure of merit and the
buffer's layout picture were drawn from them one by one, without
``make plots``, because the trim32 folder that it also needs was not
repeated. They give the same undershoot, PSRR at 1 MHz and loop margins as
the sign-off run's rows. The range run
was made on commit 51a6594, whose mirror filter held 1.2 pF in place of
1.7 pF, with 0.3 pF on VR and a fixed tail of 0.8 uA in place of 0.22 pF
and 1 uA. None of them is part of CI.
