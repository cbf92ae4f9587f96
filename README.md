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

The figures below come from the full `signoff run signoff/belay_rail.toml`
of 2026-12-25 on the circuit and configuration of this commit (its spec
table, `build/signoff/belay_rail/spec/table.md`). They are simulated on the
schematic with estimated wire loads. Nothing is drawn or extracted yet. The
run ends SIGNOFF OPEN: every miss is listed in `signoff/pending`, which CI
prints.

| Row | Limit | Worst measured | Runs with a value |
|---|---|---|---|
| Output error, typical | 1.5 % | 1.27 % (1.2 V range) | 2 of 2 |
| Output error, all corners | 3 % | 1.49 % (fast, 1.2 V range) | 6 of 6 |
| Undershoot, 10 uA to 20 mA | 60 mV | 39.7 mV (fast, 1.8 V range) | 6 of 6 |
| Main-loop phase margin | 45 deg | 51.5 deg (typ, 10 uA, 1.2 V range) | 24 of 24 |
| Bias-loop phase margin | 45 deg | 180 deg (no crossing) | 24 of 24 |
| Start-up | 500 us | 600 us (slow, 10 uA, 1.2 V range, VDDL late: not settled) | 24 of 24 |
| Quiescent current, typical | 5 uA | 3.80 uA (1.8 V range) | 2 of 2 |
| Output at 2.0 V input, 1.8 V range, slow | 1.75 V | 1.778 V | 1 of 1 |
| PSRR at 1 MHz | 30 dB | 48.6 dB (slow, 20 mOhm) | 6 of 6 |
| Trimmed error, 1.2 V range, 1 mA | 18 mV | 11.35 mV (fast, sample 7) | 24 of 24 |
| Untrimmed error (reported) | none | 7.91 mV | 24 of 24 |
| Line regulation (stretch) | 5 mV/V | 0.98 mV/V (fast) | 3 of 3 |
| Current efficiency (stretch) | 99.7 % | 99.45 % (slow, 1.8 V range) | 6 of 6 |
| Mid-load main-loop margin (own row) | 45 deg | 45.9 deg (fast, 1 mA, 1.2 V range) | 18 of 18 |
| Mid-load bias-loop margin (own row) | 45 deg | 180 deg (no crossing) | 18 of 18 |
| Peak bias-loop gain (own row) | -0.915 dB | -3.98 dB (slow, 20 mA, 1.8 V range) | 30 of 30 |

Every run of every bench has an operating point. The operating points
start from nodesets on every node that is not a device's own
(`benches/start.inc`, design failure notes 1.11 and 1.18). The start-up
miss is an overshoot after the selector of the string comes up late at the
slow corner (design failure notes 1.20). A soft start of the reference cured
it but cost the main loop up to 33 degrees of margin and was withdrawn
(1.21). It is listed in `signoff/pending` with the efficiency stretch row.
The trim bench restarts a sample whose ngspice stalls in the Icarus
hand-over (1.22). In this run 8 of the 24 samples stalled once and gave
their figures on the second run.

The `sense` bench (`make sense`, typical corner, schematic, 2026-12-25) measures
the replica and tail currents through ammeters in the ISENSE and TAIL nets.
It gives the replica current I55 x M / Io and the tail boost Iv / I55 shown
below.

| Load | I55 x M / Io | Iv / I55 |
|---|---|---|
| 10 uA | 1.162 | 2.95 |
| 100 uA | 1.073 | 2.93 |
| 1 mA | 1.035 | 2.80 |
| 5 mA | 1.015 | 2.66 |
| 20 mA | 1.003 | 2.57 |

## 3. Set-up

The main job and the tests are run with these two commands.

```
make typ
make test
```

`make typ` runs the 10 uA to 20 mA load step of the whole regulator at the
typical corner. `make corners`, `make stab`, `make trim SEED=3` and `make sense`
run the other benches by hand. `make crossings`, `make stress` and
`make trim32` are the verification runs outside CI, and
`doc/verification.rst` records their results. `make layout` and `make model`
stop with a message, because the drawn core and the model are not built yet.

## 4. Tools

The project needs the sign-off command `signoff`, which is installed on the
project's machines, together with xschem, ngspice with XSPICE and d_cosim,
Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off. Items that are still open are listed
in `signoff/pending`, which CI prints.
