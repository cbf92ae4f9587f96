#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model fit from block runs, then model against transistors
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import model_fit as fit               # noqa: E402
from start import nodesets            # noqa: E402

MODEL   = ROOT / "model" / "belay_rail_model.sv"
TOP     = ROOT / "spice" / "belay_rail.spice"
SOURCES = ROOT / "benches" / "sources.inc"
START   = ROOT / "benches" / "start.inc"
CONFIG  = ROOT / "signoff" / "belay_rail.toml"

# Step of the comparison, as the load-step deck runs it, on the 1.2 V range
# at 20 mOhm
VNOM         = 1.2
VSEL         = 0
ESR          = 0.02
LOAD_LOW     = 10e-6
LOAD_HIGH    = 20e-3
T_STEP       = 100e-6
T_RELEASE    = 400e-6
T_END        = 800e-6
EDGE         = 100e-9

# Block-run conditions
TAIL_NODE    = 1.3                   # input-pair source, V
VG_HOLD      = 0.9                   # gate drive while the buffer is swept, V
SENSE_LEVELS = (0.0, 2e-6, 10e-6)    # replica current into the mirror, A
PULL_SPAN    = 0.05                  # FB error at which the drive limits are read, V
RUN_MINUTES  = 10

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|[Tt]imestep too small|no such vector|"
                   r"Unable to open|^Undefined parameter|failed!|solution failed|"
                   r"could not be simulated|measure .* failed|out of interval")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def spice_options():
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options")
    if not options:
        raise BenchError(f"{CONFIG.name} holds no [spice] options")
    return options


def start_lines(keep):
    """Nodesets of benches/start.py for the nets that a block deck holds."""
    lines = []
    for line in nodesets("", "start").splitlines():
        found = re.match(r"\.nodeset v\(([^)]*)\)=", line)
        if found and any(found.group(1) == net or found.group(1).startswith(net + ".") for net in keep):
            lines.append(line)
    return lines


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.options = spice_options()

    def preamble(self, title):
        return [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                f'.include "{TOP}"', f".option {self.options}", ""]

    def run(self, name, lines, outputs):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n.end\n")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from None
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {name}.log")
        for line in text.splitlines():
            if ERROR.search(line):
                raise BenchError(f"{name}: ngspice: {line.strip()}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name}: ngspice wrote no {output}")
        return text


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"ngspice printed no single line '{name} = ...'")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name} = {found[0]}' does not parse") from None


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def pass_dc(runner):
    """Pass array on the mirror, gate drive swept: pass, diode and replica currents."""
    lines = runner.preamble("pass array and replica against gate drive") + [
        f".param vnom={VNOM}",
        "vsup   vin      0        {vdd}",
        "vdrive vin      vg       0.8",
        "evr    vr       0        vg       0        1",
        "vout   vout     0        {vnom}",
        "xpass  vin vout vg vr isense                 pass_array",
        "vsense isense   isense_m 0",
        "xabl   vin 0 isense_m tail                   abl_mirror",
        f"vtail  tail     0        {TAIL_NODE}",
        *start_lines(["xabl"]),
        "",
        ".control",
        "set wr_singlescale",
        "unset wr_vecnames",
        "save i(vout) i(vdrive) i(vsense)",
        "dc vdrive 0.2 1.6 5m",
        "let ipass  = i(vout)",
        "let idiode = -i(vdrive)",
        "let isense = i(vsense)",
        "wrdata pass_dc.txt ipass idiode isense",
        ".endc",
    ]
    runner.run("pass_dc", lines, ["pass_dc.txt"])
    return fit.read_table(runner.folder / "pass_dc.txt", ["drive", "pass", "diode", "sense"])


def buffer_block(runner, name, analyses):
    """ecm_buffer with the gate and replica held and the mirror feeding its tail."""
    return runner.preamble(f"ecm_buffer, gate held, {name}") + [
        f".param vg_hold={{vdd - {VG_HOLD}}}",
        "vsup   vin      0        {vdd}",
        "ibias  ibias    0        250n",
        "vrf    vref_src 0        0.6",
        "rrf    vref_src vref     10k",
        "crf    vref     0        1p",
        "vfb    fb       0        dc 0.6 ac 0",
        "vvg    vg       0        {vg_hold}",
        "vvr    vr       0        {vg_hold}",
        "xbuf   vin 0 ibias vref fb tail vg vr        ecm_buffer",
        "isen   vin      isense   0",
        "xabl   vin 0 isense tail_m                   abl_mirror",
        "vitv   tail_m   tail     0",
        "ctail  tail     0        40f",
        "cfb    fb       0        20f",
        "csense isense   0        30f",
        *start_lines(["xbuf", "xabl", "tail", "isense"]),
        "",
        ".control",
        "set wr_singlescale",
        "unset wr_vecnames",
        *analyses,
        ".endc",
    ]


def buffer_dc(runner):
    """FB swept at three replica currents: gate current and tail boost."""
    analyses = ["save i(vvg) i(vitv)"]
    outputs = []
    for index, level in enumerate(SENSE_LEVELS):
        analyses += [
            f"alter isen dc={level:g}",
            "dc vfb 0.5 0.7 0.5m",
            "let pulldown = -i(vvg)",
            "let boost = i(vitv)",
            f"wrdata buffer_dc_{index}.txt pulldown boost",
        ]
        outputs.append(f"buffer_dc_{index}.txt")
    runner.run("buffer_dc", buffer_block(runner, "FB swept", analyses), outputs)
    return [fit.read_table(runner.folder / output, ["fb", "pulldown", "boost"]) for output in outputs]


def buffer_ac(runner, balances):
    """Gate current against FB at the balance point of each replica current."""
    analyses = ["save i(vvg)"]
    outputs = []
    for index, (level, balance) in enumerate(zip(SENSE_LEVELS, balances)):
        analyses += [
            f"alter isen dc={level:g}",
            f"alter vfb dc={balance:.7f}",
            "alter vfb acmag=1",
            "ac dec 20 1k 1g",
            "let pulldown = -i(vvg)",
            f"wrdata buffer_ac_{index}.txt pulldown",
        ]
        outputs.append(f"buffer_ac_{index}.txt")
    runner.run("buffer_ac", buffer_block(runner, "AC at balance", analyses), outputs)
    tables = [fit.read_table(runner.folder / output, ["frequency", "re", "im"]) for output in outputs]
    return [(table["frequency"], np.hypot(table["re"], table["im"])) for table in tables]


def ladder_ac(runner):
    """fb_ladder from VOUT to FB on the 1.2 V range, loaded by the buffer at
    full-load tail, and the DC ratio of the 1.8 V range."""
    lines = runner.preamble("fb_ladder from VOUT to FB, buffer as load") + [
        f".param vnom={VNOM} vsel={VSEL}",
        f".param vg_hold={{vdd - {VG_HOLD}}}",
        "vsup   vin      0        {vdd}",
        "vdl    vddl     0        {vddl}",
        "vout   vout     0        dc {vnom} ac 1",
        "xfb    vin vddl 0 vout fb fbn sel18",
        "+      trim4 trim3 trim2 trim1 trim0         fb_ladder",
        "vsl    sel_src  0        {vsel * vddl}",
        "rsl    sel_src  sel18    1k",
        "rt4    trim4    0        1k",
        "rt3    trim3    0        1k",
        "rt2    trim2    0        1k",
        "rt1    trim1    0        1k",
        "rt0    trim0    0        1k",
        "cfb    fb       0        20f",
        "ibias  ibias    0        250n",
        "vrf    vref_src 0        0.6",
        "rrf    vref_src vref     10k",
        "crf    vref     0        1p",
        "vvg    vg       0        {vg_hold}",
        "vvr    vr       0        {vg_hold}",
        "xbuf   vin 0 ibias vref fb tail vg vr        ecm_buffer",
        f"isen   vin      isense   {SENSE_LEVELS[-1]:g}",
        "xabl   vin 0 isense tail                     abl_mirror",
        *start_lines(["vout", "fb", "fbn", "xfb", "xbuf", "xabl", "tail", "isense"]),
        "",
        ".control",
        "set wr_singlescale",
        "unset wr_vecnames",
        "save v(fb) v(vout)",
        "ac dec 20 1 100meg",
        "wrdata ladder_ac.txt v(fb)",
        "",
        "* Ratio of the 1.8 V range",
        "alterparam vsel = 1",
        "reset",
        "op",
        "let ratio18 = v(fb) / v(vout)",
        "print ratio18",
        ".endc",
    ]
    text = runner.run("ladder_ac", lines, ["ladder_ac.txt"])
    table = fit.read_table(runner.folder / "ladder_ac.txt", ["frequency", "re", "im"])
    return table["frequency"], table["re"] + 1j * table["im"], printed(text, "ratio18")


def gate_tran(runner, low, high):
    """Charge of VG and of VR over the step's drive swing, with every device on them."""
    start, ramp = 10e-9, 10e-9
    wave = f"pwl(0 {low:.6f} {start:g} {low:.6f} {start + ramp:g} {high:.6f})"
    lines = runner.preamble("VG and VR charge over the load-step swing") + [
        f".param vnom={VNOM}",
        "vsup   vin      0        {vdd}",
        f"vdrive vin      vg       {wave}",
        f"vrdrv  vin      vr       {wave}",
        "vout   vout     0        {vnom}",
        "xpass  vin vout vg vr isense                 pass_array",
        "ibias  ibias    0        250n",
        "vrf    vref_src 0        0.6",
        "rrf    vref_src vref     10k",
        "crf    vref     0        1p",
        "vfb    fb       0        0.6",
        "xbuf   vin 0 ibias vref fb tail vg vr        ecm_buffer",
        "xabl   vin 0 isense tail                     abl_mirror",
        "xroute vin 0 fb vg vr tail isense            belay_routes",
        *start_lines(["xbuf", "xabl", "tail", "isense"]),
        "",
        ".control",
        "set wr_singlescale",
        "unset wr_vecnames",
        "save i(vdrive) i(vrdrv)",
        f"tran 0.02n {start + ramp + 10e-9:g} 0 0.02n",
        "let igate = -i(vdrive)",
        "let ireplica = -i(vrdrv)",
        "wrdata gate_tran.txt igate ireplica",
        ".endc",
    ]
    runner.run("gate_tran", lines, ["gate_tran.txt"])
    table = fit.read_table(runner.folder / "gate_tran.txt", ["time", "igate", "ireplica"])
    capacitances = []
    for name in ("igate", "ireplica"):
        t, current = table["time"], table[name]
        before = fit.window_mean(t, current, 0.0, start)
        after = fit.window_mean(t, current, start + ramp + 2e-9, t[-1])
        keep = (t >= start) & (t <= start + ramp)
        charge = float(np.trapezoid(current[keep], t[keep])) - ramp * (before + after) / 2
        capacitances.append(charge / (high - low))
    return capacitances


def mirror_tran(runner, low, high):
    """Tail boost of abl_mirror after a replica step with the load step's edge."""
    start = 200e-9
    lines = runner.preamble("abl_mirror tail after a replica current step") + [
        "vsup   vin      0        {vdd}",
        f"isen   vin      isense   pwl(0 {low:g} {start:g} {low:g} {start + EDGE:g} {high:g})",
        "csense isense   0        30f",
        "xabl   vin 0 isense tail                     abl_mirror",
        f"vtail  tail     0        {TAIL_NODE}",
        *start_lines(["xabl"]),
        "",
        ".control",
        "set wr_singlescale",
        "unset wr_vecnames",
        "save i(vtail)",
        "tran 2n 4u 0 2n",
        "let boost = i(vtail)",
        "wrdata mirror_tran.txt boost",
        ".endc",
    ]
    runner.run("mirror_tran", lines, ["mirror_tran.txt"])
    table = fit.read_table(runner.folder / "mirror_tran.txt", ["time", "boost"])
    t, boost = table["time"], table["boost"]
    resting = fit.window_mean(t, boost, 0.0, start)
    final, jump, tau = fit.fit_settling(t, boost, start + EDGE)
    step = high - low
    # The filter has moved part of the way by the end of the edge
    remaining = tau / EDGE * (1.0 - math.exp(-EDGE / tau))
    filtered = jump / remaining / step
    total = (final - resting) / step
    return total - filtered, filtered, tau


# ----------------------------------------------------------------------------
# Transistor step
# ----------------------------------------------------------------------------

def transistor_step(runner):
    lines = runner.preamble("10 uA to 20 mA step on the whole regulator") + [
        f'.include "{SOURCES}"',
        "xdut   vin vout 0 vddl ibias vref sel18 target sample cmp_clk cmp_out",
        "+      trim4 trim3 trim2 trim1 trim0 belay_rail",
        f'.include "{START}"',
        "",
        "* Electronic load, 1 V per A, which stops sinking below about 50 mV",
        f"vset   iset     0        pwl(0 {LOAD_LOW:g} {T_STEP:g} {LOAD_LOW:g} {T_STEP + EDGE:g} {LOAD_HIGH:g} "
        f"{T_RELEASE:g} {LOAD_HIGH:g} {T_RELEASE + EDGE:g} {LOAD_LOW:g} {T_END:g} {LOAD_LOW:g})",
        "bload  vout     0        i = v(iset)*tanh(v(vout)/50m)",
        "",
        ".control",
        "set wr_singlescale",
        "unset wr_vecnames",
        f"alterparam esr = {ESR}",
        f"alterparam vsel = {VSEL}",
        "reset",
        "let esr_set = @resr[resistance]",
        "print esr_set",
        "save v(vout)",
        f"tran 50n {T_END:g}",
        "wrdata step.txt v(vout)",
        ".endc",
    ]
    text = runner.run("step", lines, ["step.txt"])
    if not math.isclose(printed(text, "esr_set"), ESR, rel_tol=1e-6):
        raise BenchError(f"the step ran with ESR {printed(text, 'esr_set'):g}, not {ESR:g} Ohm")
    table = fit.read_table(runner.folder / "step.txt", ["time", "vout"], least_rows=100)
    return table["time"], table["vout"]


def step_figures(t, vout):
    before = fit.window_mean(t, vout, T_STEP - 10e-6, T_STEP)
    high = fit.window_mean(t, vout, T_RELEASE - 10e-6, T_RELEASE)
    after = fit.window_mean(t, vout, T_END - 10e-6, T_END)
    lowest = fit.window_min(t, vout, T_STEP, T_STEP + 100e-6)
    return (before - lowest) * 1e3, fit.error_pct([before, high, after], VNOM)


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def testbench(parameters):
    overrides = ",\n".join(f"        .{name:<15}({value:.6g})" for name, value in parameters.items())
    points = [(0.0, LOAD_LOW), (T_STEP, LOAD_LOW), (T_STEP + EDGE, LOAD_HIGH), (T_RELEASE, LOAD_HIGH),
              (T_RELEASE + EDGE, LOAD_LOW), (T_END, LOAD_LOW)]
    table = "\n".join(f"        load_time[{k}] = {t * 1e9:.1f}; load_value[{k}] = {i:g};"
                      for k, (t, i) in enumerate(points))
    return f"""`timescale 1ns/1ps

module model_step;
    real iload, vin, vsel, trim, vout, fbn;
    real load_time [0:{len(points) - 1}];
    real load_value[0:{len(points) - 1}];
    integer out, k;

    belay_rail_model #(
{overrides}
    ) dut (.iload(iload), .vin(vin), .vsel(vsel), .trim(trim), .vout(vout), .fbn(fbn));

    initial begin
{table}
        vin = {float(setting('SIGNOFF_VDD')):g};
        vsel = {VSEL};
        trim = 0.0;
        iload = {LOAD_LOW:g};
        out = $fopen("model_step.txt", "w");
        #1;
        for (k = 1; k <= {int(round(T_END * 1e8))}; k = k + 1) begin
            #10;
            $fdisplay(out, "%.9e %.9e", $realtime * 1e-9, vout);
        end
        $fclose(out);
        $finish;
    end

    // Piecewise-linear load
    always #1 begin : load
        integer n;
        for (n = 0; n < {len(points) - 1}; n = n + 1)
            if ($realtime >= load_time[n] && $realtime < load_time[n + 1])
                iload = load_value[n] + (load_value[n + 1] - load_value[n])
                        * ($realtime - load_time[n]) / (load_time[n + 1] - load_time[n]);
    end
endmodule
"""


def model_step(folder, parameters):
    (folder / "model_step.sv").write_text(testbench(parameters))
    (folder / "model_step.txt").unlink(missing_ok=True)
    for command in (["iverilog", "-g2012", "-o", "model_step.vvp", "model_step.sv", str(MODEL)],
                    ["vvp", "-n", "model_step.vvp"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past 10 minutes") from None
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"error|warning", done.stdout + done.stderr, re.I):
            raise BenchError(f"{command[0]} failed; see {command[0]}.log")
    table = fit.read_table(folder / "model_step.txt", ["time", "vout"], least_rows=1000)
    return table["time"], table["vout"]


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fitted_parameters(runner):
    # Pass device, diode and replica: pass_dc
    swept = pass_dc(runner)
    specific, threshold, slope = fit.fit_ekv(swept["drive"], swept["pass"], 1e-6, 40e-3)
    drive_low = fit.crossing(swept["drive"], swept["pass"], LOAD_LOW, rising=True)
    drive_high = fit.crossing(swept["drive"], swept["pass"], LOAD_HIGH, rising=True)
    diode = LOAD_HIGH / fit.value_at(swept["drive"], swept["diode"], drive_high)
    replica = LOAD_HIGH / fit.value_at(swept["drive"], swept["sense"], drive_high)

    # Buffer gate drive against FB and tail: buffer_dc
    curves, tails = [], []
    for table in buffer_dc(runner):
        curve = fit.pull_curve(table["fb"], table["pulldown"], PULL_SPAN)
        curves.append(curve)
        tails.append(fit.value_at(table["fb"], table["boost"], curve["balance"]))
    limits = fit.tail_fit(tails, [c["down"] for c in curves], [c["up"] for c in curves])
    fixed = limits["fixed"]
    gm_ohms, gm_volts = fit.fit_line([fixed + tail for tail in tails],
                                      [(fixed + tail) / c["gm"] for c, tail in zip(curves, tails)])

    # First-stage pole against tail: buffer_ac
    poles = [fit.half_power(*response) for response in buffer_ac(runner, [c["balance"] for c in curves])]
    pole_exponent, pole_log = fit.fit_line([math.log(1e6 * (fixed + tail)) for tail in tails],
                                           [math.log(pole) for pole in poles])

    # Feedback path: ladder_ac
    frequency, response, ratio_18 = ladder_ac(runner)
    tap_ratio, feedforward, tau_ff = fit.fit_feedforward(frequency, response)

    # Gate capacitance over the step's swing: gate_tran
    gate, replica_gate = gate_tran(runner, drive_low, drive_high)

    # Mirror direct and filtered fingers: mirror_tran
    direct, filtered, tau_filter = mirror_tran(runner, LOAD_LOW / replica, LOAD_HIGH / replica)

    return {
        "PASS_IS":        specific,
        "PASS_VTH":       threshold,
        "PASS_SLOPE":     slope,
        "DIODE_RATIO":    diode,
        "REPLICA":        replica,
        "FB_BALANCE":     curves[-1]["balance"],
        "GM_VOLTS":       gm_volts,
        "GM_OHMS":        gm_ohms,
        "PULL_DOWN":      limits["pull_down"],
        "PULL_UP":        limits["pull_up"],
        "I_SHUNT":        limits["shunt"],
        "POLE_1UA":       math.exp(pole_log),
        "POLE_EXPONENT":  pole_exponent,
        "C_GATE":         gate,
        "C_REPLICA":      replica_gate,
        "I_FIXED":        fixed,
        "BOOST_DIRECT":   direct,
        "BOOST_FILTERED": filtered,
        "TAU_FILTER":     tau_filter,
        "TAP_12":         tap_ratio * 666.0,
        "TAP_18":         ratio_18 * 666.0,
        "FF_GAIN":        feedforward,
        "TAU_FF":         tau_ff,
        "ESR":            ESR,
    }


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    began = time.monotonic()
    runner = Runner(folder, header, netlist)

    parameters = fitted_parameters(runner)
    for name, value in parameters.items():
        if not math.isfinite(value) or (value <= 0 and name not in ("I_SHUNT",)):
            raise BenchError(f"the fit gave {name} = {value:g}")

    model_time, model_vout = model_step(folder, parameters)
    model_undershoot, model_error = step_figures(model_time, model_vout)
    step_time, step_vout = transistor_step(runner)
    transistor_undershoot, transistor_error = step_figures(step_time, step_vout)

    print(f"undershoot_error_pct = {fit.relative_error_pct(model_undershoot, transistor_undershoot):.6g}")
    print(f"model_undershoot_mv = {model_undershoot:.6g}")
    print(f"transistor_undershoot_mv = {transistor_undershoot:.6g}")
    print(f"model_error_pct = {model_error:.6g}")
    print(f"transistor_error_pct = {transistor_error:.6g}")
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
