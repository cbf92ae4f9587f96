#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    trim_sar bench around the model and reset test
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
RTL   = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "model" / "belay_rail_model.sv"

CASES = ("code_m16", "code_m5", "code_m1", "code_0", "code_p5", "code_p15", "reset")

BENCH_SOURCES = (BENCH / "trim_sar_tb.sv", RTL, MODEL)
RESET_SOURCES = (BENCH / "trim_sar_reset_tb.sv", RTL)


class LogicError(Exception):
    pass


def figure(text, name):
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines '{name} = ...', one expected")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"'{name} = {found[0]}' is no count")
    return int(found[0])


def case_lines(text):
    """The bench's case lines, one for each case and in order."""
    lines = [line for line in text.splitlines() if line.startswith("case ")]
    names = tuple(line.split()[1] if len(line.split()) > 1 else "" for line in lines)
    if names != CASES:
        raise LogicError(f"case lines {' '.join(names) or 'none'}, expected {' '.join(CASES)}")
    return lines


def check_bench(text):
    lines = case_lines(text)
    failures = figure(text, "bench_failures")
    failed = sum(1 for line in lines if line.rstrip().endswith("FAIL"))
    passed = sum(1 for line in lines if line.rstrip().endswith("pass"))
    if failed + passed != len(lines) or failed != failures:
        raise LogicError(f"bench_failures = {failures} against {failed} case lines that fail")
    return lines, failures


def simulate(folder, name, sources):
    binary = folder / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                 capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not binary.is_file():
        raise LogicError(f"iverilog failed on the {name} run:\n{compile_run.stdout}{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    if run.returncode != 0 or "$finish called" not in text:
        raise LogicError(f"vvp stopped in the {name} run (exit {run.returncode}):\n{text[-2000:]}")
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("SIGNOFF_DIR is not set; the bench runs under signoff")
        return 1
    folder = Path(folder).resolve()

    try:
        bench = simulate(folder, "bench", BENCH_SOURCES)
        lines, failures = check_bench(bench)
        reset = simulate(folder, "reset", RESET_SOURCES)
        unknowns = figure(reset, "reset_unknowns")
        summary = [line for line in reset.splitlines() if line.startswith("reset test:")]
    except (OSError, LogicError) as error:
        print(f"logic: {error}")
        return 1

    print("\n".join(lines + summary))
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
