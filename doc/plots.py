#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet plots and figure of merit from runs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import margin      # noqa: E402
import trim_stats  # noqa: E402

VNOM        = 1.2
CO_F        = 470e-9
DIO_A       = 20e-3 - 10e-6
STEP_EDGES  = (100e-6, 400e-6)
STEP_SPAN   = (-5e-6, 35e-6)
STEP_BASE   = (90e-6, 100e-6)
TRIM_BIN_MV = 1.0
LOOP_POINTS = (("typ", 0.02, "10u", 0),
               ("typ", 0.02, "20m", 0),
               ("slow", 0.02, "20m", 0),
               ("slow", 0.2, "20m", 0))
FIGSIZE     = (6.4, 3.4)
DPI         = 100
SUFFIXES    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """Rows of a wrdata file with exactly `columns` finite numbers each."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise PlotError(f"{path}: cannot read ({exc})") from None

    rows = []
    for number, line in enumerate(text.rstrip().splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise PlotError(f"{path}: line {number} has {len(fields)} columns, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: line {number} does not parse") from None
        if not all(map(math.isfinite, values)):
            raise PlotError(f"{path}: line {number} holds a non-finite value")
        if rows and values[0] <= rows[-1][0]:
            raise PlotError(f"{path}: line {number} does not rise in its first column")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, at least 2 needed")
    return rows


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise PlotError(f"'{text}' is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def point_of(name):
    """Corner and parameters of a run folder named like typ_esr_0.02_vsel_0."""
    corner, *rest = name.split("_")
    if len(rest) % 2:
        raise PlotError(f"run folder {name} does not pair names and values")
    point = {"corner": corner}
    for key, value in zip(rest[::2], rest[1::2]):
        point[key] = spice_number(value)
    return point


def find_runs(folder, filename):
    """Every file of that name under the folder, keyed by its run's point."""
    found = sorted(Path(folder).glob(f"**/{filename}"))
    if not found:
        raise PlotError(f"no {filename} under {folder}")
    return [(point_of(path.parent.name), path) for path in found]


def printed(path, name):
    """The one value printed as 'name = number' in a run's log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise PlotError(f"{path}: cannot read ({exc})") from None
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise PlotError(f"{path}: {name} is printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{path}: '{name} = {values[0]}' does not parse") from None


def load_text(load):
    return f"{load * 1e3:g} mA" if load >= 1e-3 else f"{load * 1e6:g} uA"


def label(point):
    parts = [point["corner"]]
    if "iload" in point:
        parts.append(load_text(point["iload"]))
    if "vsel" in point:
        parts.append(f"{1.2 + 0.6 * point['vsel']:.1f} V")
    if "esr" in point:
        parts.append(f"{point['esr'] * 1e3:g} mOhm")
    return ", ".join(parts)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def step_deviation(rows):
    """Time and VOUT less its settled value before the step, in mV."""
    base = [value for time, value in rows if STEP_BASE[0] <= time <= STEP_BASE[1]]
    if not base:
        raise PlotError("no samples before the load step")
    level = sum(base) / len(base)
    return [(time, (value - level) * 1e3) for time, value in rows]


def psrr_db(rows):
    """Frequency and PSRR in dB from f, re and im of v(vout), then of v(vin)."""
    result = []
    for frequency, out_re, out_im, in_re, in_im in rows:
        ripple_out = abs(complex(out_re, out_im))
        ripple_in = abs(complex(in_re, in_im))
        if ripple_out == 0.0 or ripple_in == 0.0:
            raise PlotError(f"zero ripple at {frequency:g} Hz")
        result.append((frequency, 20.0 * math.log10(ripple_in / ripple_out)))
    return result


def loop_gain(path, feedback):
    """Frequency, gain in dB and phase in degrees of one loop's return ratio."""
    try:
        frequencies, loop = margin.return_ratio(margin.read_wrdata(path))
        result = margin.phase_margin(frequencies, loop, feedback)
    except margin.LoopDataError as exc:
        raise PlotError(f"{path}: {exc}") from None
    gains = [margin.gain_db(value) for value in loop]
    phases = margin.unwrap_deg([math.degrees(math.atan2(value.imag, value.real)) for value in loop])
    return frequencies, gains, phases, result


def trim_errors(folder):
    """Signed trimmed error in mV of every sample log under the folder."""
    logs = sorted(Path(folder).glob("**/*_sample_*/command.log"))
    if not logs:
        raise PlotError(f"no trim sample logs under {folder}")
    errors = {}
    for log in logs:
        try:
            values = trim_stats.figures(log.read_text(errors="replace"))
        except trim_stats.StatsError as exc:
            raise PlotError(f"{log}: {exc}") from None
        if values["vout_trimmed_v"] is None:
            raise PlotError(f"{log}: no vout_trimmed_v")
        errors[log.parent.name] = (values["vout_trimmed_v"] - VNOM) * 1e3
    return errors


def figure_of_merit(co_f, dvpp_v, iq_a, dio_a):
    """Co x dVo,pp x IQ,min / dIo^2, in seconds."""
    if min(co_f, dvpp_v, iq_a, dio_a) <= 0.0:
        raise PlotError("every input of the figure of merit must be positive")
    return co_f * dvpp_v * iq_a / dio_a ** 2


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)")


def draw_step(folder, png):
    runs = find_runs(folder, "step_wave.txt")
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=FIGSIZE, sharey=True)
    for point, path in sorted(runs, key=lambda run: (run[0].get("vsel", 0), run[0].get("esr", 0))):
        trace = step_deviation(read_columns(path, 2))
        for axis, edge in zip(axes, STEP_EDGES):
            window = [(time, value) for time, value in trace
                      if edge + STEP_SPAN[0] <= time <= edge + STEP_SPAN[1]]
            axis.plot([(time - edge) * 1e6 for time, _ in window],
                      [value for _, value in window], label=label(point), linewidth=1)
    axes[0].set_title("10 uA to 20 mA, 100 ns edge")
    axes[1].set_title("20 mA to 10 uA, 100 ns edge")
    axes[0].set_ylabel("VOUT change (mV)")
    for axis in axes:
        axis.set_xlabel("time from edge (us)")
    axes[1].legend(loc="lower right")
    save(figure, png)


def draw_psrr(folder, png):
    runs = find_runs(folder, "psrr_sweep.txt")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGSIZE)
    for point, path in sorted(runs, key=lambda run: (run[0].get("iload", 0), run[0].get("esr", 0))):
        trace = psrr_db(read_columns(path, 5))
        axis.semilogx([f for f, _ in trace], [value for _, value in trace],
                      label=label(point), linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(loc="lower left")
    save(figure, png)


def select(runs, corner, esr, iload, vsel):
    want = spice_number(iload)
    for point, path in runs:
        if (point["corner"] == corner and math.isclose(point.get("esr", -1), esr)
                and math.isclose(point.get("iload", -1), want)
                and math.isclose(point.get("vsel", -1), vsel)):
            return point, path
    raise PlotError(f"no run at {corner}, esr {esr}, iload {iload}, vsel {vsel}")


def draw_loops(folder, png):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(FIGSIZE[0], 4.6), sharex=True)
    for column, (filename, feedback, title) in enumerate(
            (("main_loop.txt", "negative", "main loop"),
             ("bias_loop.txt", "positive", "adaptive-bias loop"))):
        runs = find_runs(folder, filename)
        for corner, esr, iload, vsel in LOOP_POINTS:
            point, path = select(runs, corner, esr, iload, vsel)
            frequencies, gains, phases, _ = loop_gain(path, feedback)
            axes[0][column].semilogx(frequencies, gains, label=label(point), linewidth=1)
            axes[1][column].semilogx(frequencies, phases, linewidth=1)
        axes[0][column].set_title(title)
        axes[0][column].set_ylim(-120, 100)
        axes[1][column].set_xlabel("frequency (Hz)")
    axes[1][0].set_ylim(-450, 0)
    axes[1][1].set_ylim(-630, 0)
    axes[0][0].set_ylabel("|T| (dB)")
    axes[1][0].set_ylabel("phase of T (deg)")
    axes[0][0].legend(loc="lower left", fontsize=7)
    save(figure, png)


def draw_trim(folder, png):
    errors = trim_errors(folder)
    values = list(errors.values())
    bins = trim_stats.histogram(values, TRIM_BIN_MV)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGSIZE)
    axis.bar([low + TRIM_BIN_MV / 2 for low, _, _ in bins], [count for _, _, count in bins],
             width=TRIM_BIN_MV * 0.9)
    axis.set_xlabel("trimmed VOUT - 1.2 V (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} mismatch samples")
    save(figure, png)


def report_ranges(folder):
    """Range-change time of every run, up and down, by load."""
    runs = find_runs(folder, "run.log")
    rows = []
    for point, path in runs:
        if "vsel" not in point or "iload" not in point:
            raise PlotError(f"{path.parent.name} names no vsel and iload")
        direction = "1.2 to 1.8 V" if point["vsel"] < 0.5 else "1.8 to 1.2 V"
        rows.append((point["iload"], direction, printed(path, "range_us"), path.parent.name))
    print(f"{'load':>8}  {'change':<13} {'time (us)':>10}  run")
    for load, direction, time, name in sorted(rows):
        print(f"{load_text(load):>8}  {direction:<13} {time:10.1f}  {name}")


def report_fom(step_folder, quiescent_folder):
    runs = [path for point, path in find_runs(step_folder, "step_wave.txt")
            if point["corner"] == "typ" and math.isclose(point.get("vsel", -1), 0)
            and math.isclose(point.get("esr", -1), 0.02)]
    if len(runs) != 1:
        raise PlotError(f"{len(runs)} typical 1.2 V, 20 mOhm step_wave runs under {step_folder}")
    path = runs[0]
    logs = [log for point, log in find_runs(quiescent_folder, "run.log")
            if point["corner"] == "typ" and math.isclose(point.get("vsel", -1), 0)]
    if len(logs) != 1:
        raise PlotError(f"{len(logs)} typical 1.2 V quiescent runs under {quiescent_folder}")
    dvpp_mv = printed(path.parent / "run.log", "dvpp_mv")
    iq_ua = printed(logs[0], "iq_ua")
    fom = figure_of_merit(CO_F, dvpp_mv * 1e-3, iq_ua * 1e-6, DIO_A)
    print(f"step run    {path.parent}")
    print(f"idle run    {logs[0].parent}")
    print(f"co_nf       = {CO_F * 1e9:g}")
    print(f"dvpp_mv     = {dvpp_mv:g}")
    print(f"iq_min_ua   = {iq_ua:g}")
    print(f"dio_ma      = {DIO_A * 1e3:g}")
    print(f"fom_ps      = {fom * 1e12:.4g}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("step", "psrr", "loops", "trim"):
        command = commands.add_parser(name)
        command.add_argument("folder")
        command.add_argument("png")
    fom = commands.add_parser("fom")
    fom.add_argument("step_folder")
    fom.add_argument("quiescent_folder")
    ranges = commands.add_parser("ranges")
    ranges.add_argument("folder")
    arguments = parser.parse_args(argv)

    drawers = {"step": draw_step, "psrr": draw_psrr, "loops": draw_loops, "trim": draw_trim}
    try:
        if arguments.command == "fom":
            report_fom(arguments.step_folder, arguments.quiescent_folder)
        elif arguments.command == "ranges":
            report_ranges(arguments.folder)
        else:
            drawers[arguments.command](arguments.folder, arguments.png)
    except PlotError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
