# ----------------------------------------------------------------------------
# test_sar.py    trim search co-simulated against an ideal comparator
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = "trim_sar_cosim.so"

# Before reset only code[4] is high. A pulse on rst_n then clears it.
ORDER_DECK = "\n".join([
    "* trim_sar_cosim bit order",
    "vclk   clk_a    0 0",
    "vrst   rst_a    0 pwl(0 1 1u 1 1.01u 0 2u 0 2.01u 1)",
    "vstart start_a  0 0",
    "vcmp   cmp_a    0 0",
    "ain    [clk_a rst_a start_a cmp_a] [clk rst_n start cmp] tobits",
    ".model tobits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
    "asar   [clk rst_n start cmp] [sample cmp_clk c4 c3 c2 c1 c0 done] sar",
    f'.model sar d_cosim(simulation="./{LIBRARY}" delay=1n)',
    "aout   [sample cmp_clk c4 c3 c2 c1 c0 done] [o7 o6 o5 o4 o3 o2 o1 o0] tovolts",
    ".model tovolts dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-9 t_fall=1e-9)",
    ".control",
    "tran 10n 3u",
    *[line for bit in range(8) for line in (
        f"meas tran before{bit} find v(o{bit}) at=0.5u",
        f"meas tran after{bit} find v(o{bit}) at=2.9u",
        f"echo out{bit} = $&before{bit} $&after{bit}")],
    ".endc",
    ".end",
]) + "\n"


def cosim_library(folder):
    subprocess.run(["make", "-s", f"build/sar/{LIBRARY}"], cwd=ROOT, check=True, timeout=300)
    shutil.copyfile(ROOT / "build" / "sar" / LIBRARY, folder / LIBRARY)


def test_search_finds_every_target(tmp_path):
    for tool in ("verilator", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    cosim_library(tmp_path)

    done = subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "sar_cosim.sp")], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]

    found = dict(re.findall(r"^(code_\w+|failures) = (\S+)", text, re.M))
    expected = {"code_m16": -16, "code_m5": -5, "code_m1": -1, "code_0": 0, "code_p5": 5, "code_p15": 15}
    for name, code in expected.items():
        assert float(found[name]) == code, f"{name} = {found.get(name)}"
    assert float(found["failures"]) == 0


def test_wrapper_bits_go_msb_first(tmp_path):
    for tool in ("verilator", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    cosim_library(tmp_path)
    (tmp_path / "order.sp").write_text(ORDER_DECK)

    done = subprocess.run(["ngspice", "-b", "order.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]

    levels = {int(bit): (float(before), float(after))
              for bit, before, after in re.findall(r"^out(\d) = (\S+) (\S+)$", text, re.M)}
    assert sorted(levels) == list(range(8)), text[-2000:]
    for bit, (before, after) in levels.items():
        assert before == (1.0 if bit == 5 else 0.0), f"pins_out[{bit}] before reset = {before}"
        assert after == 0.0, f"pins_out[{bit}] after reset = {after}"


def test_synthesis_leaves_no_latch():
    assert shutil.which("yosys"), "yosys is not installed"
    subprocess.run(["yosys", "-q", "-p", "read_slang rtl/trim_sar.sv rtl/trim_sar_cosim.sv; "
                    "synth -top trim_sar_cosim; select -assert-none t:$_DLATCH*"],
                   cwd=ROOT, check=True, timeout=300)
