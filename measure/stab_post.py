#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stab_post.py    stability figures of both loops for sign-off
# ----------------------------------------------------------------------------

import math
import os
import sys

import margin

MAIN_FILE     = "main_loop.txt"
BIAS_FILE     = "bias_loop.txt"
STAGE_FILE    = "stage1_gain.txt"
STAGE_COLUMNS = 5


def stage1_gain(path):
    """Gain from FB to VG at the lowest frequency, signed.

    Each line holds f, re and im of v(vg), re and im of v(fb_brk). A
    latched beta pair shows as a negative or very large gain.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as exc:
        raise margin.LoopDataError(f"{path}: cannot read ({exc})") from None

    fields = lines[0].split()
    if len(fields) != STAGE_COLUMNS:
        raise margin.LoopDataError(f"{path}: line 1 has {len(fields)} "
                                   f"columns, {STAGE_COLUMNS} expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise margin.LoopDataError(f"{path}: line 1 does not parse") from None

    drive = complex(values[3], values[4])
    if not all(map(math.isfinite, values)) or drive == 0:
        raise margin.LoopDataError(f"{path}: no finite FB drive on line 1")
    return (complex(values[1], values[2]) / drive).real


def figures(signoff_dir):
    main = margin.measure_file(os.path.join(signoff_dir, MAIN_FILE))
    bias = margin.measure_file(os.path.join(signoff_dir, BIAS_FILE), "positive")
    stage = stage1_gain(os.path.join(signoff_dir, STAGE_FILE))
    return [
        ("pm_main_deg",  main.pm_deg),
        ("fc_main_hz",   main.fc_hz),
        ("pm_bias_deg",  bias.pm_deg),
        ("fc_bias_hz",   bias.fc_hz),
        ("peak_bias_db", bias.peak_db),
        ("peak_main_db", main.peak_db),
        ("gm_main_db",   main.gm_db),
        ("fg_main_hz",   main.fg_hz),
        ("gm_bias_db",   bias.gm_db),
        ("fg_bias_hz",   bias.fg_hz),
        ("stage1_gain",  stage),
        ("dmin_main",    main.dmin),
        ("fd_main_hz",   main.fd_hz),
        ("dmin_bias",    bias.dmin),
        ("fd_bias_hz",   bias.fd_hz),
    ]


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR", "")
    if not signoff_dir:
        print("stab_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Both loops are measured before anything is printed
    try:
        rows = figures(signoff_dir)
    except margin.LoopDataError as exc:
        print(f"stab_post: {exc}", file=sys.stderr)
        return 1

    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
