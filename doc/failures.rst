=============================
belay-rail design failures
=============================

1. First circuit
================

Each failure met while the first circuit was brought up is noted with its
cause and fix. The figures come from schematic simulations at the typical
corner unless a corner is named.

1.1 Bias loop reversed at 20 mA
-------------------------------

The bias loop measured negative at DC with the main loop held. The NMOS loads
of 5 um by 10 um needed 1.23 V of gate drive at 13 uA, which left the FB-side
input device with 0.18 V across it, so extra tail current went to the other
side. The loads were widened to 20 um by 2 um, which keeps both input devices
saturated down to the slow corner.

1.2 Main-loop margin of 5 degrees at 1 mA
-----------------------------------------

The resistive shunts at VG and VR (1.5 MOhm) carried as much current as the
diodes at 1 mA. The shunt current at VR adds to the pull-down that the
first stage must supply, so the bias-loop gain reached 0.93 and the main loop
crossed over near its gate pole. The resistors were replaced by diodes of
5 unit fingers whose current is limited to 50 nA, which keep the light-load
resistance below 1.5 MOhm and vanish from the loop above about 100 uA.

1.3 FB coupled to the tail
--------------------------

The main-loop margin found by Tian's probe was 25 degrees lower than with
the feedback node driven from an ideal source. The tail node swings with the
bias loop and couples into the 400 kOhm feedback tap through the gate
capacitance of the input device. The feed-forward capacitor across the upper
ladder was raised from 0.5 pF to 3 pF, which lowers the tap impedance at the
crossover and adds phase lead. With 0.5 pF the 1.8 V range, whose divider
passes only a third of the output, undershot by 56 mV; with 3 pF it undershoots
by 31 mV.

1.4 Bias loop near 0 dB above 10 MHz
------------------------------------

With the main loop closed the bias loop peaked at 0 dB near 20 MHz. The
pull-up path through the PMOS mirror lags the direct pull-down, so the two
stop cancelling at high frequency. A 0.3 pF capacitor on VR rolls the replica
node off there.

1.5 Voltage injection alone misread the main loop
-------------------------------------------------

A loop gain taken from voltage injection at FB alone gave 28 degrees where
the two-run probe gave 5, because the load side of the break (the input
device's gate) carries the tail signal back. The stability bench uses both
runs of Tian's method.

1.6 Floating tap after the nominal taps were moved
--------------------------------------------------

The untrimmed taps were moved one unit down to centre the load-regulation
window. The string names tap 333 FBN, so the new selector list created an
unconnected net ``tap[333]``, and every operating point of the regulator
failed. The selector now lists FBN in that place.

1.7 Rail droop at the slow corner
---------------------------------

With a 20 nA feed the local rail fell from 1.77 V to 1.46 V when all code lines
switched, and a range change then settled to a wrong tap (37 % ratio error in
the block bench). The feed device was shortened to 100 um, which gives about
60 nA at 2.0 V and -40 C, and the rail capacitor stays at 2 pF so that the rail
still rises within about 60 us at power-up.

1.8 Detector oscillation at the threshold
-----------------------------------------

At the slow corner the first detector inverter drew more crossover current
than the rail feed supplies, so the rail and the detector output fought each
other near the VDDL threshold and the transient stopped with a time step too
small. The inverter devices were made 20 um long.

1.9 Shifters left unforced at power-up
--------------------------------------

During the VIN ramp the detector's 40 nA pull-up lagged the rising rail, so
the detector reported VDDL as present while it was 0 V. The shifters were not
forced, one of them selected a wrong tap, and the output stayed at 0.57 V. A
0.2 pF capacitor from the rail to the detector node lifts it with the rail.

1.10 Operating points with floating hold nodes
----------------------------------------------

With SAMPLE low the comparator's hold capacitors have no DC path, and many
operating points of the whole regulator failed to converge. The benches give
those two nodes a nodeset at 0.6 V. The start-up bench instead starts from the
all-zero state, since every supply there starts at 0 V.

1.11 Operating points lost at scattered points
----------------------------------------------

In the first sign-off run 28 of 108 runs had no operating point, at scattered
loads, ranges and corners, the typical 1.8 V load step among them. Every node
read NaN after gmin and source stepping, and single cures (a nodeset on the
output and FB, ``noopiter``, a stronger gmin, KLU, a ramped transient start)
each mended some decks and broke others. With plain resistors in place of the
string the same decks converged in 5 s. The r3_cmc model saturates its body
current when a Newton step puts kilovolts across it, so a tap thrown far from
its value stops conducting, its internal node goes singular and NaN spreads.
Three faults of the set-up let such steps happen. The comparator hold nodes
and the selector nodes between off switches see only junction leakage. The
ideal current load pulled the unpowered output far below ground. Newton's
first iteration from zero moved every tap at once. The benches now draw the
load through an electronic load that stops sinking below about 50 mV, as a
real one does, the sign-off options carry ``rshunt=1e12`` (1 pS on every node,
under 0.1 % on the output) and ``noopiter``, and gmin stepping starts from
nodesets at the ideal string ratios, written by ``benches/start.py``. No
device was changed. Thirteen decks that had failed under one start or another
converged in 3 to 6 s, at the three corners and the fast process at 2.0 V.

1.12 Detector pull-up drained its own node
------------------------------------------

With VDDL held at 0 V the detector reported VDDL as present from about 25 to
60 us after the start of the input ramp at the typical corner, and from 58 to
88 us at the slow corner. The 1000 um pull-up with its gate on GND holds about
1.5 pF under its gate, and part of its channel charge was drawn from sense as
the rail rose. That charge far exceeded what the 0.2 pF capacitor of 1.9
supplies, so sense fell to 0.1 V and recovered only through the few nA of the
same device. The shifters were unforced meanwhile, one latch node sat at
0.5 V, and the crossover current of the code-line drivers held the rail at
1.8 V instead of 3.2 V. When sense crossed the first inverter's threshold at
62 us, the transient stopped with a time step too small. The pull-up's gate
now sits on clamp[0], one clamp diode above GND. A 300 um device then gives 12
to 42 nA over the corners with under a third of the gate area and a lower
overdrive, and sense follows the rail at every corner.

1.13 Forced shifter fought its own input
----------------------------------------

On the 1.8 V range SEL18 rises with VDDL. From about 0.45 V its shifter's
input device pulled sb low while MN_FORCE still held sa low, because the
detector releases only near 0.7 V. Both cross-coupled loads conducted from the
rail for about 2 us, the rail fell from 3.2 V to 2.3 V, and the transient
stopped with a time step too small. The true input of every shifter is now the
internal node in_t, made by a second minimum inverter on VDDL, and MN_HOLD
holds in_t low while the bits are forced. The fight is fed from VDDL instead,
and the rail only supplies the flip itself after the release, which pulls it
down by up to 1 V at the typical corner.

1.14 Start-up bench began with a charged output
-----------------------------------------------

ngspice loads a nodeset as an initial value when a transient runs with uic, so
after the fixture gained its nodesets on VOUT and FB the start-up bench began
with the output at its nominal value. The string nodesets now sit in
benches/start.inc, which only the benches with an operating point include. The bench now sets those nodes and the
two hold nodes to 0 V with ``.ic``, which takes precedence over a nodeset. The
bench also took the settling time from the last crossing of the 2 % band in
either direction, so an output that left the band for good read as settled.
This hid a miss at the fast corner at 10 uA with VDDL late, where the output
stays about 3 % high. The time is now the last entry into the band, and an
output that is outside the band at the end of the run reads as the whole
600 us. Once the circuit was mended (1.12 and 1.13), a few runs still stopped
with a time step too small where shifter and comparator latches flip on nA
nodes as VDDL ramps, so the bench uses the tolerances of the fb_ladder block
bench.

1.15 Trim operating points in NaN
---------------------------------

With only VOUT and FB given a start, the trim bench still ended in NaN on
every node in typ sample 30002 of seed 3, and the samples that converged
needed one to eight minutes of gmin stepping for each operating point. The
comparator's hold nodes float while SAMPLE is low. Only gate tunnelling and
junction leakage set them, near 0.95 V, so Newton saw a conductance in the
femtosiemens range there and diverged from any other start. The bench now
holds SAMPLE high through the operating point of each run and releases it
10 us later. It starts every tap at its ideal ratio, and the level shifters,
the detector, the local rail and the comparator latches at the levels of the
run's own pins. The hold runs set their supplies and code by alterparam and
reset, which keeps the sample's draw. Each operating point now converges
directly in about 5 s.

1.16 Time step collapse at the comparator strobe
------------------------------------------------

Typ samples 3 and 4 of the sign-off run stopped with a time step too small
at 217 us and 67 us, both on a rising CMP_CLK edge. Rerun by hand with the
same draws, each stop fell 12.9 ns after a CMP_CLK edge, when clki rose, or
147 ns after it, when clki fell at the latch reset. The clki driver switched
the tail and the five precharge devices within 0.1 ns. The input pair
(4 um by 30 um) then formed its whole channel at once, and the model's drain
share of that charge lifted the side nodes to 2.07 V, 0.87 V above VDDL,
until the drain junctions of the precharge devices conducted. Newton failed
within that step and did not recover at any smaller one. The clki driver was
made weak (0.15 um wide, 2 um long for the pull-up and 12 um for the
pull-down), so clki rises in about 10 ns and falls in about 20 ns, and the
side nodes peak at 1.53 V. A 2 um pull-down still gave a 2 ns fall, and typ
sample 10003 stopped at a latch reset. The block bench still makes every
decision right with the same kickback (31 uV), and its idle current rose
from 0.9 to 2.5 nA by the gate leakage of the longer pull-down.

The bench had fed the logic pins through 10 ns ramps with no route load, its
bridge read levels between 0.5 and 0.7 V as unknown, and CMP_OUT drove
nothing. The pins now get 0.2 ns edges and 20 fF routes, the bridge has one
threshold at VDDL / 2, and CMP_OUT drives a flip-flop input.

1.17 First trim decision during the hold kick
---------------------------------------------

In typ sample 1 of the sign-off run the output still moved 15.4 mV in the
last 5 us before the first decision, and sample 30001 of seed 3 moved
15.7 mV in the same way. The cause was the first SAMPLE edge, not the slew of
a downward move. The hold capacitor had settled near 0.95 V, and when its
switch closed it put about 0.35 pC into the FBN tap. FB jumped by 76 mV and
VOUT fell by 16 mV, which took about 15 us to recover, while a trial tracked
for only 12.5 us. A trial now lasts three clock periods (75 us). SAMPLE rises
half a period after the code update and falls at the end of the second
period, and CMP_CLK is high for the second half of the third. The output
therefore has 50 us from each code update to the hold instant. The search
order and the inverted code[4] are unchanged, and a search takes 375 us.
With the hold nodes left at 0.95 V the first decision now sees 0.2 uV of
motion.

1.18 Operating points still lost on the 1.8 V range
---------------------------------------------------

After 1.11, five of 87 runs of the plain benches still had no operating
point: the typical corner at 100 uA and the fast corner on the 1.8 V range,
in the stability and load-step benches. Only the string and FB started near
their values. The selector nodes, the shifters, the detector, the local rail,
the comparator and the buffer all started from 0 V, so the first Newton step
still moved the rail by 3 V and the pass gate far enough that the pass device
carried amperes, and gmin stepping from that state failed in the same way as
before. ``benches/start.py`` now writes a start for every node that is not a
device's own: the selector nodes at the taps that the idle TRIM pins pick,
the shifters and code lines at the run's range, the rail, clamp and detector
at their levels for the run's supplies, the comparator with SAMPLE and
CMP_CLK low, and the buffer and mirror at a load of a few mA. Newton then
converges from the start, and ``noopiter`` was dropped from the sign-off
options. No device was changed. Every run of the stab, loadstep, quiescent,
psrr, dropout, linereg and sense benches has an operating point at the
typical, slow and fast corners (``signoff sim`` of each bench, schematic,
2026-12-24).

1.19 Sampling switch leaked out of the nominal tap without VDDL
---------------------------------------------------------------

At the fast corner, 10 uA, 1.2 V range, with VDDL 200 us late, the output
stayed 2.9 % high to the end of the start-up run. The comparator's INP
sampling PMOS had its n-well on VDDL. With VDDL at 0 V and INP at 0.6 V, its
source junction to the well was forward biased, and about 50 nA left the
nominal tap FBN, which is also a tap of the string that sets FB. The PMOS
sampling switches now have their wells on their own inputs, INP and INN, so
the junction never conducts. The same case settles in 27 us (``signoff sim``
startup, fast, schematic, 2026-12-24).

1.20 Output overshoot after a late selector at the slow corner
--------------------------------------------------------------

At the slow corner (2.0 V, -40 C), 10 uA, 1.2 V range, with VDDL 200 us
late, the output rises to 1.249 V at about 68 us and is still 1.236 V, 3.0 %
high, at the end of the 600 us start-up run (``signoff sim`` startup and a
rerun of the same deck with probes, schematic, 2026-12-24). The local rail
is charged by about 90 nA into about 3 pF and passes 1 V only 45 us after
the input ramp starts. Until then every selector switch is off, and FB
floats, held to VOUT by the 3 pF feed-forward capacitor. The loop therefore
holds VOUT at 0.588 V, near VREF, with the pass device off. When the rail
passes about 1.06 V the selector conducts weakly, the loop sees half of the
output, pulls VG down to 0.86 V and charges the output with tens of mA; the
pull-up of VG at 10 uA stops that late, and with 10 uA of load and the pass
device off nothing discharges the 470 nF afterwards. The same stall happens
with VDDL on time; a probe rerun of the same deck with VDDL on time settled
at 100 us without the overshoot, so the margin of that case is small too.

Attempts so far: (1) the sampling-switch wells of 1.19, which mended the fast
case and left this one; (2) a rail feed four times as strong (0.3 um by
25 um, about 350 nA at the typical corner). The rail then passes 1.3 V at
25 us, the overshoot falls to 1.235 V (2.9 %) and the output enters the
2 % band only near 480 us (probe rerun of the same deck with the changed
feed, schematic, 2026-12-24). That costs about 0.27 uA of quiescent current at
the typical corner and leaves the stall and the slam in place, so it was not
kept. (3) A smaller rail capacitor (0.5 pF) with the feed at 0.3 um by
50 um still overshot to 1.233 V: a faster rail shortens the stall but not
the slam, whose cause is the loop's slew after a large step, with about
30 mA through the pass device when the selector arrives and a slow pull-up
of VG at light load.

(4) A soft start of the reference inside ``ecm_buffer``: VREF reached the
input pair through 3 MOhm (rhigh, 0.5 um by 1020 um) with 5 pF (cmim) to
ground. All 24 start-up runs were then met in a ``signoff sim`` of the
startup bench at the three corners (schematic, 2026-12-24), the worst at
246.75 us (slow, 20 mA, 1.8 V range, VDDL late), but only because the filtered reference was still rising when
the selector came up (0.49 V at 45 us at the slow corner, where the rhigh
is high, in a probe rerun of that deck), and the main loop lost up to 33
degrees (1.21). It was withdrawn.

Status: met. In the full sign-off run of 2026-12-25 with the changes of
1.23 (4.5 pF feed-forward, 100 nA gate shunts) and the drawn core extracted,
the same case settles at 65.1 us, and all 24 start-up runs are met, the
worst at 256.9 us (slow, 20 mA, 1.8 V range, VDDL late). Which of the
changes cured it was not isolated.

1.21 Soft-start node coupled the tail into the reference input
--------------------------------------------------------------

With the soft start of 1.20 in place, the full sign-off run (schematic,
2026-12-25) gave a main-loop margin of 40.9 degrees at fast, 20 mA, 1.2 V
range, and 13.3 degrees on the project's mid-load row at fast, 1 mA, where
the next run without it gives 45.9. The stab deck at typ, 1 mA, 1.2 V
range, 20 mOhm, rerun by hand, gave 30.5 degrees with the filter and 52.0
degrees with the 3 MOhm replaced by 1 kOhm. The tail swings with the bias
loop, and the input device's gate capacitance couples it into the filtered
node, as it did into FB in 1.3. An ideal 20 pF, 50 pF and 1 nF at the filtered node
gave 46.8, 49.6 and 51.4 degrees, so no capacitor that fits the block makes
the node stiff enough. The soft start was removed and the reference input
is again driven directly from VREF.

1.22 Trim sample stalled in the co-simulator
--------------------------------------------

In the full sign-off run of 2026-12-25, typical sample 5 finished its search
at 420 us and then stopped using CPU time. A backtrace of the stalled
ngspice showed both threads of the Icarus shim waiting on their condition
variables, one in ``cr_yield_to_sim`` and one in ``run_vvp``: a wake-up was
lost in the hand-over, and the run would have waited until the 45-minute
limit. Four reruns of one sample's deck on an idle machine never stalled
and gave the same trimmed output, 1.19634 V, to the last digit. The trim
bench now watches the CPU time of its ngspice and, after a minute without
any, ends the run and starts the same deck again, at most six times. The
deck and its seed are unchanged, so a rerun gives the figures of an
undisturbed run. Every restart is printed in the sample's command log, and
a sample that stalls six times fails. In the next full run, with eight
samples sharing the cores, 8 of the 24 samples stalled once and each gave
its figures on the second run.

1.23 Phase-margin budget of 55 degrees not reached on the schematic
-------------------------------------------------------------------

The plan's design budget asks for 55 degrees at every stab point before the
core is drawn. The full sign-off run of 2026-12-25 (schematic) gave 45.9
degrees at fast, 1 mA, 1.2 V range and 51.5 degrees at typ, 10 uA. The
attempts below were stab decks of that run rerun by hand with one change
each, at fast 1 mA, fast 5 mA, typ 10 uA (all 1.2 V range, 20 mOhm) and
slow 20 mA on the 1.8 V range, with the load regulation from the ``sense``
deck at typ.

.. list-table::
   :header-rows: 1

   * - Change
     - fast 1 mA
     - fast 5 mA
     - typ 10 uA
     - Load regulation
   * - none
     - 45.9 deg
     - 52.6 deg
     - 51.5 deg
     - 0.97 mV/mA
   * - (1) bias-loop mirror 2:1
     - 51.8 deg
     - 54.1 deg
     - 51.9 deg
     - 1.11 mV/mA
   * - (1) bias-loop mirror 3:1
     - 41.4 deg
     - 51.5 deg
     - 51.1 deg
     - 0.86 mV/mA
   * - (2) beta 0.85
     - 32.8 deg
     - 45.4 deg
     - 39.0 deg
     - 0.60 mV/mA
   * - (3) feed-forward 4.5 pF
     - 50.3 deg
     - 53.7 deg
     - 53.3 deg
     - 0.97 mV/mA
   * - (3) 4.5 pF, gate shunts at 100 nA
     - 49.4 deg
     - 53.2 deg
     - 61.6 deg
     - 0.97 mV/mA
   * - (3) mirror 2:1, 6 pF
     - 56.1 deg
     - 52.0 deg
     - 55.4 deg
     - 1.11 mV/mA

The mid-load margin is set by the gate pole, which the M50 diode sets in
proportion to the load, against a crossover that the bias loop raises with
the tail current. Only a weaker bias loop reaches 55 degrees at 1 mA, and it
costs load regulation that the typical output-error row (1.27 % against
1.5 %) cannot spare. The feed-forward capacitor of 4.5 pF and gate shunts
of 100 nA were kept, which raise the worst point by 3.5 degrees and the
light-load point by 10 degrees with the load regulation unchanged. The
budget is missed by about 6 degrees at fast, 1 mA, on the schematic. The
rows themselves (45 degrees) are met.

1.24 Load regulation target of 0.3 mV/mA not reached
----------------------------------------------------

The target is 0.3 mV/mA on the 1.2 V range at typ; the ``sense`` deck of
2026-12-25 (schematic) gives 0.97 mV/mA, 1.2041 V at 10 uA and 1.1847 V at
20 mA. At heavy load the first stage must steer a fixed fraction of its
tail, about a fifth, to the gate, and that takes an input offset of about
10 mV at FB between 10 uA and 20 mA. The attempts of 1.23 show the trade: a beta of 0.85
reaches 0.60 mV/mA and costs 13 degrees at fast, 1 mA and 12 degrees at
typ, 10 uA; a 3:1 bias-loop mirror reaches 0.86 mV/mA and costs 4.5
degrees. No change tried reached the target while keeping the margin rows,
so the design keeps 0.97 mV/mA.

1.25 Hold run without an operating point at the slow corner
-----------------------------------------------------------

In the full sign-off run of 2026-12-25 (drawn core extracted), slow sample
2 finished its search with code -1 and then stopped in the operating point
of the first hold run (2.0 V, -40 C): gmin and source stepping failed, with
the r3_cmc units of the string reported beyond vmax. Rerun by hand as an
operating point alone, the sample converges at 27 C at 2.0 V and at 3.3 V,
and at -40 C with the pins 10000, 00001, 01111 and 00000, but not with
11110 or 11111. Attempts that did not cure it: (1) nodesets on every
selector node at the tap that the held code picks, (2) the rail nodeset at
VIN - 0.22 V instead of VIN - 0.05 V, (3) an operating point at 27 C before
the one at -40 C in the same process, (4) ``noopiter``, (5) 200 gmin steps.
The other 23 samples were within 10.75 mV. The cause and the fix are given
in 2.8.

2. Stress and trim after the drawn core
=======================================

These failures were found by the runs of doc/verification.rst (crossings,
stress and the 32-sample trim) and mended on 2026-12-25. Figures of the
drawn cells come from their extraction, the other blocks are schematics.

2.1 Pull-downs overstressed in a range change to 1.2 V
------------------------------------------------------

``make stress`` put 3.600 V between gate and drain of the buffer's VG and
VR pull-downs (``XMD``, ``XMDR``) at the fast corner and at ss_cold, 3.358 V
on the abl_mirror NMOS below the PMOS diode and 3.489 V on M55 (fast). The
pass device cannot sink, so after SEL18 falls the loop holds VG and VR at VIN
until the load has discharged the output, while node B and ISENSE sit near
0 V. Cascodes ``XMCG``, ``XMCR`` and ``XMCU`` now sit above the pull-downs
and the pull-up driver on a bias CB of three diodes fed with 100 nA from
IBIAS, ``XMCN`` on TAIL above the abl_mirror NMOS, and ``XMCS`` with its gate
at ground in series with the ISENSE input, which holds ISENSE near 1 V while
VR is at VIN. The worst of these devices is now 2.63 V (M55, fast).

2.2 Output error after the cascodes
-----------------------------------

With cascodes on ``XMD`` and ``XMDR`` alone on a two-diode bias, VOUT fell a
further 5.6 mV at 20 mA at the fast corner, because the pull-downs lost the
current that their high drain voltage had given them. A matching cascode on
the pull-up driver (``XMCU``) kept the drains of ``XMD`` and ``XMU`` equal
and cut the fall to 3.5 mV, with the typical error at 1.465 %. A third bias
diode raised both drains to about 1.45 V and gave 1.398 % at typ
(``signoff sim signoff/belay_rail.toml loadstep --corner typ``, extracted
core), against 1.255 % before. The margin to the 1.5 % row is 0.10 %.

2.3 Operating point lost on the new cascode nodes
-------------------------------------------------

After the cascodes were added, stab points on the 1.8 V range (fast 20 mA
with both ESR values, typ 100 uA) and, with a two-row drawing of the buffer,
the typical 1.8 V loadstep and quiescent decks gave NaN on every node. CB,
its diode nodes and the cascode sources started at 0 V, so the cascodes
started cut off. The start include now sets them near their levels at a few
milliamperes. The two-row drawing was withdrawn in favour of one drive row.

2.4 Buffer layout with diodes in shared diffusion
-------------------------------------------------

The three bias diodes drawn as one multi-finger device failed DRC (M1.b and
M2.d, two places each), because each diode's Metal1 strap came within
0.18 um of the next finger's gate contact. They are drawn as three
single-finger devices.

2.5 Trim moved the output away from 1.2 V
-----------------------------------------

``make trim32`` (typ, seed 1) left 20 of 31 samples farther from 1.2 V than
untrimmed, with a signed sigma of 5.16 mV. The comparator alone, swept for
its trip point in 11 mismatch samples, had 1.73 mV RMS input offset. With
mismatch on one device group at a time, the precharge devices (0.13 um2)
gave 3.0 mV RMS, the latch 0.96 mV, the input pair 0.43 mV and the switches,
hold capacitors and buffers at most 0.14 mV. The 4 um by 30 um input pair had
little gain, and its 1.8 pF of gate cut the held difference to 0.59 when the
tail turned on, while the precharge devices still conducted during the slow
clock hand-over. The pair is now 30 um by 4 um (the same 120 um2), the latch
devices 16 um2 and the precharge devices 4 um2, which gives 0.62 mV RMS over
8 samples. ``make trim32 JOBS=2`` then gave 32 of 32 samples, a signed mean
of -1.41 mV, sigma 1.58 mV and worst 5.27 mV, with 3 samples moved away
from 1.2 V.

The remaining bias is the search itself. The SAR keeps the highest code
whose output is still below the target, so the quantization error is up to
one step (3.6 mV) below 1.2 V rather than the half step of the budget. The
trimmed error stays within 5.27 mV of the 18 mV row, so the rounding is left
as it is.

At the fast corner the wider pair's gate leakage charges the floating hold
nodes by about 70 uV/us, and the SAMPLE edge hands about 2.6 fC back to FBN.
The block bench's kickback figure rose from 134 uV to 1697 uV there. The
kick comes 37.5 us before the decision, and the fast trim bench shows 5.5 uV
at the tap and 2.4 uV of motion, so it does not move a decision.

2.6 Trim sample stopped at the comparator's SR latch
----------------------------------------------------

Typical sample 10025 of seed 1 stopped at 317.636 us with a time step of
1.25e-19 s, 136 ns after the fourth strobe. The SR latch's ``srmidb`` floated
between two off NMOS and was pulled to -0.23 V. Minimum PMOS pull-ups now
hold both stack midpoints at VDDL while their set input is low, and the
sample completes at code +1 with 1.74 mV error.

2.7 Comparator latch metastable at power-up
-------------------------------------------

In the ss_cold quiescent run the comparator's output latch held q and qb at
0.61 V and drew 17.1 uA from VDDL. A reset NMOS now pulls qb low once CLK has
been low for about 15 ns, through a starved delay, after the SAR has read
the decision. The same run draws 1.21 nA, and a rerun with the q and qb
nodesets reversed settles to q at 1.32 V and qb at 8 nV.

2.8 Selector tree without a start at -40 C
------------------------------------------

The hold run of 1.25 was reproduced on 2026-12-25 with ``signoff sim
signoff/belay_rail.toml trim --corner slow --samples 2``, whose sample 2
held 11111, and the same operating point alone (-40 C, 2.0 V, pins 11111)
failed on the old ladder. Keepers alone, the feed gate alone, 1.5 um by
0.6 um switches alone, start values on the true inputs and start values on
the selector nodes at the ideal taps of the held code did not cure it. Start
values on the 62 selector nodes at their solved voltages (from a deck with
plain resistors in the string) did. The selector nodes float between off
switches while the rail and code lines are low during stepping, with almost
no leakage at -40 C, so the start of the tree is the likely cause. This
reading was not confirmed further. The smaller shifter loads of 2.9 cured
it alone. With the new ladder the point converges for 11111, 11110, 10000,
01111 and 00000, and both slow samples give a value (0.51 mV and 3.71 mV).

2.9 Thick-oxide overstress in fb_ladder
---------------------------------------

``MP_FEED`` had its gate at ground and carried 3.6 V. Four short clamp
diodes in weak inversion held the local rail at 3.394 V at ss_cold, and at
each SEL18 edge the load's gate capacitance kicked the released latch node
0.68 V below ground, which put 4.06 V across the loads and drivers. The feed
gate now sits on ``clamp[0]``. Three long diodes in moderate inversion clamp
the rail at 2.69 V (fast) to 3.13 V (ss_cold). Cross-coupled NMOS keepers,
loads of a third of the gate area and cascodes with their gates on VDDL
limit the dip to 0.11 V. The selector switches are 1.2 um by 0.6 um, and
the drivers and the detector are drawn at the rated lengths. The worst
fb_ladder device is now at 3.19 V (``make stress``, 2026-12-25). The rail at
the fast corner stays below the plan's 3.0 V, because a clamp without a bias
current cannot be both stiff and flat over the corners.

2.10 VDDL-good threshold below 0.7 V at the fast corners
--------------------------------------------------------

Against a fixed pull-up the release followed the NMOS threshold, from
0.38 V (ff_hot) to 0.67 V (ss_cold). ``MN_DET`` is now 0.3 um by 100 um
against a 1/120 copy of the top clamp diode and a copy of an NMOS biased at
FB, which grows at the fast and hot corners. The first attempt, a long
pull-up with 0.2 pF on the sense node, released 0.3 V late on the 2.4 V/ms
ramp (1.11 V at typ). The release is now 0.85 V (typ), 0.88 V (slow),
0.81 V (fast), 0.76 V (ff_hot) and 0.96 V (ss_cold), from the block bench
``blk_fb_ladder`` (schematic).

2.11 Trim search stopped with 0.6 um shifter inputs
---------------------------------------------------

With the shifter inputs ``MN_SHA`` and ``MN_SHB`` at 0.6, 0.65 or 0.7 um,
the trim search stopped at 180.012 us (time step too small, at the first
two-bit code step) in both samples at typ and slow. Gmin and tolerance
options did not change it, and a 10 ns maximum step avoided it. At 0.45 um
it passed. Cascodes with their gates on VDDL now carry the latch swing, so
the input devices see at most 1.33 V and stay at 0.45 um.

2.12 FB settling with half the rail feed
----------------------------------------

With a 0.3 um feed on ``clamp[0]`` (45 nA), the code-line charge at each
code step took the rail 30 us to restore. The ladder's settling grew from
16 us to 30 us at typ, and the ratio errors rose to 0.12 % (typ) and 0.42 %
(slow, 1.8 V range). The feed and clamp widths were doubled and the rail
capacitor raised to 4 pF, which gives 15.0 us, 0.026 % and 0.190 %. The
quiescent current rose from 3.87 uA to 3.97 uA on the 1.8 V range.

2.13 Trim hold runs started on the old rail level
-------------------------------------------------

In the full sign-off run of 2026-12-25, fast samples 3 and 7 stopped in the
operating point of their hold run (3.6 V, 105 C) with "timestep too small".
The trim bench still started the ladder's local rail at VIN - 0.05 V up to
3.1 V and its clamp nodes at quarter steps, the levels of the old clamp of
four diodes, while the new clamp holds the rail at 2.69 V there. The bench
now starts the rail at VIN - 0.1 V up to 2.8 V and the three clamp nodes at
a third, two thirds and five sixths of it, as the shared start include does.
``signoff sim signoff/belay_rail.toml trim --corner fast --samples 8`` then
gave all eight samples, the worst at 5.52 mV.

2.14 CI run over its time with a trim sample stalled six times
--------------------------------------------------------------

The CI run of 2026-12-25 on a clean clone of commit 76bdab0 took 33.7
minutes on 8 cores, 1907 s of it in the specification rows of belay_rail,
against 30 minutes allowed. The stage1_gain row added 24 stab runs, and the
cascodes, the ladder's keepers and the larger comparator added devices to
every deck. In the same run, typical trim sample 8 stalled in the Icarus
hand-over of note 1.22 in all six attempts, so the trimmed_error row had no
value and the run ended SIGNOFF FAIL. Its search transient had finished
each time (``search.txt`` reaches 420 us), so the stall falls between the
search and the hold runs, while the co-simulator is still loaded. The same
sample completed in the full sign-off run of the same day. Running the hold
runs in a second ngspice process without the d_cosim instance would take
the hand-over out of that step. It was mended instead by moving the logic to
Verilator (note 3.1).

3. Bias loop, co-simulation and string
======================================

The failures below were met while the bias loop was damped, the search
logic was moved to Verilator and the feedback string was redrawn. Figures
are from one-corner runs of ``signoff sim`` unless a run is named, with the
drawn core extracted and the other blocks as schematics unless a note names
the schematic core or a block alone.

3.1 Trim samples stalled in the Icarus hand-over
------------------------------------------------

The timing run before the change (typical corner, two samples, seed 1,
``-j 2``) stalled sample 10001 once in the Icarus hand-over of d_cosim and
took 7 min 57 s. trim_sar now runs as a Verilator library loaded by d_cosim
(``vlnggen``), which is stepped in the simulator's own thread. The bench no
longer reruns a sample. It fails one that gets no CPU time for 60 s. None of
the 20 Verilator samples run while the change was made (typ 12, slow 4,
fast 4) stalled.

3.2 Verilator library not built
-------------------------------

The first wrapper had no ``timescale``. Verilator stopped with TIMESCALEMOD
because trim_sar has one, yet vlnggen exited 0 and left no library. The
wrapper now has the same timescale, and ``make sar`` deletes the old library
first and fails unless a new one is written.

3.3 Power-up output of the Verilator logic
------------------------------------------

Verilator starts the flip-flops at zero, so code bit 4 is high from the first
time point until the reset pulse at 1 us, where Icarus gave X. d_cosim then
warned of an output scheduled with an impossible delay at 1.002 ns in every
analysis, and the bench's error filter stopped the sample. A delay of 2 ns
moved the warning but did not remove it from a deck whose first point fell
at 2 ns. The bench accepts this one warning at logic time 0 only. The glitch
adds about 330 time points to the search and changes no figure.

3.4 Cost of a trim sample
-------------------------

A typical sample took 232 s by hand: the search 150 s (9242 points, 4000 of
them at the 100 ns step limit) and two hold runs of 300 us, 38 s each. The
search's longest step is now 500 ns and the hold runs last 100 us in 1 us
steps, which takes 150 s a sample under signoff. The code and both errors
were the same at typ, slow and fast. The motion before each decision moved
by at most 0.5 %, FBN - TARGET at each decision by at most 0.4 uV, and every
hold run settled within 2 uV by 20 us.

3.5 Merged string runs of the summed length moved FBN by half a step
--------------------------------------------------------------------

The string was simulated alone at the typical corner with each run of units
between the selected taps drawn as one rhigh device of the summed length.
Every unit carries 80 Ohm of heads, worth 0.113 um of body, which the merged
run loses. Tap 332 moved by +0.151 %, tap 221 by -0.097 % and FBN by +0.535
of a step, which cancels the half unit of RV-16. Over 30 mismatch seeds FBN
moved +0.82 of a step on average, because the kit's mismatch draws have a
mean of one sigma and a short unit moves about 2 % against 0.1 to 0.2 % for
a long device. Each merged run is now 0.113 um per merged joint longer, and
31 more units are kept above the 1.2 V window so that FBN has equal unit and
merged lengths on both sides. Every tap is then within 0.005 % of its ratio
at typ, and FBN moves +0.135 of a step over the same 30 seeds.

3.6 Typical output error raised by the redrawn string
-----------------------------------------------------

The output error at typ, 200 mOhm, 1.2 V range rose from 1.397 % to
1.423 %. A string-alone operating point with ``rshunt=1e12`` puts tap 332 at
-0.040 % on the old string and -0.014 % on the new one, so the 1 pS on each
of the old string's 665 nodes had raised the output by the difference. The
new figure is the nearer one to the circuit, and it leaves 0.077 % to the
1.5 % row.

3.7 Slow start-up stopped at the VDDL-good flip
-----------------------------------------------

With the redrawn string, the start-up run at the slow corner, 20 mA, 1.8 V
range and VDDL late stopped at 232.84 us with a time step of 1.25e-19 s
(``trouble with node "vin"``). The old string passed the same point at
264.25 us. Splitting the top merged run into two devices passed it at
265.64 us, and so did splitting all three runs, but the stop moved with the
step sequence and not with the string. A rerun that saved every node showed
the detector's ``good`` node rising 0.37 V in 0.15 us at the stop, while
``sense`` and the rail moved slowly. That node has only the gates of the
second inverter and the drains of the first, 0.3 um by 20 um devices, and
is pulled by the Miller charge of ``bad`` on the twelve hold and force
gates. A 20 fF MIM capacitor (CGOOD) on ``good`` gives it an edge the
simulator follows. The same deck then settled at 266.9 us.

3.8 Larger VR capacitor against the bias-loop peak
--------------------------------------------------

Raising CVR from 14 um to 28, 42 and 56 um sides raised the bias loop's gain
margin at the slow corner, 20 mA, from 2.1 dB to 4.6, 7.1 and 8.3 dB
(schematic core). The main-loop phase margin at slow, 5 mA, 20 mOhm fell to
47.1 and then 45.7 degrees, because the pole at VR moves down with the load
and lands on the main loop's crossover at 5 mA. The change was dropped and
the filter was placed in the mirror.

3.9 Mirror filter near the main loop's crossover
------------------------------------------------

A filter on all five output fingers of the mirror, 200 kOhm with 0.8 pF
(about 0.9 MHz), left 46.0 degrees of main-loop margin at 5 mA, and 100 kOhm
(about 1.8 MHz) left 45.2 degrees at 5 mA and 49.5 degrees at 20 mA. The
filter's pole and zero then sit in the main loop near its crossover. The
pole must lie well below the crossover, or only part of the boost may pass
through the filter.

3.10 Whole boost behind a 0.3 MHz filter
----------------------------------------

All five fingers behind 200 kOhm and 2.4 pF gave 14.7 and 20.9 dB of gain
margin with 54 and 58 degrees of main-loop margin, but the typical
undershoot rose to 76 to 80 mV (schematic core) against the 60 mV row,
because the tail current grows back only after the filter. Part of the
mirror was kept direct.

3.11 Three filtered fingers against the fast undershoot
-------------------------------------------------------

Three of the five fingers behind 200 kOhm and 2.4 pF gave 10.5 to 10.8 dB of
gain margin in 8 slow samples and 51.8 to 54.3 mV of undershoot at typ, but
68.3 and 69.6 mV at the fast corner and 20 mOhm, over the 60 mV row. Two
filtered fingers behind 1.2 pF gave 56.0 mV there and 6.96 dB of gain margin
at worst (slow, 20 mA, 200 mOhm, 8 samples). That is the best figure found
that meets both rows, and the plan's budget of 10 dB is not reached. A
large-signal bypass across the filter resistor was not tried.

3.12 Crossing on a swept point missed by the gain-margin measure
----------------------------------------------------------------

The gain-margin measure skipped a crossing of the negative real axis that
fell exactly on a swept frequency. A known-answer test of a loop at -0.5 on
a swept point found it. A swept point whose imaginary part is exactly zero
now counts as a crossing too.

3.13 Typical 1.8 V operating points stopped after the mirror filter
-------------------------------------------------------------------

The first CI run with the bias filter and the redrawn string (commit
3d38b28, 18.6 minutes) found no operating point for the loadstep and
quiescent decks at typ on the 1.8 V range, and the faults check then could
not run the planted string fault, since the quiescent row already failed.
The filtered gate PG of the mirror had no start value, so Newton started it
at 0 V with the output fingers fully on. PG now starts beside PD in the
shared start include, and both decks converge.

3.14 Trim hold run stopped at the found code
--------------------------------------------

In the same run, fast sample 3 found no operating point in its first hold
run (3.6 V, 105 C), while its second hold run, at the nominal code,
converged. By hand the operating point at code +1 failed at 105 C and at
27 C, and at 3.3 V as well, while the one at code 0 converged by Newton
alone. With start values added for the selector trees and the mirror
gates, two of three fast samples still failed there. The hold run now
starts at the nominal code, whose operating point converged in every
sample that was run, reads the untrimmed output at
100 us, switches the TRIM pins to the found code with 100 ns edges and reads
the trimmed output at 200 us. The bench fails a sample whose output moves
more than half a step in the last 5 us of either window. Typical and fast
samples 1 to 3 then all gave figures.

3.15 Trim code switch stopped at -40 C
--------------------------------------

The second CI run (commit a366581, 18.7 minutes) lost slow samples 2, 3 and
6, which stopped 46 ns after the TRIM pins switched to the found code in the
hold run (2.0 V, 1.08 V VDDL, -40 C) with a time step of 1.25e-18 s. A
100 ns longest step and 1 us pin edges did not help. With the start-up
bench's tolerances (``vntol=1e-9``, ``chgtol=1e-16``), which were set for
the shifters that flip on nA nodes, the same deck completed, and slow
samples 1 to 3 gave 0.51 to 2.62 mV. The hold run now uses them.

4. Model, trim logic and datasheet runs
=======================================

These notes come from the model bench, the logic and flow benches and the
datasheet runs at the typical corner, with the drawn core extracted and the
other blocks as schematics, unless a corner is named.

4.1 Replica current tied to the pass gate in the model
------------------------------------------------------

A model that drove the replica M55 from VG gave 88 to 105 mV of undershoot
against 42 mV on the transistors. In a transistor run VR stood at 0.60 V of
drive against 0.47 V on VG 0.4 us after the step, and I55 overshot to
36 uA. VR carries 0.34 pF against 5.85 pF on VG, so the tail grows before
the pass gate does. The model now carries VR as its own node, driven by the
same buffer current.

4.2 First-stage pole taken as proportional to the tail
------------------------------------------------------

The buffer's pole sits near 0.6 MHz at 1.35 uA of tail, 3.3 MHz at 6.3 uA
and 8 MHz at 25.6 uA. A pole proportional to the tail made the model far
too slow at light load. It is now fitted as a power of the tail (exponent
0.81).

4.3 No hard slew limit in the buffer
------------------------------------

The buffer's gate current keeps rising far outside the error that a load
step reaches (26 to 37 uA between 25 and 100 mV from balance at 26 uA of
tail), so a limit read at the end of a wide sweep overstated the slew. The
pull-down and pull-up limits are read 50 mV from balance, and the model
drives the gate with a tanh of the error between them.

4.4 Half-width replica lost the operating point
-----------------------------------------------

A replica fault with M55 at 0.9 um in place of 1.8 um gave 57.5 to
76.6 mV of undershoot, but both typical 1.8 V runs lost their operating
point, the r3_cmc trap of notes 1.11 and 1.15. A run without a value
would not count as a caught fault, so the planted fault enters M55 at
1.2 um, where every corner converges.

4.5 Route violations not read by the flow bench
-----------------------------------------------

The first run of the flow bench exited 1 with "the detailed route log holds
no violation count", because the pattern of the router's count was anchored
to the end of the log rather than to the end of a line. It now matches
line by line, and a test covers a log whose last count is not its last
line. One violation stayed from the third to the tenth iteration of the
detailed router and cleared at the eleventh.

4.6 Range change from an operating point at 20 mA
--------------------------------------------------

On the 1.8 V range at 20 mA the operating point turned to NaN on every node
from the shared nodesets, so the range bench starts every run at 10 uA and
ramps the load in 1 us. With a 10 ns SEL18 edge, the 1 mA downward change
stopped at the edge with a time step too small in the SEL18 shifter. The
bench uses the start-up bench's tolerances and a 100 ns edge.

4.7 Bias-loop margin in mismatch at the fast corner and 1 mA
------------------------------------------------------------

The mismatch rows of the bias loop ran at 20 mA and 200 mOhm, while the
least nominal gain margin had moved to the fast corner at 1 mA and
20 mOhm (6.25 dB). Eight samples there gave 5.88 to 6.90 dB and a least
distance from -1 of 0.492 to 0.546, below the project's 6 dB and 0.5. The
following filter capacitors were tried, with the two filtered fingers and
200 kOhm kept, by ``signoff sim`` of the stab bench at the fast corner and
1 mA in 8 samples, and of the load step at the fast corner on the 1.8 V
range.

- 1.2 pF (28 um square), the previous design: 5.88 dB and 0.492 in
  samples, 55.8 mV of undershoot.
- 2.4 pF (40 um square): 6.46 dB and 0.524, but 63.3 mV of undershoot at
  20 mOhm, over the 60 mV row.
- 400 kOhm (two 68 um resistors) with 1.2 pF: the extracted mirror had no
  node PD, so no run gave a value. The cause was not looked into.
- 1.7 pF (34 um square): 6.13 dB and 0.506 in samples, 59.54 mV of
  undershoot at the fast corner and 59.63 mV at the ff_hot crossing, both
  at 20 mOhm on the 1.8 V range.

The mirror now uses 1.7 pF, and the rows ``gain_margin_bias_samples_fast``
and ``distance_bias_samples_fast`` hold the fast samples at 1 mA. The
undershoot row keeps less than 0.5 mV at the fast corner. A bypass that
lets a large step pass the filter was not tried.

4.8 Current efficiency against the undershoot
---------------------------------------------

At 20 mA the block draws 95 to 108 uA, where the stretch row of 99.7 %
allows 60 uA. The diodes M50 and M50r and the replica M55 each carry the
pass current divided by their ratio of about 2000, and the tail follows the
replica 2.4 times, so most of the draw scales with that ratio. The
following ratios were tried by narrowing M50, M50r, M55 and the dummies of
pass_array together, with ``signoff sim`` of the load step at the corners
named.

- 1.8 um, ratio 2000, the design: 99.46 % at worst (slow), 55.8 mV of
  undershoot (fast) with the 1.2 pF filter.
- 1.2 um, ratio 3000, with the 1.2 pF filter: 99.62 to 99.68 % at the
  three corners, 57.4 mV of undershoot at the fast corner.
- 0.9 um, ratio 4000, with the 1.7 pF filter: 99.70 to 99.75 % at the slow
  and fast corners, but 62.7 mV of undershoot at the fast corner, over the
  60 mV row.

The stretch row can be met only by missing the binding undershoot row, so
the design keeps the ratio of 2000 and the efficiency stays listed as
unmet.

4.9 Undershoot over 60 mV at 2.0 V input and 105 C
--------------------------------------------------

The sign-off corners pair 105 C with 3.6 V only. At 2.0 V and 105 C the
load step undershot by 61.27 mV (ss, 1.2 V range, 20 mOhm), and the 1.8 V
range there found no operating point (``signoff sim`` of the loadstep
bench at the slow corner with vdd 2.0 and temp 105). At the low input and
high temperature the pass gate must travel further, and it moves only once
the tail has grown: VR is pulled down first, M55 and the mirror raise the
tail, and two of the five mirror fingers wait behind the filter. The tail
starts from its light-load value of about 1.35 uA, and the 0.3 pF on VR
slows the replica node. With the extracted ecm_buffer in place of its
schematic, and every other block a schematic, the same slow run at 2.0 V
and 105 C (1.2 V range, 20 mOhm, 104 us deck) rose by about 4 mV, 2.8 mV of
it from the extracted wiring of nodes A and B alone.

(1) A diode-connected PMOS across the filter resistor (hv 2 um and 8 um
wide, lv 2 um) gave 61.74 to 62.41 mV against 61.70 mV in a 104 us rerun
of the same deck (ss, 1.2 V range, 20 mOhm, extracted core), since the filtered gate lags by a threshold only once the
tail is already growing.

The other attempts were screened on the schematic core, by the undershoot
at 2.0 V and 105 C with each corner's transistors at 20 mOhm and by the
bias-loop gain margin in the 8 fast samples at 1 mA, against 57.45 mV and
6.26 dB for the design.

- Filter capacitor 1.2 pF: 54.17 mV, 6.04 dB.
- Pull-up mirror (``XMPU``, ``XMPG``, ``XMPR``) at 2 um by 1 um: 57.18 mV,
  6.07 dB.
- Feed-forward capacitor 6 pF: 56.25 mV, 6.51 dB.
- VR capacitor 0.22 pF: 55.97 mV, 6.26 dB.
- Feed-forward 8 pF, VR 0.22 pF and filter 1.2 pF: 50.70 mV, 5.85 dB.
- (2) Feed-forward 6 pF, VR 0.22 pF and filter 1.45 pF: 53.18 mV, 6.34 dB.
- (3) Fixed tail ``XMB1`` 10 um wide (1 uA from IBIAS), VR 0.22 pF, filter
  and feed-forward unchanged: 51.12 mV, 7.32 dB, with 4.42 uA of quiescent
  current (typical, 1.8 V range).
- Fixed tail 12 um wide with the same: 48.03 mV, 8.34 dB, but 4.95 uA of
  quiescent current against the 5 uA row.

Set (2) went through CI (commit 8d245d3). The hot row was met at
58.03 mV, but the main loop's mid-load row fell to 44.79 degrees (slow,
5 mA, 20 mOhm, 1.2 V range) against 49.9 before. The screens had looked at
the fast corner alone, where the feed-forward capacitor helped, while at
the slow corner it raised the crossover at 5 and 20 mA by about 10 % and
cost about 4 degrees there. In the same run slow trim sample 7 stopped with
a time step too small at 330 us of its search, and the patched copy of the
string fault found no quiescent operating point, so the fault was not
caught. Set (3) was kept. A larger fixed tail starts the tail's growth from
a higher current, and it dilutes the boost, which lowers the bias loop's
gain at mid load, so the gain margin rises where the filter had to buy it.
The main loop's margin at slow, 5 mA is 52.2 degrees on the schematic,
against 51.5 for the design. In the CI run of commit 7636864 (extracted
core) the worst undershoot at 2.0 V and 105 C is 54.52 mV (fast, 1.8 V
range, 20 mOhm), the worst at the sign-off corners 52.87 mV (fast), the
bias loop's gain margin in the fast samples at 1 mA 7.27 dB, the least
mid-load main-loop margin 50.5 degrees and the quiescent current 4.50 uA
(typical, 1.8 V range).

The 1.8 V range at 2.0 V and 105 C, ss, still found no operating point from
the start nodesets, and the ones that converged depended on single start
values. Around the whole regulator the tail, the pair's drains and ISENSE
now start at their 10 uA levels. In operating-point-only copies of the
benches (``signoff sim`` with the extracted core), all 24 loadstep points
at the three corners and at 2.0 V and 105 C converge on set (2) and on
set (3), and 18 more at 20 mA and the three inputs on set (2). In the
hand-wired stability bench that start lost four typical 1.8 V points on
set (2), so that bench keeps the few-mA start, from which all 60 points
converge on set (2) and on set (3).
