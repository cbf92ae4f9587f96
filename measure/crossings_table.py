#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py    block figures at the range crossings, judged
# ----------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
LIMITS   = (ROOT / "signoff" / "belay_rail.limits.toml", ROOT / "signoff" / "belay_core.limits.toml")
CORNERS  = ("ss_cold", "ff_hot", "sf_typ", "fs_typ")
CASES    = {"core": ("",), "blk_fb_ladder": ("",), "blk_trim_comparator": ("",),
            "quiescent": ("vsel=0", "vsel=1"), "loadstep": ("vsel=0", "vsel=1")}

# Pass prints of the block benches, which have no row
BENCH_CHECKS = {"blk_fb_ladder.forced_ok": ("min", 1), "blk_trim_comparator.wrong_decisions": ("max", 0)}

# Figures that the tables show, in order; the others stay in the log
SHOWN = {
    "core": ("offset_mv", "drift_mv"),
    "blk_fb_ladder": ("forced_ok", "vddl_good_v", "iq_ua", "settle_us", "ratio_err_pct", "ratio18_err_pct"),
    "blk_trim_comparator": ("wrong_decisions", "kick_uv", "iq_na", "iactive_ua"),
    "quiescent": ("iq_ua", "iddl_na"),
    "loadstep": ("error_pct", "undershoot_mv", "efficiency_pct"),
}

RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class TableError(Exception):
    pass


def runs(text):
    """Figures of every run line of a signoff sim log, keyed by bench, corner and case."""
    found = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match or match.group(1) not in CASES:
            continue
        bench, corner, case, body = match.group(1), match.group(2), match.group(3).strip(), match.group(4)
        figures = {}
        for item in body.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                figures = None
                break
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures = None
                break
        found[(bench, corner, case)] = figures if figures else None
    return found


def limits():
    """Rows of the locked limits files, keyed by their figure."""
    found = {}
    for path in LIMITS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "min" not in row and "max" not in row:
                continue
            found.setdefault(row["figure"], []).append(row)
    if not found:
        raise TableError("no limits read")
    return found


def judge(key, value, rows):
    """Limit text and status of one figure, from its rows or its bench's pass print."""
    if value is None or math.isnan(value):
        return "", "no value"
    verdicts = []
    for row in rows.get(key, []):
        text, met = [], True
        if "min" in row:
            text.append(f">= {row['min']:g}")
            met = met and value >= row["min"]
        if "max" in row:
            text.append(f"<= {row['max']:g}")
            met = met and value <= row["max"]
        notes = []
        if row.get("stretch"):
            notes.append("stretch")
        if row.get("corners") == ["typ"]:
            notes.append("typ row")
        status = ("met" if met else "MISSED") + (f" ({', '.join(notes)})" if notes else "")
        verdicts.append((" ".join(text), status))
    if key in BENCH_CHECKS:
        kind, bound = BENCH_CHECKS[key]
        met = value >= bound if kind == "min" else value <= bound
        verdicts.append((f"{'>=' if kind == 'min' else '<='} {bound:g}", "pass" if met else "FAILED"))
    if not verdicts:
        return "", ""
    return "; ".join(text for text, _ in verdicts), "; ".join(status for _, status in verdicts)


def table(text):
    found = runs(text)
    rows = limits()
    lines, misses = [], []
    header = f"{'corner':<9} {'bench':<20} {'case':<7} {'figure':<16} {'value':>11}  {'limit':<16} status"
    for corner in CORNERS:
        lines += [header, "-" * len(header)]
        for bench, cases in CASES.items():
            for case in cases:
                figures = found.get((bench, corner, case))
                if figures is None:
                    lines.append(f"{corner:<9} {bench:<20} {case:<7} {'(run)':<16} {'':>11}  {'':<16} no value")
                    misses.append(f"{corner} {bench} {case}: the run gave no value")
                    continue
                for name in SHOWN[bench]:
                    value = figures.get(name)
                    key = f"{bench}.{name}"
                    limit, status = judge(key, value, rows)
                    shown = "" if value is None else f"{value:11.5g}"
                    lines.append(f"{corner:<9} {bench:<20} {case:<7} {name:<16} {shown:>11}  {limit:<16} {status}")
                    if "MISSED" in status or "FAILED" in status or status == "no value":
                        misses.append(f"{corner} {bench} {case}: {name} = {shown.strip() or 'none'}, "
                                      f"limit {limit}, {status}")
        lines.append("")
    return "\n".join(lines), misses


def main():
    if len(sys.argv) != 2:
        print("usage: crossings_table.py SIM_LOG", file=sys.stderr)
        return 2
    try:
        text, misses = table(Path(sys.argv[1]).read_text())
    except (TableError, OSError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"misses at the crossings    {len(misses)}")
    for miss in misses:
        print(f"  {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
