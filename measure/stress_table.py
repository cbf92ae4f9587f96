#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress_table.py    thick-oxide stress against the kit's ratings
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
from pathlib import Path

# SG13G2 Process Specification Rev. 1.2, sections 2.4 (HV-NMOS) and 2.5
# (HV-PMOS): VGS at most 3.3 V at 27 C, for LG of at least 0.6 um (NMOS) and
# 0.5 um (PMOS), and BVDSS of at least 5.3 V in magnitude. The gate-drain
# rating is taken equal to the gate-source one, since both cross the same oxide.
RATING_V    = {"gs": 3.3, "gd": 3.3, "ds": 5.3}
RATED_L_UM  = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

# SOA thresholds in the kit's thick-oxide model cards, whose check is off by
# default
MODEL_SOA_V = {"gs": 3.0, "gd": 3.0, "ds": 3.0}

PAIRS   = ("gs", "gd", "ds")
COLUMNS = ["block", "device", "model", "w", "l"] + [f"v{pair}_{item}" for pair in PAIRS
                                                   for item in ("max", "min", "abs", "phase", "time_us")]
FIGURES = ("vout_startup_v", "vout_load_v", "vout_range18_v", "vout_end_v", "hv_devices")


class TableError(Exception):
    pass


def length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip().lower())
    if not match:
        raise TableError(f"length '{text}' does not parse")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read_rows(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"{path} has columns {reader.fieldnames}")
        rows = []
        for number, row in enumerate(reader, start=2):
            for key in COLUMNS:
                if key.endswith(("_max", "_min", "_abs", "_time_us")):
                    try:
                        row[key] = float(row[key])
                    except ValueError:
                        raise TableError(f"{path} line {number}: {key} = '{row[key]}'") from None
                    if math.isnan(row[key]):
                        raise TableError(f"{path} line {number}: {key} is NaN")
            rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no device")
    return rows


def read_figures(path):
    text = Path(path).read_text()
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise TableError(f"{path} prints {name} {len(values)} times")
        found[name] = float(values[0])
    return found


def worst(rows, pair):
    """The row with the largest magnitude of one voltage, first in file order on a tie."""
    return max(rows, key=lambda row: row[f"v{pair}_abs"])


def overs(rows, ratings):
    return [(row, pair) for row in rows for pair in PAIRS if row[f"v{pair}_abs"] > ratings[pair]]


def signed(row, pair):
    high, low = row[f"v{pair}_max"], row[f"v{pair}_min"]
    return high if abs(high) >= abs(low) else low


def line(row, pair, limit):
    status = "OVER" if row[f"v{pair}_abs"] > limit else "ok"
    return (f"{row['block']:<16} V{pair.upper():<3} {row['device']:<28} {row['w'] + '/' + row['l']:<13} "
            f"{row[f'v{pair}_max']:7.3f} {row[f'v{pair}_min']:7.3f} {signed(row, pair):7.3f}  "
            f"{row[f'v{pair}_phase']:<13} {row[f'v{pair}_time_us']:8.2f}  {limit:4.1f}  {status}")


def report_run(table):
    rows = read_rows(table)
    figures = read_figures(table.parent / "command.log")
    if int(figures["hv_devices"]) != len(rows):
        raise TableError(f"{len(rows)} rows for {int(figures['hv_devices'])} devices")

    lines = [f"run {table.parent.name}, {len(rows)} thick-oxide devices"]
    lines.append("output: " + ", ".join(f"{name} {figures[name]:.4f}" for name in FIGURES[:4]))
    lines.append("")
    head = (f"{'block':<16} {'':<4} {'worst device':<28} {'W/L':<13} {'max':>7} {'min':>7} {'worst':>7}  "
            f"{'phase':<13} {'at (us)':>8}  {'limit':>4}  status")
    lines += [head, "-" * len(head)]
    for block in dict.fromkeys(row["block"] for row in rows):
        members = [row for row in rows if row["block"] == block]
        for pair in PAIRS:
            lines.append(line(worst(members, pair), pair, RATING_V[pair]))
    lines.append("")

    over = overs(rows, RATING_V)
    lines.append(f"devices over the documented rating    {len({row['device'] for row, _ in over})} "
                 f"({len(over)} voltages)")
    for row, pair in over:
        lines.append("  " + line(row, pair, RATING_V[pair]))
    soa = overs(rows, MODEL_SOA_V)
    lines.append(f"devices over the model cards' 3.0 V SOA thresholds    {len({row['device'] for row, _ in soa})}")
    for block in dict.fromkeys(row["block"] for row, _ in soa):
        for pair in PAIRS:
            members = [row for row, found in soa if row["block"] == block and found == pair]
            if members:
                lines.append(f"  {block:<16} V{pair.upper():<3} {len(members):4d} devices")

    short = [row for row in rows if length_um(row["l"]) < RATED_L_UM[row["model"]] - 1e-9]
    lines.append(f"devices shorter than the rated gate length    {len(short)}")
    for block in dict.fromkeys(row["block"] for row in short):
        members = [row for row in short if row["block"] == block]
        gate = max(members, key=lambda row: row["vgs_abs"])
        lines.append(f"  {block}: {len(members)} devices, largest |VGS| {gate['vgs_abs']:.3f} V on {gate['device']} "
                     f"(L = {gate['l']})")
    return lines, not over


def report(folder):
    tables = sorted(Path(folder).glob("spec/stress/*/stress.csv"))
    if not tables:
        raise TableError(f"no stress table under {folder}/spec/stress")
    lines, clean = [], True
    for table in tables:
        found, fine = report_run(table)
        lines += found + [""]
        clean = clean and fine
    return "\n".join(lines).rstrip(), clean


def main():
    if len(sys.argv) != 2:
        print("usage: stress_table.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        text, clean = report(sys.argv[1])
    except (TableError, OSError, KeyError) as error:
        print(f"stress_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
