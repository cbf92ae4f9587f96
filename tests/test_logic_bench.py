# ----------------------------------------------------------------------------
# test_logic_bench.py    logic bench output and the reset test
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PASSING = """\
case code_m16 target 0.569051 V  expected -16  found -16  pass
case code_m5  target 0.589288 V  expected  -5  found  -5  pass
case code_m1  target 0.596356 V  expected  -1  found  -1  pass
case code_0   target 0.598150 V  expected   0  found   0  pass
case code_p5  target 0.607282 V  expected   5  found   5  pass
case code_p15 target 0.626403 V  expected  15  found  15  pass
case reset    13 checks during reset, 0 with code, done, sample or cmp_clk not low  pass
bench_failures = 0
"""

ONE_MISS = PASSING.replace("found   5  pass", "found   4  FAIL").replace("= 0", "= 1")


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def test_counts_are_read():
    assert logic.check_bench(PASSING)[1] == 0
    assert logic.check_bench(ONE_MISS)[1] == 1
    assert logic.figure("reset_unknowns = 12\n", "reset_unknowns") == 12


@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("bench_failures = 0\n", ""),
    PASSING + "bench_failures = 0\n",
    PASSING.replace("= 0", "= none"),
    PASSING.replace("= 0", "= -1"),
    ONE_MISS.replace("= 1", "= 0"),
    "\n".join(line for line in PASSING.splitlines() if "code_p15" not in line),
    PASSING.replace("  pass\ncase code_m5", "\ncase code_m5"),
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.check_bench(text)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_unknowns(folder, rtl):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"),
                    str(ROOT / "benches" / "logic" / "trim_sar_reset_tb.sv"), str(rtl)], check=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return logic.figure(run.stdout, "reset_unknowns")


def test_reset_test_finds_a_register_without_reset(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    source = (ROOT / "rtl" / "trim_sar.sv").read_text()
    unreset, count = re.subn(r"\n\s*eval\s*<= 1'b0;(\n\s*done\s*<= 1'b0;)", r"\1", source, count=1)
    assert count == 1
    (tmp_path / "trim_sar.sv").write_text(unreset)

    assert reset_unknowns(tmp_path, tmp_path / "trim_sar.sv") > 0
