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

The figures below come from the full `signoff run signoff/belay_rail.toml
-j 7` of 2026-12-25 (08:19 to 08:43 UTC) on the circuit of this commit (its
spec table, `build/signoff/belay_rail/spec/table.md`). In every bench the
drawn core (ecm_buffer and abl_mirror) is simulated from its extracted
layout and the other blocks from their schematics with estimated wire loads,
so the undershoot and phase-margin rows are judged on the extracted core. In
that run two fast trim samples stopped in the operating point of their hold
run, because the trim bench still started the ladder's local rail at its old
level. With the start mended, `signoff sim signoff/belay_rail.toml trim
--corner fast --samples 8` gave all eight fast samples, and the trim rows
below combine those with the typical and slow samples of the full run. The
parts not built yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | Worst measured | Runs with a value |
|---|---|---|---|
| Output error, typical | 1.5 % | 1.40 % (1.2 V range) | 2 of 2 |
| Output error, all corners | 3 % | 1.70 % (fast, 1.2 V range) | 6 of 6 |
| Undershoot, 10 uA to 20 mA | 60 mV | 40.0 mV (fast, 1.8 V range) | 6 of 6 |
| Main-loop phase margin | 45 deg | 58.1 deg (typ, 20 mA, 1.2 V range) | 24 of 24 |
| Bias-loop phase margin | 45 deg | 180 deg (no crossing) | 24 of 24 |
| Start-up | 500 us | 264.3 us (slow, 20 mA, 1.8 V range, VDDL late) | 24 of 24 |
| Quiescent current, typical | 5 uA | 3.95 uA (1.8 V range) | 2 of 2 |
| Output at 2.0 V input, 1.8 V range, slow | 1.75 V | 1.778 V | 1 of 1 |
| PSRR at 1 MHz | 30 dB | 47.9 dB (slow, 20 mOhm) | 6 of 6 |
| Trimmed error, 1.2 V range, 1 mA | 18 mV | 5.52 mV (fast) | 24 of 24 |
| Untrimmed error (reported) | none | 9.13 mV (fast) | 24 of 24 |
| Line regulation (stretch) | 5 mV/V | 0.54 mV/V (slow) | 3 of 3 |
| Current efficiency (stretch) | 99.7 % | 99.46 % (slow, 1.8 V range) | 6 of 6 |
| Mid-load main-loop margin (own row) | 45 deg | 51.0 deg (fast, 1 mA, 1.2 V range) | 18 of 18 |
| Mid-load bias-loop margin (own row) | 45 deg | 180 deg (no crossing) | 18 of 18 |
| Peak bias-loop gain (own row) | -0.915 dB | -1.63 dB (slow, 20 mA, 1.2 V range) | 30 of 30 |
| First-stage gain, FB to VG, 8 mismatch samples (own row) | above 0 | 160.9 V/V (slow, 10 uA) | 24 of 24 |

The stability bench prints the gain margin of both loops beside the phase
margin. The plan's design budget of 55 degrees is not reached at mid load,
and the load regulation on the 1.2 V range is 1.03 mV/mA with the extracted
core (`sense` bench below) against a target of 0.3 mV/mA (design failure
notes 1.23 and 1.24). The cascodes that keep the thick-oxide devices within
their rating raised the typical output error from 1.26 % to 1.40 % and the
peak bias-loop gain from -3.73 dB to -1.63 dB (notes 2.1 and 2.2). The trim
bench restarts a sample whose ngspice stalls in the Icarus hand-over (1.22).

The `sense` bench (`make sense`, typical corner, extracted core, 2026-12-25) measures
the replica and tail currents through ammeters in the ISENSE and TAIL nets.
It gives the replica current I55 x M / Io and the tail boost Iv / I55 shown
below.

| Load | I55 x M / Io | Iv / I55 |
|---|---|---|
| 10 uA | 1.076 | 2.56 |
| 100 uA | 1.002 | 2.52 |
| 1 mA | 0.991 | 2.48 |
| 5 mA | 0.990 | 2.46 |
| 20 mA | 0.989 | 2.43 |

## 3. Drawn core

The core, `ecm_buffer` and `abl_mirror`, is drawn by one Magic script each
(`layout/ecm_buffer.tcl`, `layout/abl_mirror.tcl`). The input pair and the
beta pair are placed in common centroid with dummy fingers, and the 2.5:1
PMOS mirror is one row of seven equal 2 um fingers with the two of the
diode at the centre (V V D V D V V) and a dummy at each end. Cascodes on a
bias of the buffer's own hold VIN off the pull-downs and off the mirror's
NMOS, so that no thick-oxide device sees more than 3.3 V while a range
change holds the pass gate at VIN (`make stress`, doc/verification.rst). The other
blocks remain schematics. Route loads between blocks (VG, VR, TAIL, FB and
ISENSE) are estimated on the hand-written top level, so drawing a leaf
removes only its own wiring.

The figures below come from `signoff run signoff/belay_core.toml` of
2026-12-25 (SIGNOFF PASS), on the extracted layout.

| Cell | Area | Extracted wiring | DRC | LVS |
|---|---|---|---|---|
| ecm_buffer | 5847 um2 | 376 fF | clean | match |
| abl_mirror | 386 um2 | 47 fF | clean | match |

The row `core_offset` runs the extracted core with the pass devices as a
unity-gain follower at 1 mA, started 100 mV low, and reads |VOUT - VREF|
at the end of 300 us. It is 0.04 to 5.47 mV over 8 mismatch samples at each
of the three corners (limit 12 mV). The project's own rule scripts
(`make rules`, LU.b and the wide-metal spacing rules) found no violation in
either cell in the CI run of 2026-12-25.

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
results. `make model` stops with a message, because the model is not built
yet.

## 5. Tools

The project needs the sign-off command `signoff`, which is installed on the
project's machines, together with xschem, ngspice with XSPICE and d_cosim,
Icarus Verilog, Yosys, Magic, the klayout Python module (`$PYTHON_EXE`) and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off. CI (`.ci/run`) runs both
configurations whole, the rule scripts and the tests. On a clean clone of
commit 76bdab0 with an empty HOME it took 33.7 minutes on 8 cores on
2026-12-25, over the 30 minutes that CI is allowed, and ended with exit 1:
belay_core passed, the rule scripts found no violation and the 157 tests
passed, but typical trim sample 8 of belay_rail stalled in the Icarus
hand-over in all six attempts (design failure note 2.14). Items that are
still open are listed in `signoff/pending`, which CI prints.
