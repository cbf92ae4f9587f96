=====================================
belay-rail real-number model
=====================================

1. Model
========

``model/belay_rail_model.sv`` is a timed SystemVerilog model of the whole
regulator for Icarus (``iverilog -g2012``). It steps its state every
nanosecond and cuts a step into sub-steps of at most 1 mV of gate or replica
drive, because the pass current is exponential in that drive. The ports are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Meaning
   * - iload
     - input
     - load current in A
   * - vin
     - input
     - input supply in V
   * - vsel
     - input
     - range, 0 for 1.2 V and 1 for 1.8 V
   * - trim
     - input
     - trim code from -16 to +15, a real number
   * - vout
     - output
     - output voltage in V
   * - fbn
     - output
     - trim compare node, VOUT x 332.5 / 666

The model starts in the settled state for the load, range and code that its
inputs hold at time zero.

2. Equations
============

The pass device follows the EKV form I = Is ln(1 + exp((Vsg - Vth) / S))^2
in saturation. M50 and M50r are diodes of the same form scaled by the diode
ratio, and the replica M55 carries the pass current of its own gate drive
divided by the replica ratio. The buffer drives VG and VR with the same
current, so each node moves by that current less its diode current over its
own capacitance. VR carries about a twentieth of the capacitance of VG, so
it leads VG through a load step, and the replica current and the tail lead
the pass current.

The buffer's static gate current is L tanh(gm e / L) less the gate shunt
current, where e is FB_BALANCE less FB. L is PULL_DOWN times the tail for a
positive error and PULL_UP times the tail for a negative one, and gm is the
tail over GM_VOLTS + GM_OHMS x tail. The delivered current follows the
static one through the first-stage pole, which lies at POLE_1UA times the
tail in uA raised to POLE_EXPONENT. The tail is I_FIXED plus BOOST_DIRECT
times the replica current plus BOOST_FILTERED times the replica current
behind the mirror's gate filter (TAU_FILTER).

FB is the tap ratio times the output below the feed-forward corner
(TAU_FF) and FF_GAIN times the output above it. The output capacitor
carries the pass current less the load and the string current, and VOUT
adds the ESR drop to the capacitor voltage.

3. Fit
======

The command bench ``model`` (``benches/model.py``, fit functions in
``measure/model_fit.py``) fits every parameter from block runs at the
corner that it runs, with the drawn core extracted and the other blocks as
schematics. It never fits on the load step with which the model is then
compared. The block runs and the parameters taken from each are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Run
     - Block and stimulus
     - Parameters
   * - pass_dc
     - pass_array on abl_mirror, VOUT at 1.2 V, gate drive swept 0.2 to
       1.6 V with VR on VG
     - PASS_IS, PASS_VTH, PASS_SLOPE (1 uA to 40 mA), DIODE_RATIO and
       REPLICA at 20 mA
   * - buffer_dc
     - ecm_buffer with VG and VR held 0.9 V below VIN, abl_mirror fed 0,
       2 and 10 uA, FB swept 0.5 to 0.7 V
     - FB_BALANCE, GM_VOLTS, GM_OHMS, PULL_DOWN and PULL_UP read 50 mV
       from balance, I_FIXED, I_SHUNT
   * - buffer_ac
     - the same, FB at each balance point, 1 kHz to 1 GHz
     - POLE_1UA and POLE_EXPONENT from the half-power frequency
   * - ladder_ac
     - fb_ladder from VOUT to FB, the buffer as load, 1 Hz to 100 MHz, then
       the 1.8 V range at DC
     - TAP_12, FF_GAIN, TAU_FF, TAP_18
   * - gate_tran
     - pass_array, ecm_buffer, abl_mirror and the route loads, VG and VR
       ramped in 10 ns over the drive swing of the step
     - C_GATE and C_REPLICA from the charge
   * - mirror_tran
     - abl_mirror, replica current stepped from 10 uA / REPLICA to 20 mA /
       REPLICA in 100 ns
     - BOOST_DIRECT, BOOST_FILTERED and TAU_FILTER

The bench then steps the load from 10 uA to 20 mA and back with 100 ns
edges, on the 1.2 V range at 20 mOhm, both in Icarus on the fitted model and
in ngspice on the whole regulator as the load-step deck runs it. It prints
the undershoot of both, the settled output error of both as the load-step
deck defines it, their undershoot difference against the transistors
(``undershoot_error_pct``) and every fitted parameter. It exits non-zero
when a run, a file or a fit fails.

4. Results
==========

The figures below were printed by ``signoff sim signoff/belay_rail.toml
model --corner typ -j 1 --out build/model_typ`` on commit 7636864, with
a fixed tail of 1 uA, 0.22 pF on VR and 1.7 pF in the mirror filter. The
transistor figures come from the extracted core with the other blocks as
schematics. The parameter defaults of the model are this run's fit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Undershoot, 10 uA to 20 mA
     - 40.77 mV
     - 38.99 mV
   * - Settled output error
     - 1.481 %
     - 1.415 %
   * - Undershoot difference
     - 4.58 % (limit 20 %)
     -

The same bench was run once at the other two corners, outside the row, with
``--corner slow`` and ``--corner fast``, on an earlier circuit with a
1.2 pF filter, 0.3 pF on VR and a fixed tail of 0.8 uA.
The model's undershoot was 38.6 mV against 35.6 mV at the slow corner
(8.31 %) and 53.9 mV against 54.5 mV at the fast corner (0.95 %). On that
filter the typical figures were 43.52 mV against 42.41 mV (2.63 %).

With the fit of commit 3a2cebd, whose fixed tail was 0.8 uA, the model's
static output was low by 2.5 mV at 10 uA and by 1.9 mV at 1 mA against the
operating points of the ``sense`` bench (1.2034 V and 1.1974 V), because
the gate shunt is taken at its limit current at every drive. This was not
repeated on the present fit. The
1.8 V range uses the feed-forward fit of the 1.2 V range. The model has no
dropout region, so it holds only while VIN stays well above VOUT.

5. Planted fault
================

``tests/faults/replica_width.patch`` enters M55 1.2 um wide in place of
1.8 um. The figures of this section were taken on the earlier circuit with
the filter of 1.2 pF, 0.3 pF on VR and a fixed tail of 0.8 uA. In
the model bench at the typical corner the fitted REPLICA moved
from 2022 to 2963, the model's undershoot from 43.5 to 54.0 mV and the
transistors' from 42.4 to 52.4 mV (difference 3.07 %). The undershoot row
misses at the fast corner (63.1 to 66.2 mV over both ranges and both ESR
values) and holds at the typical (at most 53.0 mV) and slow (at most
47.3 mV) corners, in ``signoff sim signoff/belay_rail.toml loadstep
--corner typ,slow,fast`` on a patched copy. In the CI run of commit
7636864, on the present circuit, signoff's fault check caught it by the
undershoot row with up to 63.8 mV at the fast corner (4 of 12 runs over the
limit).
