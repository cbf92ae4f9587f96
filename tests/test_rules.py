# ----------------------------------------------------------------------------
# test_rules.py    LU.b and wide-metal scripts on drawn layouts
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT       = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
LU_B       = ROOT / "rules" / "lu_b.py"
WIDE_METAL = ROOT / "rules" / "wide_metal.py"

ACTIV       = (1, 0)
METAL1      = (8, 0)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2   = (134, 0)
METAL2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]

SUMMARY = re.compile(r"^(\S+): (\d+) violations(?:, (.*))?$")

# The test interpreter may lack klayout, so layouts are drawn by PYTHON_EXE
DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
for layer, datatype, x1, y1, x2, y2 in spec["boxes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(spec["gds"])
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def python_exe():
    assert os.access(PYTHON_EXE, os.X_OK), \
        f"{PYTHON_EXE} is missing, set PYTHON_EXE to a python3 with the klayout module"
    return PYTHON_EXE


def draw(folder, boxes, name="cell.gds"):
    path = folder / name
    spec = {"gds": str(path), "boxes": [[*layer, *box] for layer, box in boxes]}
    subprocess.run([python_exe(), "-c", DRAW], input=json.dumps(spec),
                   text=True, check=True, timeout=60)
    return path


def run_rule(script, gds, *extra):
    return subprocess.run([python_exe(), str(script), str(gds), *extra],
                          capture_output=True, text=True, timeout=120)


def summary(result):
    lines = result.stdout.strip().splitlines()
    assert lines, f"no output, stderr: {result.stderr}"
    match = SUMMARY.match(lines[-1])
    assert match, f"last line not a summary: {lines[-1]!r}"
    return match.group(1), int(match.group(2)), match.group(3)


def expect(result, code, count, worst=None):
    name, found, figure = summary(result)
    assert (result.returncode, found) == (code, count), result.stdout + result.stderr
    if worst is not None:
        assert worst in figure, figure
    return name


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie(x=0.0):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x, 0, x + 1, 1))]


def nplus(near, far):
    # N+ strip on the tie's row, from near to far um beyond its right side
    return [(ACTIV, (1 + near, 0, 1 + far, 1))]


def test_lu_b_tie_within_reach(tmp_path):
    gds = draw(tmp_path, tie() + nplus(10, 19.9))
    assert expect(run_rule(LU_B, gds), 0, 0) == "LU.b"


def test_lu_b_far_end_beyond_reach(tmp_path):
    gds = draw(tmp_path, tie() + nplus(10, 20.1))
    result = run_rule(LU_B, gds)
    expect(result, 1, 1, "20.100 um")
    place = re.search(r"at \(([-\d.]+), ([-\d.]+)\) um", result.stdout)
    assert place and abs(float(place.group(1)) - 21.1) < 0.005, result.stdout


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_lu_b_ignores_n_activ_in_a_well(tmp_path, well):
    gds = draw(tmp_path, tie() + nplus(40, 45) + [(well, (39, -2, 48, 3))])
    expect(run_rule(LU_B, gds), 0, 0)


def test_lu_b_p_activ_in_nwell_is_no_tie(tmp_path):
    gds = draw(tmp_path, tie() + [(NWELL, (-2, -2, 3, 3))] + nplus(5, 6))
    expect(run_rule(LU_B, gds), 1, 1, "no substrate tie")


@pytest.mark.parametrize("worst_first", [True, False])
def test_lu_b_reports_the_farthest(tmp_path, worst_first):
    # The worst strip is drawn first on the left, or last on the right
    def left(far):
        return [(ACTIV, (-far, 0, -10, 1))]

    strips = left(25) + nplus(10, 21) if worst_first else left(21) + nplus(10, 25)
    gds = draw(tmp_path, tie() + strips)
    expect(run_rule(LU_B, gds), 1, 2, "farthest N+ Activ 25.000 um")


def test_lu_b_needs_activ(tmp_path):
    gds = draw(tmp_path, [(METAL1, (0, 0, 1, 1))])
    result = run_rule(LU_B, gds)
    assert result.returncode == 2 and "no Activ" in result.stderr


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def pair(layer, width, space, length=5.0, run=None, neighbour=0.2):
    # A wide line and a neighbour to its right, overlapping over run um
    run = length if run is None else run
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, length - run, width + space + neighbour, 2 * length - run))]


@pytest.mark.parametrize("space, code, count", [(0.23, 0, 0), (0.21, 1, 1)])
def test_metal1_wide_line(tmp_path, space, code, count):
    gds = draw(tmp_path, pair(METAL1, 0.31, space))
    assert expect(run_rule(WIDE_METAL, gds), code, count) == "wide_metal"


def test_metal1_narrow_line(tmp_path):
    gds = draw(tmp_path, pair(METAL1, 0.30, 0.19))
    expect(run_rule(WIDE_METAL, gds), 0, 0)


@pytest.mark.parametrize("run, code, count", [(0.99, 0, 0), (1.0, 0, 0), (1.01, 1, 1)])
def test_metal1_parallel_run(tmp_path, run, code, count):
    gds = draw(tmp_path, pair(METAL1, 0.31, 0.21, run=run))
    expect(run_rule(WIDE_METAL, gds), code, count)


@pytest.mark.parametrize("layer", METAL2_TO_5)
@pytest.mark.parametrize("width, space, code, count",
                         [(0.40, 0.25, 0, 0), (0.40, 0.23, 1, 1), (0.39, 0.23, 0, 0)])
def test_metal2_to_5(tmp_path, layer, width, space, code, count):
    gds = draw(tmp_path, pair(layer, width, space))
    expect(run_rule(WIDE_METAL, gds), code, count)


@pytest.mark.parametrize("layer", [METAL1, METAL2_TO_5[1]])
@pytest.mark.parametrize("space, run, code, count",
                         [(0.61, 12.0, 0, 0), (0.59, 12.0, 1, 1), (0.59, 10.0, 0, 0)])
def test_ten_micron_line(tmp_path, layer, space, run, code, count):
    gds = draw(tmp_path, pair(layer, 10.1, space, length=12.0, run=run))
    result = run_rule(WIDE_METAL, gds)
    expect(result, code, count)
    assert count == 0 or ".f " in result.stdout


@pytest.mark.parametrize("width, space, run, code, count",
                         [(5.1, 5.01, 60, 0, 0), (5.1, 4.99, 60, 1, 1),
                          (5.1, 4.99, 49.99, 0, 0), (5.0, 4.99, 60, 0, 0)])
def test_topmetal2(tmp_path, width, space, run, code, count):
    gds = draw(tmp_path, pair(TOPMETAL2, width, space, length=60.0, run=run, neighbour=2.0))
    result = run_rule(WIDE_METAL, gds)
    expect(result, code, count)
    assert count == 0 or "TM2.bR" in result.stdout


def test_topmetal2_in_ind(tmp_path):
    boxes = pair(TOPMETAL2, 5.1, 4.99, length=60.0, neighbour=2.0) + [(IND, (-1, -1, 6, 61))]
    expect(run_rule(WIDE_METAL, draw(tmp_path, boxes)), 0, 0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_wide_metal_reports_the_smallest(tmp_path, worst_first):
    # The worst pair is drawn first at the origin, or last 20 um up
    spaces = (0.20, 0.21) if worst_first else (0.21, 0.20)
    boxes = []
    for step, space in enumerate(spaces):
        boxes += [(layer, (x1, y1 + 20 * step, x2, y2 + 20 * step))
                  for layer, (x1, y1, x2, y2) in pair(METAL1, 0.31, space)]
    expect(run_rule(WIDE_METAL, draw(tmp_path, boxes)), 1, 2, "smallest space 0.200 um (M1.e)")


def test_two_wide_lines_give_one_violation(tmp_path):
    gds = draw(tmp_path, pair(METAL1, 0.31, 0.21, neighbour=0.31))
    expect(run_rule(WIDE_METAL, gds), 1, 1)


def test_finger_of_the_same_line(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.5, 0.2, 0.7)), (METAL1, (0, 0.7, 5, 0.9))]
    expect(run_rule(WIDE_METAL, draw(tmp_path, boxes)), 1, 1, "0.200 um")


def test_pad_narrowing_to_a_line(tmp_path):
    boxes = [(METAL1, (0, 0, 2, 2)), (METAL1, (0.9, 2, 1.1, 6))]
    expect(run_rule(WIDE_METAL, draw(tmp_path, boxes)), 0, 0)


def test_wide_metal_needs_metal(tmp_path):
    result = run_rule(WIDE_METAL, draw(tmp_path, tie()))
    assert result.returncode == 2 and "no metal" in result.stderr


# ----------------------------------------------------------------------------
# Input failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", [LU_B, WIDE_METAL])
def test_missing_file(tmp_path, script):
    result = run_rule(script, tmp_path / "absent.gds")
    assert result.returncode == 2 and "no such file" in result.stderr
    assert "violations" not in result.stdout


@pytest.mark.parametrize("script", [LU_B, WIDE_METAL])
def test_unreadable_file(tmp_path, script):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"not a stream file\n")
    result = run_rule(script, gds)
    assert result.returncode == 2 and "cannot read" in result.stderr


@pytest.mark.parametrize("script", [LU_B, WIDE_METAL])
def test_empty_top_cell(tmp_path, script):
    result = run_rule(script, draw(tmp_path, []))
    assert result.returncode == 2 and "empty" in result.stderr


@pytest.mark.parametrize("script", [LU_B, WIDE_METAL])
def test_unknown_top_cell(tmp_path, script):
    result = run_rule(script, draw(tmp_path, tie() + pair(METAL1, 0.31, 0.23)), "absent_cell")
    assert result.returncode == 2 and "no cell absent_cell" in result.stderr
