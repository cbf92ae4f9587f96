# belay-rail

belay-rail is an adaptively biased low-dropout regulator hard block for IHP SG13G2.
It drops a 2.0 to 3.6 V input to a pin-selected 1.2 V or 1.8 V rail at 10 uA to
20 mA, idles at a few microamps and is stable with a 470 nF external capacitor of
20 to 200 mOhm ESR. The error amplifier is absorbed into an enhanced current-mirror
buffer with a sg13_hv PMOS input pair, a cross-coupled beta-ratio load and an
active pull-up of the pass gate. An adaptive-bias loop raises the buffer's tail
current with the load, and it senses the load through a replica device (M55)
whose gate is the replica node VR, never the pass gate VG. The output is trimmed
once by a 5-bit successive-approximation search.

## 1. Block diagram

```
 VREF ---+                      VIN
         |  +------------+       |        +--------------+
 FB -----+->| ecm_buffer |--VG-->+------->| pass_array   |---+--> VOUT ---+
 IBIAS ---->|  tail Ib+Iv|--VR----------->| Mp, M50, M50r|   |            |
         +->|    TAIL    |                | M55 (1/M)    |   |        470 nF
         |  +------------+                +------+-------+   |        + ESR
         |        ^ Iv = 2.5 x I55               | ISENSE    |
         |  +------------+                       |           |
         |  | abl_mirror |<----------------------+           |
         |  +------------+     +-----------------------+     |
         +---------- FB -------|       fb_ladder       |<----+
 SEL18, TRIM[4:0] (VDDL) ----->| rhigh string, selector|--- FBN --+
                               | shifters, VDDL detect |          |
                               +-----------------------+          v
 TARGET ---------------------->|    trim_comparator    |<-- INP (FBN)
 SAMPLE, CMP_CLK ------------->|  hold caps, StrongARM |--> CMP_OUT
                               +-----------------------+
 CLK, RST_N, START --> trim_sar (SystemVerilog) --> TRIM[4:0], SAMPLE, CMP_CLK, DONE
```

The leaf cells are xschem schematics in `xschem/`, the top level
`spice/belay_rail.spice` is hand-written SPICE, and the search logic is
`rtl/trim_sar.sv`.

## 2. Results

The figures below come from the CI run of 2026-12-26 on a clean clone of
commit 7636864 (`.ci/run`, empty HOME, 8 cores), from the spec table of
its `signoff run signoff/belay_rail.toml`
(`build/signoff/belay_rail/spec/table.md`), which ended SIGNOFF PASS. In
every bench the drawn core (ecm_buffer and abl_mirror) is simulated from its
extracted layout and the other blocks from their schematics with estimated
wire loads, so the undershoot and phase-margin rows are judged on the
extracted core. The model, logic and flow rows come from their own command
benches. Every run gave a value. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the figures at each corner.

| Row | Limit | Worst measured | Runs with a value |
|---|---|---|---|
| Output error, typical | 1.5 % | 1.41 % (1.2 V range) | 2 of 2 |
| Output error, all corners | 3 % | 1.71 % (fast, 1.2 V range) | 6 of 6 |
| Undershoot, 10 uA to 20 mA, 20 and 200 mOhm | 60 mV | 52.9 mV (fast, 1.8 V range, 20 mOhm) | 12 of 12 |
| Undershoot at 2.0 V input and 105 C, each corner's transistors and passives (own row) | 60 mV | 54.5 mV (fast, 1.8 V range, 20 mOhm) | 12 of 12 |
| Main-loop phase margin | 45 deg | 55.9 deg (slow, 20 mA, 1.2 V range, 20 mOhm) | 24 of 24 |
| Bias-loop phase margin | 45 deg | no unity crossing, gain margin 6.92 dB (slow, 20 mA, 1.2 V range, 200 mOhm) | 24 of 24 |
| Start-up | 500 us | 266.8 us (slow, 20 mA, 1.8 V range, VDDL late) | 24 of 24 |
| Quiescent current, typical | 5 uA | 4.50 uA (1.8 V range) | 2 of 2 |
| Output at 2.0 V input, 1.8 V range, slow | 1.75 V | 1.776 V | 1 of 1 |
| PSRR at 1 MHz | 30 dB | 48.5 dB (slow, 20 mOhm) | 6 of 6 |
| Trimmed error, 1.2 V range, 1 mA | 18 mV | 3.16 mV (slow) | 24 of 24 |
| Untrimmed error (reported) | none | 9.01 mV (fast) | 24 of 24 |
| Model undershoot against the transistors, typical | 20 % | 4.58 % (model 40.77 mV, transistors 38.99 mV) | 1 of 1 |
| Logic bench failures | 0 | 0 of 7 cases | 1 of 1 |
| Unknown outputs after reset | 0 | 0 | 1 of 1 |
| Setup slack of trim_sar, slow and fast, 5 % derate | 0 ns | 12398.87 ns (slow) | 1 of 1 |
| Hold slack of trim_sar, slow and fast, 5 % derate | 0 ns | 0.125 ns (fast) | 1 of 1 |
| Detailed-route violations | 0 | 0 | 1 of 1 |
| Line regulation (stretch) | 5 mV/V | 0.50 mV/V (slow, 1 mA) | 3 of 3 |
| Current efficiency (stretch) | 99.7 % | 99.46 % (slow, 1.8 V range), missed | 6 of 6 |
| Mid-load main-loop margin (own row) | 45 deg | 50.5 deg (slow, 5 mA, 1.2 V range) | 18 of 18 |
| Mid-load bias-loop margin (own row) | 45 deg | no unity crossing, gain margin 7.65 dB (fast, 1 mA, 1.2 V range, 20 mOhm) | 18 of 18 |
| Bias-loop gain margin, five loads, both ranges and ESR extremes (own row) | 6 dB | 6.92 dB (slow, 20 mA, 1.2 V range, 200 mOhm) | 60 of 60 |
| Bias-loop least distance from -1 (own row) | 0.5 | 0.540 (same point) | 60 of 60 |
| Peak bias-loop gain (own row) | -0.915 dB | -6.35 dB (same point) | 60 of 60 |
| Bias-loop gain margin, 8 mismatch samples at 20 mA, 200 mOhm (own row) | 6 dB | 6.74 dB (slow) | 24 of 24 |
| Peak bias-loop gain, same samples (own row) | -0.915 dB | -6.27 dB (slow) | 24 of 24 |
| Bias-loop gain margin, 8 mismatch samples at fast, 1 mA, 20 mOhm (own row) | 6 dB | 7.27 dB | 8 of 8 |
| Bias-loop least distance from -1, same samples (own row) | 0.5 | 0.566 | 8 of 8 |
| First-stage gain, FB to VG, 8 mismatch samples (own row) | above 0 | 188.5 V/V (slow, 10 uA) | 24 of 24 |

The four planted faults were each caught in the same run: a mirror drawn
with four output fingers (LVS of the drawn core), a string run of the wrong
length (quiescent row, up to 10.43 uA), a replica M55 entered 1.2 um wide
(undershoot row, up to 63.8 mV at the fast corner, 4 of 12 runs over the
limit) and a search decision stored without its inversion (logic bench,
6 failures), with the drawn core extracted and the other blocks as
schematics.

The adaptive-bias loop never reaches 0 dB, so its phase margin reads
180 degrees, and it is judged by its gain margin and its least distance from
-1, which the stability bench prints for both loops. Two of the five output
fingers of the mirror are filtered (section 3). The fixed part of the tail,
1 uA from IBIAS, both sets how fast the tail grows at a load step and
dilutes the boost, which keeps the bias loop's gain at mid load low
(design failure notes 4.7 and 4.9). The undershoot row is also held at
2.0 V input and 105 C, a crossing that no sign-off corner joins. The plan's
design budget of 10 dB is not reached, and neither is its
budget of 55 degrees of main-loop margin at mid load (notes 1.23 and 3.11).
The load regulation on the 1.2 V range is 1.02 mV/mA with the extracted core
(1.2035 V at 10 uA and 1.1830 V at 20 mA in the `sense` run below) against
a target of 0.3 mV/mA (note 1.24). The current efficiency misses its
stretch target, because the diodes, the replica and the tail all scale with
the pass ratio, and a ratio high enough to meet it raised the undershoot
over its limit (note 4.8). The search rounds, because FBN is placed half a
unit below its tap. At the typical corner the eight samples of this run end
-2.17 to +3.78 mV from 1.2 V (mean +0.67 mV).

The `sense` bench (`signoff sim signoff/belay_rail.toml sense --corner typ`,
extracted core, the other blocks as schematics, commit 7636864) measures
the replica and tail currents through ammeters in the ISENSE and TAIL nets.
It gives the replica current I55 x M / Io and the tail boost Iv / I55 shown
below.

| Load | I55 x M / Io | Iv / I55 |
|---|---|---|
| 10 uA | 1.076 | 2.57 |
| 100 uA | 1.002 | 2.53 |
| 1 mA | 0.991 | 2.48 |
| 5 mA | 0.990 | 2.46 |
| 20 mA | 0.989 | 2.43 |

## 3. Drawn core

The core, `ecm_buffer` and `abl_mirror`, is drawn by one Magic script each
(`layout/ecm_buffer.tcl`, `layout/abl_mirror.tcl`). The input pair and the
beta pair are placed in common centroid with dummy fingers, and the 2.5:1
PMOS mirror is one row of seven equal 2 um fingers with the two of the
diode at the centre and a dummy at each end (X W V D W D V W X). Two output
fingers (V) take their gate through 200 kOhm of rhigh and 1.7 pF of MIM
capacitor, a pole near 0.46 MHz that damps the adaptive-bias loop, and the
other three (W) stay on the diode's gate, so that the tail still follows a
fast load step. Cascodes on a
bias of the buffer's own hold VIN off the pull-downs and off the mirror's
NMOS, so that no thick-oxide device sees more than 3.3 V while a range
change holds the pass gate at VIN (`make stress`, doc/verification.rst). The other
blocks remain schematics. Route loads between blocks (VG, VR, TAIL, FB and
ISENSE) are estimated on the hand-written top level, so drawing a leaf
removes only its own wiring.

The figures below come from `signoff run signoff/belay_core.toml` in the
CI run of commit 7636864 (SIGNOFF PASS), on the extracted layout.

| Cell | Area | Extracted wiring | DRC | LVS |
|---|---|---|---|---|
| ecm_buffer | 6012 um2 | 378 fF | clean | match |
| abl_mirror | 3627 um2 | 85 fF | clean | match |

The row `core_offset` runs the extracted core with the pass devices as a
unity-gain follower at 1 mA, started 100 mV low, and reads |VOUT - VREF|
at the end of 300 us. It is 0.15 to 5.00 mV over 8 mismatch samples at each
of the three corners (limit 12 mV). The project's own rule scripts
(`make rules`, LU.b and the wide-metal spacing rules) found no violation in
either cell in the same run.

![ecm_buffer](doc/img/ecm_buffer.png)
![abl_mirror](doc/img/abl_mirror.png)

## 4. Set-up

The main job and the tests are run with these two commands.

```
make typ
make test
```

`make typ` runs the 10 uA to 20 mA load step of the whole regulator at the
typical corner, with the drawn core extracted. `make corners`, `make stab`,
`make trim SEED=3`, `make sense` and `make core` run the other benches by
hand. `make layout` draws the core, runs DRC, LVS and extraction through
signoff and redraws the PNGs, and `make rules` runs the project's own rule
scripts on it. `make crossings`, `make stress` and `make trim32` are the
verification runs outside CI, and `doc/verification.rst` records their
results.

`make model` fits the timed SystemVerilog model (`model/belay_rail_model.sv`)
from block runs of the extracted core and the schematic blocks at the
typical corner, runs the 10 uA to 20 mA step on the model in Icarus and on
the transistors in ngspice, and prints both undershoots and their
difference. `doc/model.rst` describes the model. `make logic` runs the
self-checking bench of trim_sar around the model and the reset test in
Icarus, and `make flow` takes trim_sar through the OpenROAD flow on
sg13g2_stdcell at the slow and fast corners. `make plot-runs` and
`make plots` make the runs and draw the plots of the datasheet, and
`make range` runs the range change. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 5. Tools

The project needs the sign-off command `signoff`, which is installed on the
project's machines, together with xschem, ngspice with XSPICE and d_cosim,
Verilator and a C++ compiler (the trim search runs trim_sar as a Verilator
library through ngspice's `vlnggen`), Icarus Verilog, Yosys, Magic, the
klayout Python module (`$PYTHON_EXE`), OpenROAD with its flow scripts
under `$FLOW_HOME` (ihp-sg13g2 platform) and the IHP SG13G2 kit under
`$PDK_ROOT`. `make plots` installs matplotlib from PyPI into a venv under
`build/`. Only a run whose last line reads SIGNOFF PASS is signed off.
CI (`.ci/run`) runs both configurations whole, the rule scripts and the
tests. On a clean clone of commit 865fcf4 (the circuit of commit 7636864)
with an empty HOME and nothing else running, it took 33.2 minutes (1992 s,
from the clone to the exit) on 8 cores on 2026-12-26 and ended with exit 0:
belay_core SIGNOFF PASS, belay_rail SIGNOFF PASS with its three planted
faults caught, no violation from the rule scripts and 241 tests passed. The
runs are single-threaded, so a 2-core machine takes about four times as
long, about 133 minutes, which is over the 120 minutes after which CI is
cut off. An earlier clean run of the same circuit (commit ce47e00) took
30.8 minutes and used 187 minutes of CPU time, 94 minutes on each of two
cores if they were kept busy throughout, so the 2-core time lies between
the two figures and was not measured.
The figures that stay unmet, the efficiency stretch row and the shifter
inputs' length, are listed in `signoff/pending`, which CI prints.
