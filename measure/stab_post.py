#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stab_post.py    stability figures of both loops for sign-off
# ----------------------------------------------------------------------------

import os
import sys

import margin

MAIN_FILE = "main_loop.txt"
BIAS_FILE = "bias_loop.txt"


def figures(signoff_dir):
    main = margin.measure_file(os.path.join(signoff_dir, MAIN_FILE))
    bias = margin.measure_file(os.path.join(signoff_dir, BIAS_FILE), "positive")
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
