# ----------------------------------------------------------------------------
# test_plots.py    datasheet plot data and figure of merit
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_columns_read_back(tmp_path):
    path = write(tmp_path / "wave.txt", " 0.0 1.2\n 1e-6 1.19\n 2e-6 1.21\n")
    assert plots.read_columns(path, 2) == [[0.0, 1.2], [1e-6, 1.19], [2e-6, 1.21]]


@pytest.mark.parametrize("text", ["0 1.2\n1e-6 x\n", "0 1.2\n1e-6 1.2 3\n",
                                  "0 1.2\n0 1.2\n", "0 1.2\n1e-6 nan\n", "0 1.2\n", ""])
def test_garbled_columns_fail(tmp_path, text):
    path = write(tmp_path / "wave.txt", text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "absent.txt", 2)


def test_run_folder_names():
    point = plots.point_of("typ_esr_0.02_iload_20m_vsel_0")
    assert point == {"corner": "typ", "esr": 0.02, "iload": pytest.approx(0.02), "vsel": 0.0}
    assert plots.point_of("slow_iload_10u_vsel_1.0")["iload"] == pytest.approx(1e-5)
    with pytest.raises(plots.PlotError):
        plots.point_of("typ_esr")
    with pytest.raises(plots.PlotError):
        plots.point_of("typ_esr_low")


def test_printed_figure(tmp_path):
    log = write(tmp_path / "run.log", "vmin = 1\ndvpp_mv = 4.5000e+01\n")
    assert plots.printed(log, "dvpp_mv") == 45.0
    write(log, "dvpp_mv = 45\ndvpp_mv = 46\n")
    with pytest.raises(plots.PlotError):
        plots.printed(log, "dvpp_mv")
    write(log, "undershoot_mv = 45\n")
    with pytest.raises(plots.PlotError):
        plots.printed(log, "dvpp_mv")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_psrr_known_answer():
    rows = [[1e3, 0.0, 0.01, 1.0, 0.0], [1e6, 1.0, 0.0, 0.1, 0.0]]
    assert plots.psrr_db(rows) == [(1e3, pytest.approx(40.0)), (1e6, pytest.approx(-20.0))]


def test_psrr_without_ripple_fails():
    with pytest.raises(plots.PlotError):
        plots.psrr_db([[1e3, 0.0, 0.0, 1.0, 0.0]])


def test_step_deviation_keeps_sign():
    rows = [[90e-6, 1.2], [95e-6, 1.2], [100e-6, 1.2], [101e-6, 1.15], [400e-6, 1.23]]
    trace = dict(plots.step_deviation(rows))
    assert trace[101e-6] == pytest.approx(-50.0)
    assert trace[400e-6] == pytest.approx(30.0)
    with pytest.raises(plots.PlotError):
        plots.step_deviation([[0.0, 1.2], [1e-6, 1.2]])


def test_loop_gain_of_a_single_pole(tmp_path):
    # With no current injection D equals V1, so V1 = T / (1 + T) gives T back
    lines = []
    for k in range(81):
        frequency = 10.0 ** (k / 10)
        loop = 1000.0 / (1.0 + 1j * frequency / 100.0)
        v1 = loop / (1.0 + loop)
        lines.append(f"{frequency:.6e} {v1.real:.12e} {v1.imag:.12e} 0 0 0 0 0 0")
    path = write(tmp_path / "main_loop.txt", "\n".join(lines) + "\n")
    frequencies, gains, phases, result = plots.loop_gain(path, "negative")
    assert gains[0] == pytest.approx(60.0, abs=0.01)
    assert phases[-1] == pytest.approx(-90.0, abs=0.1)
    assert result.fc_hz == pytest.approx(1e5, rel=0.01)


def test_loop_gain_of_a_garbled_file_fails(tmp_path):
    path = write(tmp_path / "main_loop.txt", "1 0.5 0 0 0 0 0 0\n")
    with pytest.raises(plots.PlotError):
        plots.loop_gain(path, "negative")
    with pytest.raises(plots.PlotError):
        plots.loop_gain(tmp_path / "absent.txt", "negative")


def test_trim_errors_are_signed(tmp_path):
    write(tmp_path / "spec/trim/typ_sample_1/command.log", "error_mv = 3.6\nvout_trimmed_v = 1.2036\n")
    write(tmp_path / "spec/trim/typ_sample_2/command.log", "error_mv = 3.6\nvout_trimmed_v = 1.1964\n")
    errors = plots.trim_errors(tmp_path)
    assert errors == {"typ_sample_1": pytest.approx(3.6), "typ_sample_2": pytest.approx(-3.6)}


def test_trim_sample_without_output_fails(tmp_path):
    write(tmp_path / "trim/typ_sample_1/command.log", "error_mv = 3.6\n")
    with pytest.raises(plots.PlotError):
        plots.trim_errors(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.trim_errors(tmp_path / "empty")


def test_figure_of_merit_of_the_reference_design():
    # 470 nF, 25 mV, 0.9 uA and 50 mA give the 4 ps of the reference's Table II
    fom = plots.figure_of_merit(470e-9, 25e-3, 0.9e-6, 50e-3)
    assert fom == pytest.approx(4.23e-12, rel=1e-3)
    with pytest.raises(plots.PlotError):
        plots.figure_of_merit(470e-9, 0.0, 0.9e-6, 50e-3)


def test_missing_run_exits_non_zero(tmp_path, capsys):
    assert plots.main(["psrr", str(tmp_path), str(tmp_path / "psrr.png")]) == 1
    assert plots.main(["fom", str(tmp_path), str(tmp_path / "run.log")]) == 1
    assert not (tmp_path / "psrr.png").exists()


def test_range_table(tmp_path, capsys):
    write(tmp_path / "typ_iload_1m_vsel_1.0/run.log", "err_end_pct = 0.3\nrange_us = 2.71e+02\n")
    write(tmp_path / "typ_iload_20m_vsel_0.0/run.log", "range_us = 1.9e+01\n")
    plots.report_ranges(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:6] == ["1", "mA", "1.8", "to", "1.2", "V"]
    assert float(lines[1].split()[6]) == pytest.approx(271.0)
    assert lines[2].split()[2:5] == ["1.2", "to", "1.8"]


def test_range_run_without_time_fails(tmp_path):
    write(tmp_path / "typ_iload_10u_vsel_1.0/run.log", "range: output still outside the 2 % band at the end\n")
    with pytest.raises(plots.PlotError):
        plots.report_ranges(tmp_path)
