#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_stats.py    distribution of trim mismatch samples
# ----------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "belay_rail.limits.toml"
FIGURES = ("error_mv", "untrimmed_mv", "code", "vout_trimmed_v")
VNOM    = 1.2
BIN_MV  = 2.0


class StatsError(Exception):
    pass


def figures(text):
    """The figures of one sample's log, or None for each one it lacks."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) > 1:
            raise StatsError(f"{name} is printed {len(values)} times")
        try:
            found[name] = float(values[0]) if values else None
        except ValueError:
            raise StatsError(f"'{name} = {values[0]}' does not parse") from None
    return found


def sample_order(log):
    corner, _, number = log.parent.name.rpartition("_sample_")
    return corner, int(number) if number.isdigit() else -1


def samples(folder):
    """Figures of every sample folder, and the samples that gave none."""
    logs = sorted(Path(folder).glob("spec/trim/*_sample_*/command.log"), key=sample_order)
    if not logs:
        raise StatsError(f"no sample logs under {folder}/spec/trim")
    good, missing = {}, []
    for log in logs:
        number = log.parent.name
        try:
            values = figures(log.read_text())
        except StatsError as error:
            missing.append((number, str(error)))
            continue
        lacking = [name for name, value in values.items() if value is None]
        if lacking:
            missing.append((number, "no " + ", ".join(lacking)))
        else:
            good[number] = values
    return good, missing


def summary(values):
    """Mean, sample standard deviation and the largest magnitude."""
    if len(values) < 2:
        raise StatsError(f"{len(values)} values, at least 2 needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(values, key=abs)


def histogram(values, width):
    """Counts in bins [k w, (k + 1) w) from the lowest bin to the highest."""
    if not values:
        raise StatsError("no values to bin")
    low, high = math.floor(min(values) / width), math.floor(max(values) / width)
    counts = {index: 0 for index in range(low, high + 1)}
    for value in values:
        counts[math.floor(value / width)] += 1
    return [(index * width, (index + 1) * width, counts[index]) for index in range(low, high + 1)]


def trim_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    found = [row["max"] for row in rows if row.get("figure") == "trim.error_mv" and "max" in row]
    if len(found) != 1:
        raise StatsError(f"{LIMITS.name} holds {len(found)} limits on trim.error_mv")
    return found[0]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def bars(values, width, unit):
    lines = []
    for low, high, count in histogram(values, width):
        lines.append(f"  {low:6.1f} to {high:6.1f} {unit} {count:4d}  {'#' * count}")
    return lines


def report(folder):
    good, missing = samples(folder)
    limit = trim_limit()
    if len(good) < 2:
        raise StatsError(f"{len(good)} samples gave figures")
    numbers = list(good)
    lines = [f"samples with figures    {len(good)} of {len(good) + len(missing)}"]
    for number, reason in missing:
        lines.append(f"{number} gave no value: {reason}")
    lines.append("")
    lines.append(f"{'figure':<22} {'mean':>9} {'sigma':>9} {'worst':>9}  worst run")
    signed = {number: (good[number]["vout_trimmed_v"] - VNOM) * 1e3 for number in numbers}
    columns = (("error_mv", {number: good[number]["error_mv"] for number in numbers}),
               ("trimmed error, signed", signed),
               ("untrimmed_mv", {number: good[number]["untrimmed_mv"] for number in numbers}),
               ("code", {number: good[number]["code"] for number in numbers}))
    for name, values in columns:
        mean, sigma, worst = summary(list(values.values()))
        where = min((number for number, value in values.items() if value == worst), key=numbers.index)
        lines.append(f"{name:<22} {mean:9.3f} {sigma:9.3f} {worst:9.3f}  {where}")
    for name in ("error_mv", "untrimmed_mv"):
        lines += ["", f"{name}, {BIN_MV:g} mV bins"]
        lines += bars([good[number][name] for number in numbers], BIN_MV, "mV")
    lines += ["", "code"]
    for low, _, count in histogram([good[number]["code"] for number in numbers], 1):
        lines.append(f"  {int(low):+4d}  {count:4d}  {'#' * count}")
    over = [number for number in numbers if good[number]["error_mv"] > limit]
    worse = [number for number in numbers if good[number]["error_mv"] > good[number]["untrimmed_mv"]]
    lines.append("")
    lines.append(f"samples that the trim moved away from 1.2 V    {len(worse)} of {len(numbers)}")
    lines.append(f"samples over the {limit:g} mV limit    {len(over)}"
                 + (" (" + ", ".join(str(number) for number in over) + ")" if over else ""))
    return "\n".join(lines), not missing and not over


def main():
    if len(sys.argv) != 2:
        print("usage: trim_stats.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        text, clean = report(sys.argv[1])
    except (StatsError, OSError, KeyError) as error:
        print(f"trim_stats: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
