#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    trim search in d_cosim, then the code held at the corner
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from start import TREE_BASE   # noqa: E402

ROOT         = Path(__file__).resolve().parents[1]
SAR_SOURCES  = (ROOT / "rtl" / "trim_sar.sv", ROOT / "rtl" / "trim_sar_cosim.sv")
SAR_LIBRARY  = ROOT / "build" / "sar" / "trim_sar_cosim.so"
TOP          = ROOT / "spice" / "belay_rail.spice"

SEARCH_TEMP  = 27.0
SEARCH_VIN   = 3.3
SEARCH_VDDL  = 1.2
VNOM         = 1.2
STRING_UNITS = 666
FBN_UNIT     = 332.5
T_PRIME      = 10e-6
T_START      = 20e-6
T_SEARCH     = 420e-6
T_HOLD       = 100e-6
ROUTE_LOAD   = "20f"
MOTION_SPAN  = 5e-6
HALF_STEP    = 1.8e-3
KICK_SPAN    = 2e-6

# Longest time steps. Between events the search needs no 100 ns steps, and the
# hold run is static once SAMPLE has fallen. The hold run starts at the nominal
# code and switches to the found one halfway, because an operating point at a
# code other than the nominal one stopped in NaN in some fast samples. The
# switch runs with the start-up bench's tolerances, since the shifters flip on
# nA nodes and a slow sample at -40 C stopped there with the defaults.
STEP_SEARCH  = 500e-9
STEP_HOLD    = 1e-6

# Verilator starts the flip-flops at zero, so code[4] is high until the reset
# pulse at 1 us. d_cosim puts out that first change at the first time point,
# later than its delay, and warns at logic time 0 in every analysis.
POWER_UP = re.compile(r"Message: WARNING: output scheduled with impossible delay \(\S+\) at \S+/0\.$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|Message: |no such vector|"
                   r"Unable to open|^Undefined parameter|failed!|solution failed")


class TrimError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise TrimError(f"{name} is not set; the bench runs under signoff")
    return value


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def nodesets(pairs):
    sets = [f"v({node})={value}" for node, value in pairs]
    return [".nodeset " + " ".join(sets[first:first + 4]) for first in range(0, len(sets), 4)]


def string_start():
    taps = (*range(206, 238), *range(317, 380))   # string nodes below the top run
    pairs = [(f"xdut.xfb.tap[{tap}]", f"{VNOM * tap / STRING_UNITS:.6f}") for tap in taps]
    pairs.append(("xdut.fbn", f"{VNOM * FBN_UNIT / STRING_UNITS:.6f}"))
    return nodesets([("vout", VNOM), ("xdut.fb", 0.6), *pairs])


def selector_start():
    """Selector nodes at the taps that the nominal code picks.

    A level-L node n passes tap base - 2**(L+1)*n while every TRIM pin is
    low, and the last node follows tree_3[1].
    """
    pairs = []
    for tree, base in TREE_BASE.items():
        for level in range(4):
            for node in range(16 >> level):
                tap = base - (2 << level) * node
                pairs.append((f"xdut.xfb.{tree}_{level}[{node}]", f"{VNOM * tap / STRING_UNITS:.6f}"))
        pairs.append((f"xdut.xfb.{tree}_4", f"{VNOM * (base - 16) / STRING_UNITS:.6f}"))
    return nodesets(pairs)


def logic_start():
    """Levels of the shifters, detector and comparator for the pins of the run.

    SAMPLE is high at the operating point, the other comparator pins low.
    """
    pairs = [
        ("xdut.vg", "{vin_set - 0.655}"), ("xdut.vr", "{vin_set - 0.665}"),
        ("xdut.tail", 1.24), ("xdut.isense", 1.1), ("xdut.xabl.sn", 0.68), ("xdut.xabl.pn", 0.9),
        ("xdut.xabl.pd", "{vin_set - 0.7}"), ("xdut.xabl.pg", "{vin_set - 0.7}"),
        ("xdut.xbuf.cb", 2.1), ("xdut.xbuf.cm", 1.4), ("xdut.xbuf.cl", 0.7),
        ("xdut.xbuf.dg", 1.4), ("xdut.xbuf.dr", 1.4), ("xdut.xbuf.du", 1.4),
        ("xdut.xfb.rail", "{rail}"), ("xdut.xfb.good", "{rail}"),
        ("xdut.xfb.sense", 0), ("xdut.xfb.bad", 0),
    ]
    # Three clamp diodes, the top one drawn as two devices in series
    pairs += [(f"xdut.xfb.clamp[{stage}]", f"{{rail * {level}}}")
              for stage, level in enumerate(("1 / 3", "2 / 3", "5 / 6"))]
    for bit in range(6):
        pairs += [
            (f"xdut.xfb.in_b[{bit}]", "{vddl_set}"), (f"xdut.xfb.sa[{bit}]", 0),
            (f"xdut.xfb.sb[{bit}]", "{rail}"), (f"xdut.xfb.code[{bit}]", 0),
            (f"xdut.xfb.code_b[{bit}]", "{rail}"),
        ]
    high = ("track", "samp", "clkb", "slowb", "slowe", "evalb", "outa", "outb",
            "sidea", "sideb", "tail", "seta", "setb", "q", "idle")
    low = ("trackb", "sampb", "sampd", "clkr", "slowd", "evmid", "clki", "outab", "outbb", "qb", "srmidb")
    pairs += [(f"xdut.xcmp.{node}", "{vddl_set}") for node in high]
    pairs += [(f"xdut.xcmp.{node}", 0) for node in low]
    pairs += [("xdut.xcmp.srmida", "{vddl_set - 0.17}"), ("cmp_out", "{vddl_set}"),
              ("xdut.xcmp.holdp", 0.6), ("xdut.xcmp.holdn", 0.6)]
    return nodesets(pairs)


def deck(header, netlist, temp, vin, vddl):
    bits = " ".join(f"t{bit}_a" for bit in range(4, -1, -1))
    lines = [
        "* trim search at 27 C, then the code held at the corner",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP}"',
        "",
        "* Run conditions, search first. The hold run changes them by alterparam",
        "* and reset, which keeps the sample's draw and starts each operating",
        "* point from the levels of its own supplies and pins.",
        f".param vin_set={SEARCH_VIN} vddl_set={SEARCH_VDDL} held=0",
        ".param " + " ".join(f"hold{bit}=0" for bit in range(4, -1, -1)),
        ".param rail={min(vin_set - 0.1, 2.8)}",
        "",
        "* Supplies and references",
        "vsup   vsup     0        {vin_set}",
        "rsup   vsup     vin      50m",
        "cin    vin      0        1u",
        "vdl    vdl_src  0        {vddl_set}",
        "rdl    vdl_src  vddl     10",
        "vrf    vref_src 0        0.6",
        "rrf    vref_src vref     10k",
        "crf    vref     0        1p",
        "vtg    tgt_src  0        0.6",
        "rtg    tgt_src  target   1k",
        "ibias  ibias    0        250n",
        "vsl    sel_src  0        0",
        "rsl    sel_src  sel18    1k",
        "cout   vout     vesr     470n",
        "resr   vesr     0        0.1",
        "iload  vout     0        1m",
        "",
        "* Logic inputs: 40 kHz clock, reset and start",
        f"vclk   clk_a    0        pulse(0 {SEARCH_VDDL} 5u 10n 10n 12.49u 25u)",
        f"vrst   rst_a    0        pwl(0 {SEARCH_VDDL} 1u {SEARCH_VDDL} 1.01u 0 2u 0 2.01u {SEARCH_VDDL})",
        f"vst    start_a  0        pwl(0 0 {T_START:.6g} 0 {T_START + 10e-9:.6g} {SEARCH_VDDL} "
        f"{T_START + 30e-6:.6g} {SEARCH_VDDL} {T_START + 30.01e-6:.6g} 0)",
        "",
        "* Trim logic. One threshold, so that no input is ever unknown, and output",
        "* edges of a standard cell rather than slow ramps.",
        "ain    [clk_a rst_a start_a cmp_out] [clk rst_n start cmp] tobits",
        f".model tobits adc_bridge in_low={SEARCH_VDDL / 2} in_high={SEARCH_VDDL / 2} "
        "rise_delay=1n fall_delay=1n",
        "",
        "* Verilator steps the logic in ngspice's own thread. Each bracket lists",
        "* its vector of trim_sar_cosim MSB first.",
        "adut   [clk rst_n start cmp] [sample_d cmp_clk_d c4 c3 c2 c1 c0 done] sar",
        f'.model sar d_cosim simulation="./{SAR_LIBRARY.name}" delay=1n',
        f"aout   [sample_d cmp_clk_d c4 c3 c2 c1 c0 done] [sample_a cmpclk_a {bits} done_a] tovolts",
        f".model tovolts dac_bridge out_low=0 out_high={SEARCH_VDDL} out_undef=0 "
        "input_load=1e-15 t_rise=200p t_fall=200p",
        "",
        "* Flip-flop input of the trim logic on CMP_OUT",
        "xmcn   cmp_in   cmp_out  0        0        sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        "xmcp   cmp_in   cmp_out  vddl     vddl     sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "",
        "* Hold selection: the found code from fixed sources, logic pins low",
        "vhs    hsel     0        {held}",
        "",
        "* SAMPLE is held high through the operating point of every run, so that",
        "* the hold capacitors have a DC path. Floating, they left Newton a",
        "* conductance in the femtosiemens range, and some samples ended in NaN.",
        f"vpr    prime    0        pwl(0 {{vddl_set}} {T_PRIME:.6g} {{vddl_set}} {T_PRIME + 0.2e-9:.6g} 0)",
        "",
    ]
    for bit in range(4, -1, -1):
        lines += [
            f"vh{bit}    h{bit}       0        pwl(0 0 {T_HOLD:.6g} 0 {T_HOLD + 100e-9:.6g} {{hold{bit} * vddl_set}})",
            f"bt{bit}    t{bit}_m     0        v = v(hsel) > 0.5 ? v(h{bit}) : v(t{bit}_a)",
            f"rt{bit}    t{bit}_m     trim{bit}    1k",
        ]
    lines += [
        "bsm    sm_m     0        v = max(v(prime), v(hsel) > 0.5 ? 0 : v(sample_a))",
        "rsm    sm_m     sample   1k",
        "bck    ck_m     0        v = v(hsel) > 0.5 ? 0 : v(cmpclk_a)",
        "rck    ck_m     cmp_clk  1k",
        "",
        "* Routes between the trim logic and the block",
        *[f"{'cw_' + pin:<10} {pin:<8} 0        {ROUTE_LOAD}" for pin in
          ("trim4", "trim3", "trim2", "trim1", "trim0", "sample", "cmp_clk", "cmp_out")],
        "",
        "xdut   vin vout 0 vddl ibias vref sel18 target sample cmp_clk cmp_out",
        "+      trim4 trim3 trim2 trim1 trim0 belay_rail",
        "",
        "* Operating-point start",
        "* The rhigh string turns every node NaN when Newton starts it from zero,",
        "* so each tap starts at its ideal ratio. The rail, the detector and the",
        "* latches sit on nanoamps, so they start at the levels of the run's pins.",
        *string_start(),
        *selector_start(),
        *logic_start(),
        "",
        ".control",
        "save v(vout) v(xdut.fb) v(sample) v(cmp_clk) v(xdut.fbn) v(target) v(cmp_out) "
        + " ".join(f"v(t{bit}_a)" for bit in range(4, -1, -1)),
        f"option temp={SEARCH_TEMP}",
        f"tran 100n {T_SEARCH} 0 {STEP_SEARCH}",
        "echo search done",
        "wrdata search.txt v(vout) v(xdut.fb) v(sample) v(cmp_clk) v(xdut.fbn) v(target) v(cmp_out)",
    ]
    for bit in range(4, -1, -1):
        lines += [
            f"meas tran pin{bit} find v(t{bit}_a) at={T_SEARCH - 5e-6}",
            f"let h{bit} = pin{bit} gt {SEARCH_VDDL / 2}",
            f"set pin{bit}v = \"$&pin{bit}\"",
            f"set h{bit}v = \"$&h{bit}\"",
        ]
    lines += [
        "",
        "* Nominal code at the corner, then the found code",
        f"alterparam vin_set={vin}",
        f"alterparam vddl_set={vddl}",
        "alterparam held=1",
    ]
    lines += [f"alterparam hold{bit}=$h{bit}v" for bit in range(4, -1, -1)]
    lines += [
        "reset",
        "save v(vout)",
        f"option temp={temp}",
        "option vntol=1e-9 chgtol=1e-16",
        f"tran {STEP_HOLD} {2 * T_HOLD}",
        f"meas tran vraw avg v(vout) from={T_HOLD - 20e-6:.6g} to={T_HOLD:.6g}",
        f"meas tran vtrim avg v(vout) from={2 * T_HOLD - 20e-6:.6g} to={2 * T_HOLD:.6g}",
        f"meas tran rawtop max v(vout) from={T_HOLD - MOTION_SPAN:.6g} to={T_HOLD:.6g}",
        f"meas tran rawbottom min v(vout) from={T_HOLD - MOTION_SPAN:.6g} to={T_HOLD:.6g}",
        f"meas tran trimtop max v(vout) from={2 * T_HOLD - MOTION_SPAN:.6g} to={2 * T_HOLD:.6g}",
        f"meas tran trimbottom min v(vout) from={2 * T_HOLD - MOTION_SPAN:.6g} to={2 * T_HOLD:.6g}",
        "let rawmotion = rawtop - rawbottom",
        "let trimmotion = trimtop - trimbottom",
        "echo untrimmed motion = $&rawmotion",
        "echo held motion = $&trimmotion",
        "set heldv = \"$&vtrim\"",
        "echo pins = $pin4v $pin3v $pin2v $pin1v $pin0v",
        "echo held = $heldv",
        "echo untrimmed = $&vraw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Log and waveforms
# ----------------------------------------------------------------------------

def check_log(text):
    search_done = False
    for line in text.splitlines():
        if line.strip() == "search done":
            search_done = True
        if ERROR.search(line) and not POWER_UP.search(line.strip()):
            raise TrimError(f"ngspice: {line.strip()}")
    if not search_done:
        raise TrimError("ngspice never finished the search run")


def echoed(text, name):
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(found) != 1:
        raise TrimError(f"ngspice printed no single line '{name} = ...'")
    try:
        return [float(word) for word in found[0].split()]
    except ValueError:
        raise TrimError(f"'{name} = {found[0]}' does not parse") from None


def waveforms(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 14:
            raise TrimError(f"{path.name}: line {number} has {len(words)} columns, 14 expected")
        time, vout, fb, sample, clock, fbn, target, decision = map(float, [words[0], *words[1::2]])
        rows.append((time, vout, fb, sample, clock, fbn - target, decision))
    if len(rows) < 100:
        raise TrimError(f"{path.name} holds {len(rows)} points")
    return rows


def edges(rows, column, rising):
    found = []
    for before, after in zip(rows, rows[1:]):
        low, high = before[column] < SEARCH_VDDL / 2, after[column] >= SEARCH_VDDL / 2
        if rising and low and high or not rising and not low and not high:
            found.append(after[0])
    return found


def value_at(rows, column, time):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            span = after[0] - before[0]
            share = (time - before[0]) / span if span else 0.0
            return before[column] + share * (after[column] - before[column])
    raise TrimError(f"no sample at {time:g} s")


def kicks(rows):
    """FB disturbance after every strobe, against FB just before it, in uV.

    The falling edge of CMP_CLK is also the code update, so only rising edges count.
    """
    found = []
    for time in edges(rows, 4, True):
        start = value_at(rows, 2, time - 0.2e-6)
        window = [row[2] for row in rows if time <= row[0] <= time + KICK_SPAN]
        found.append(max(abs(value - start) for value in window) * 1e6 if window else 0.0)
    return found


def motions(rows):
    """Output motion over the last 5 us before each hold instant, in uV.

    The falling edge of the operating-point SAMPLE comes before the start.
    """
    return [abs(value_at(rows, 1, time) - value_at(rows, 1, time - MOTION_SPAN)) * 1e6
            for time in edges(rows, 3, False) if time > T_START]


def decisions(rows):
    """FBN less TARGET at each hold instant in uV, and the decision that followed it.

    A decision is read 1 us after the strobe, once the comparator's own latch holds it.
    """
    found = []
    holds = [time for time in edges(rows, 3, False) if time > T_START]
    for hold, strobe in zip(holds, edges(rows, 4, True)):
        found.append((value_at(rows, 5, hold) * 1e6, int(value_at(rows, 6, strobe + 1e-6) > SEARCH_VDDL / 2)))
    return found


# ----------------------------------------------------------------------------
# ngspice run under a stall guard
# ----------------------------------------------------------------------------

# A run that spends no CPU time for a minute has stalled, and fails the
# sample at once rather than waiting for the bench's time-out.
STALL_POLLS = 12
POLL_S      = 5


def cpu_ticks(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return int(fields[11]) + int(fields[12])


def simulate(folder):
    """Return (exit code, output), or (None, output) when ngspice stalled."""
    with open(folder / "ngspice.out", "w+") as out:
        run = subprocess.Popen(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        last, idle = -1, 0
        while run.poll() is None:
            time.sleep(POLL_S)
            try:
                ticks = cpu_ticks(run.pid)
            except (OSError, IndexError, ValueError):
                continue
            idle = idle + 1 if ticks == last else 0
            last = ticks
            if idle >= STALL_POLLS:
                run.kill()
                run.wait()
                out.seek(0)
                return None, out.read()
        out.seek(0)
        return run.returncode, out.read()


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    temp, vin, vddl = (float(setting(name)) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"))

    # Logic library from make sar
    if not SAR_LIBRARY.is_file():
        raise TrimError(f"{SAR_LIBRARY.relative_to(ROOT)} is missing; run make sar")
    built = SAR_LIBRARY.stat().st_mtime
    for source in SAR_SOURCES:
        if source.stat().st_mtime > built:
            raise TrimError(f"{SAR_LIBRARY.relative_to(ROOT)} is older than {source.name}; run make sar")

    # The run folder gets its own copy, so that its deck can be rerun by hand
    shutil.copyfile(SAR_LIBRARY, folder / SAR_LIBRARY.name)

    (folder / "trim.sp").write_text(deck(header, netlist, temp, vin, vddl))
    (folder / "search.txt").unlink(missing_ok=True)
    returncode, text = simulate(folder)
    (folder / "trim.log").write_text(text)
    if returncode is None:
        raise TrimError(f"ngspice stalled: no CPU time for {STALL_POLLS * POLL_S} s; see trim.log")
    if returncode != 0:
        raise TrimError(f"ngspice exited with {returncode}; see trim.log")
    check_log(text)

    pins = echoed(text, "pins")
    held, raw = echoed(text, "held")[0], echoed(text, "untrimmed")[0]
    bits = [int(level > SEARCH_VDDL / 2) for level in pins]
    code = sum(bit << (4 - place) for place, bit in enumerate(bits))
    code -= 32 * bits[0]

    rows = waveforms(folder / "search.txt")
    strobes, settle = kicks(rows), motions(rows)
    if len(settle) != 5:
        raise TrimError(f"the search held the output {len(settle)} times, 5 expected")

    for number, value in enumerate(strobes, start=1):
        print(f"fb_kick_uv_{number} = {value:.6g}")
    for number, value in enumerate(settle, start=1):
        print(f"motion_uv_{number} = {value:.6g}")
    for number, (difference, high) in enumerate(decisions(rows), start=1):
        print(f"fbn_target_uv_{number} = {difference:.6g}")
        print(f"decision_{number} = {high}")
    print(f"fb_kick_uv = {max(strobes):.6g}")
    print(f"motion_uv = {max(settle):.6g}")
    print(f"code = {code}")
    hold_motion = [echoed(text, "untrimmed motion")[0], echoed(text, "held motion")[0]]
    print(f"hold_motion_uv = {max(hold_motion) * 1e6:.6g}")
    if max(hold_motion) > HALF_STEP:
        raise TrimError(f"the output moved {max(hold_motion) * 1e3:.3g} mV in the last "
                        f"{MOTION_SPAN * 1e6:.0f} us of a hold window, more than half a step")
    print(f"vout_trimmed_v = {held:.7g}")
    print(f"untrimmed_mv = {abs(raw - VNOM) * 1e3:.6g}")
    print(f"error_mv = {abs(held - VNOM) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, subprocess.CalledProcessError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
