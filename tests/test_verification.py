# ----------------------------------------------------------------------------
# test_verification.py    stress, trim and crossing measurements
# ----------------------------------------------------------------------------

import importlib.util
from array import array
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress = load("stress", "benches/stress/stress.py")
stress_table = load("stress_table", "measure/stress_table.py")
trim_stats = load("trim_stats", "measure/trim_stats.py")
crossings = load("crossings_table", "measure/crossings_table.py")


# ----------------------------------------------------------------------------
# Hierarchy of the stress run
# ----------------------------------------------------------------------------

CELLS = """
* leaf with one device of each type and a low-voltage one
.subckt leaf IN OUT GND
XN1 OUT IN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XP1 OUT IN mid mid sg13_hv_pmos w=2u
+ l=0.5u
XL1 OUT IN GND GND sg13_lv_nmos w=1u l=0.13u
.ends leaf
.subckt top VIN VOUT GND
xa VIN inner GND leaf
xb inner VOUT GND leaf
.ends top
"""


def test_devices_get_hierarchical_nodes():
    subcircuits = stress.parse_subcircuits(CELLS)
    devices = stress.hv_devices(subcircuits, "top", ["vin", "vout", "0"])
    assert [device[1] for device in devices] == ["xdut.xa.xn1", "xdut.xa.xp1", "xdut.xb.xn1", "xdut.xb.xp1"]
    block, path, model, width, length, nodes = devices[3]
    assert (block, model, width, length) == ("leaf", "sg13_hv_pmos", "2u", "0.5u")
    assert nodes == {"d": "vout", "g": "xdut.inner", "s": "xdut.xb.mid", "b": "xdut.xb.mid"}
    assert devices[0][5] == {"d": "xdut.inner", "g": "vin", "s": "0", "b": "0"}


def test_port_count_mismatch_fails():
    subcircuits = stress.parse_subcircuits(CELLS)
    with pytest.raises(stress.StressError):
        stress.hv_devices(subcircuits, "top", ["vin", "vout"])


def test_unknown_top_fails():
    with pytest.raises(stress.StressError):
        stress.hv_devices(stress.parse_subcircuits(CELLS), "nothing", [])


# ----------------------------------------------------------------------------
# Raw file and stress figures
# ----------------------------------------------------------------------------

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    values = array("d", [value for row in table for value in row])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_raw_file_reads_back(tmp_path):
    time = [index * 0.25e-3 for index in range(5)]
    write_raw(tmp_path / "a.raw", ["time", "v(xdut.g)", "V(VOUT)"], [[at, at * 2, at * 3] for at in time])
    vectors = stress.read_raw(tmp_path / "a.raw")
    assert set(vectors) == {"time", "xdut.g", "vout"}
    assert vectors["vout"][4] == pytest.approx(3e-3)


def test_short_raw_file_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "a.raw")


def test_text_without_binary_marker_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "a.raw")


def test_stress_signs_times_and_phases():
    time = list([0.0, 100e-6, 400e-6, 800e-6])
    vectors = {"time": time, "g": list([0.0, 3.5, 1.0, 0.0]),
               "d": list([0.0, 0.0, 3.0, -0.5]), "s": list([0.0, 0.0, 0.0, 0.0])}
    device = ("leaf", "xdut.x1", "sg13_hv_nmos", "1u", "1u", {"d": "d", "g": "g", "s": "s", "b": "0"})
    row = stress.stress_rows([device], vectors)[0]
    assert (row["vgs_max"], row["vgs_min"], row["vgs_abs"]) == (3.5, 0.0, 3.5)
    assert row["vgs_phase"] == "start-up" and row["vgs_time_us"] == pytest.approx(100)
    assert (row["vgd_max"], row["vgd_min"]) == (3.5, -2.0)
    assert row["vds_abs"] == 3.0 and row["vds_phase"] == "load step"


def test_stress_of_a_negative_swing_keeps_its_sign():
    time = list([0.0, 800e-6])
    vectors = {"time": time, "g": list([0.0, -3.4]), "s": list([0.0, 0.0]),
               "d": list([0.0, 0.0])}
    device = ("leaf", "xdut.x1", "sg13_hv_pmos", "1u", "1u", {"d": "d", "g": "g", "s": "s", "b": "s"})
    row = stress.stress_rows([device], vectors)[0]
    assert row["vgs_abs"] == pytest.approx(3.4) and row["vgs_min"] == pytest.approx(-3.4)
    assert row["vgs_phase"] == "range change"


def test_unsaved_node_fails():
    vectors = {"time": list([0.0, 1.0]), "g": list([0.0, 1.0])}
    device = ("leaf", "xdut.x1", "sg13_hv_nmos", "1u", "1u", {"d": "d", "g": "g", "s": "0", "b": "0"})
    with pytest.raises(stress.StressError):
        stress.stress_rows([device], vectors)


# ----------------------------------------------------------------------------
# Stress table
# ----------------------------------------------------------------------------

def table_row(device, gs):
    row = {"block": "leaf", "device": device, "model": "sg13_hv_nmos", "w": "1u", "l": "0.45u"}
    for pair, value in (("gs", gs), ("gd", 1.0), ("ds", 2.0)):
        row.update({f"v{pair}_max": value, f"v{pair}_min": 0.0, f"v{pair}_abs": abs(value),
                    f"v{pair}_phase": "start-up", f"v{pair}_time_us": 1.0})
    return row


def test_worst_in_both_orders():
    low, high = table_row("x1", 2.0), table_row("x2", 3.4)
    assert stress_table.worst([low, high], "gs")["device"] == "x2"
    assert stress_table.worst([high, low], "gs")["device"] == "x2"


def test_overs_against_rating():
    rows = [table_row("x1", 3.2), table_row("x2", 3.4)]
    found = stress_table.overs(rows, stress_table.RATING_V)
    assert [(row["device"], pair) for row, pair in found] == [("x2", "gs")]
    assert len(stress_table.overs(rows, stress_table.MODEL_SOA_V)) == 2


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "stress.csv"
    path.write_text(",".join(stress_table.COLUMNS) + "\n" + ",".join(["x"] * len(stress_table.COLUMNS)) + "\n")
    with pytest.raises(stress_table.TableError):
        stress_table.read_rows(path)


def test_length_units():
    assert stress_table.length_um("0.45u") == pytest.approx(0.45)
    assert stress_table.length_um("4.5e-07") == pytest.approx(0.45)
    with pytest.raises(stress_table.TableError):
        stress_table.length_um("long")


# ----------------------------------------------------------------------------
# Trim distribution
# ----------------------------------------------------------------------------

def test_summary_known_answer():
    mean, sigma, worst = trim_stats.summary([1.0, 3.0, -5.0])
    assert mean == pytest.approx(-1 / 3)
    assert sigma == pytest.approx(4.163332, rel=1e-6)
    assert worst == -5.0
    assert trim_stats.summary([-5.0, 3.0, 1.0])[2] == -5.0


def test_histogram_edges():
    assert trim_stats.histogram([0.0, 1.99, 2.0, 5.5], 2.0) == [(0.0, 2.0, 2), (2.0, 4.0, 1), (4.0, 6.0, 1)]
    assert trim_stats.histogram([-1.0, 0.5], 1.0) == [(-1.0, 0.0, 1), (0.0, 1.0, 1)]


def test_sample_without_figures_is_listed(tmp_path):
    for number, text in ((10001, "code = 1\nvout_trimmed_v = 1.203\nuntrimmed_mv = 4\nerror_mv = 3\n"),
                         (10002, "code = -2\nvout_trimmed_v = 1.199\nuntrimmed_mv = 6.5\nerror_mv = 1\n"),
                         (10003, "trim: ngspice exited with 1\n")):
        folder = tmp_path / "spec" / "trim" / f"typ_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    good, missing = trim_stats.samples(tmp_path)
    assert list(good) == ["typ_sample_10001", "typ_sample_10002"]
    assert missing[0][0] == "typ_sample_10003"
    text, clean = trim_stats.report(tmp_path)
    assert not clean and "typ_sample_10003 gave no value" in text
    assert "moved away from 1.2 V    0 of 2" in text


def test_garbled_figure_fails():
    with pytest.raises(trim_stats.StatsError):
        trim_stats.figures("error_mv = lots\n")


# ----------------------------------------------------------------------------
# Crossing table
# ----------------------------------------------------------------------------

LOG = """core ss_cold: vend=0.598, offset_mv=2.0, drift_mv=1e-09
quiescent ss_cold vsel=0: iq_ua=3.2, iddl_na=100
quiescent ss_cold vsel=1: iq_ua=nan, iddl_na=100
loadstep ss_cold vsel=1: error_pct=2.0, undershoot_mv=75, efficiency_pct=99.5
blk_trim_comparator ss_cold: wrong_decisions=1, kick_uv=5
row quiescent, met on the schematic: 3.2 uA (at most 5)
"""


def test_run_lines_parse():
    found = crossings.runs(LOG)
    assert found[("quiescent", "ss_cold", "vsel=0")]["iq_ua"] == 3.2
    assert found[("core", "ss_cold", "")]["offset_mv"] == 2.0
    assert ("row", "quiescent,", "") not in found


def test_judging_against_rows_and_bench_prints():
    rows = crossings.limits()
    assert crossings.judge("loadstep.undershoot_mv", 75, rows) == ("<= 60", "MISSED")
    assert crossings.judge("loadstep.undershoot_mv", 40, rows)[1] == "met"
    limit, status = crossings.judge("loadstep.error_pct", 2.0, rows)
    assert status == "MISSED (typ row); met"
    assert crossings.judge("core.offset_mv", 13, rows)[1] == "MISSED"
    assert crossings.judge("blk_trim_comparator.wrong_decisions", 1, rows)[1] == "FAILED"
    assert crossings.judge("blk_fb_ladder.forced_ok", 1, rows)[1] == "pass"
    assert crossings.judge("quiescent.iq_ua", float("nan"), rows)[1] == "no value"


def test_missing_runs_are_misses():
    _, misses = crossings.table(LOG)
    assert any("ss_cold blk_fb_ladder" in miss and "no value" in miss for miss in misses)
    assert any("ff_hot core" in miss for miss in misses)
    assert any("undershoot_mv = 75" in miss for miss in misses)
    assert any("iq_ua = nan" in miss or "vsel=1: iq_ua" in miss for miss in misses)


def test_held_level_is_placed_where_it_is_first_reached():
    time = list([0.0, 50e-6, 400e-6, 900e-6])
    difference = list([0.0, 3.1595, 3.1598, 3.1600])
    high, high_time, low, low_time = stress.extremes(time, difference)
    assert high == pytest.approx(3.16) and high_time == pytest.approx(50e-6)
    assert low == 0.0 and low_time == 0.0
