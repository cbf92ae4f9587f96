# ----------------------------------------------------------------------------
# test_model_fit.py    known-answer checks of the model fits
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model_fit as fit  # noqa: E402


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path, "0 1 2\n1 3 4\n2 5 6\n")
    table = fit.read_table(path, ["x", "a", "b"])
    assert table["a"].tolist() == [1, 3, 5]
    assert table["b"].tolist() == [2, 4, 6]


@pytest.mark.parametrize("text", ["0 1 2\n1 3\n2 5 6\n", "0 1 2\n1 3 x\n2 5 6\n",
                                  "0 1 2\n1 3 nan\n2 5 6\n", "0 1 2\n", ""])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(fit.FitError):
        fit.read_table(write(tmp_path, text), ["x", "a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "absent.txt", ["x"])


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def test_crossing_takes_the_asked_edge():
    x = np.arange(5.0)
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert fit.crossing(x, y, 1.0, rising=True) == pytest.approx(0.5)
    assert fit.crossing(x, y, 1.0, rising=False) == pytest.approx(1.5)
    assert fit.crossing(x, y, 1.0) == pytest.approx(0.5)


def test_crossing_without_one_fails():
    with pytest.raises(fit.FitError):
        fit.crossing([0, 1, 2], [0, 1, 2], 1.5, rising=False)
    with pytest.raises(fit.FitError):
        fit.crossing([0, 1, 2], [0, 1, 2], 5.0)


def test_line_and_value():
    assert fit.fit_line([1, 2, 3], [5, 3, 1]) == pytest.approx((-2.0, 7.0))
    assert fit.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20.0)
    with pytest.raises(fit.FitError):
        fit.value_at([0, 1, 2], [0, 10, 30], 2.5)
    with pytest.raises(fit.FitError):
        fit.fit_line([1, 1], [2, 3])


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

def test_ekv_recovers_its_parameters():
    drive = np.linspace(0.2, 1.6, 281)
    current = fit.ekv_current(drive, 6e-4, 0.58, 0.072)
    specific, threshold, slope = fit.fit_ekv(drive, current, 1e-6, 40e-3)
    assert specific == pytest.approx(6e-4, rel=0.01)
    assert threshold == pytest.approx(0.58, abs=2e-3)
    assert slope == pytest.approx(0.072, rel=0.01)


def test_ekv_fails_on_a_curve_it_cannot_follow():
    drive = np.linspace(0.2, 1.6, 281)
    current = 1e-3 * np.exp(-((drive - 0.9) / 0.2) ** 2)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(drive, current, 1e-6, 40e-3)


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def drive_curve(balance, gm, down, up):
    fb = np.linspace(0.5, 0.7, 401)
    error = balance - fb
    limit = np.where(error > 0, down, up)
    return fb, limit * np.tanh(gm * error / limit)


def test_pull_curve_reads_balance_slope_and_both_limits():
    fb, current = drive_curve(0.601, 1e-3, 30e-6, 20e-6)
    curve = fit.pull_curve(fb, current, 0.05)
    assert curve["balance"] == pytest.approx(0.601, abs=1e-5)
    assert curve["gm"] == pytest.approx(1e-3, rel=0.01)
    assert curve["down"] == pytest.approx(30e-6 * math.tanh(50e-3 * 1e-3 / 30e-6), rel=1e-3)
    assert curve["up"] == pytest.approx(20e-6 * math.tanh(50e-3 * 1e-3 / 20e-6), rel=1e-3)


def test_pull_curve_refuses_a_reversed_buffer():
    fb, current = drive_curve(0.6, 1e-3, 30e-6, 20e-6)
    with pytest.raises(fit.FitError):
        fit.pull_curve(fb, -current, 0.05)


def test_tail_fit_separates_both_limits_and_the_shunt():
    extra = np.array([0.0, 5e-6, 25e-6])
    fixed, shunt = 0.8e-6, 0.1e-6
    downs = 1.3 * (fixed + extra) - shunt
    ups = 1.1 * (fixed + extra) + shunt
    result = fit.tail_fit(extra, downs, ups)
    assert result["pull_down"] == pytest.approx(1.3)
    assert result["pull_up"] == pytest.approx(1.1)
    assert result["fixed"] == pytest.approx(fixed, rel=1e-6)
    assert result["shunt"] == pytest.approx(shunt, rel=1e-6)
    swapped = fit.tail_fit(extra, ups, downs)
    assert swapped["pull_down"] == pytest.approx(1.1)
    assert swapped["shunt"] == pytest.approx(-shunt, rel=1e-6)


def test_half_power_of_one_pole():
    frequency = np.geomspace(1e3, 1e9, 121)
    magnitude = 2e-3 / np.sqrt(1 + (frequency / 3e6) ** 2)
    assert fit.half_power(frequency, magnitude) == pytest.approx(3e6, rel=0.01)


# ----------------------------------------------------------------------------
# Mirror and ladder
# ----------------------------------------------------------------------------

def test_settling_recovers_final_jump_and_tau():
    t = np.linspace(0, 4e-6, 2001)
    value = np.where(t < 0.3e-6, 1e-6, 25e-6 - 8e-6 * np.exp(-(t - 0.3e-6) / 250e-9))
    final, jump, tau = fit.fit_settling(t, value, 0.3e-6)
    assert final == pytest.approx(25e-6, rel=1e-3)
    assert jump == pytest.approx(8e-6, rel=1e-2)
    assert tau == pytest.approx(250e-9, rel=1e-2)


def test_settling_of_a_falling_value_keeps_its_sign():
    t = np.linspace(0, 4e-6, 2001)
    value = 5e-6 + 8e-6 * np.exp(-t / 250e-9)
    final, jump, tau = fit.fit_settling(t, value, 0.0)
    assert final == pytest.approx(5e-6, rel=1e-3)
    assert jump == pytest.approx(-8e-6, rel=1e-2)


def test_feedforward_of_a_pole_zero_pair():
    frequency = np.geomspace(1, 1e8, 161)
    s = 2j * np.pi * frequency
    tau = 1.2e-6
    response = 0.5 + (0.9 - 0.5) * s * tau / (1 + s * tau)
    ratio, high, found = fit.fit_feedforward(frequency, response)
    assert ratio == pytest.approx(0.5, rel=1e-6)
    assert high == pytest.approx(0.9, rel=1e-3)
    assert found == pytest.approx(tau, rel=0.02)


def test_feedforward_missing_fails():
    frequency = np.geomspace(1, 1e8, 161)
    with pytest.raises(fit.FitError):
        fit.fit_feedforward(frequency, np.full(len(frequency), 0.5 + 0j))


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------

def test_window_mean_weighs_by_time():
    t = np.array([0.0, 1.0, 1.1, 4.0])
    v = np.array([0.0, 1.0, 1.0, 1.0])
    assert fit.window_mean(t, v, 0.0, 4.0) == pytest.approx((0.5 + 3.0) / 4.0)
    assert fit.window_min(t, v, 0.0, 4.0) == 0.0
    with pytest.raises(fit.FitError):
        fit.window_mean(t, v, 5.0, 6.0)


@pytest.mark.parametrize("order", [(1.20, 1.17, 1.21), (1.21, 1.20, 1.17), (1.17, 1.21, 1.20)])
def test_error_takes_the_worst_window(order):
    assert fit.error_pct(list(order), 1.2) == pytest.approx(2.5)


def test_error_needs_windows_and_a_nominal():
    with pytest.raises(fit.FitError):
        fit.error_pct([], 1.2)
    with pytest.raises(fit.FitError):
        fit.error_pct([1.2], 0.0)


def test_relative_error_both_ways():
    assert fit.relative_error_pct(50.0, 40.0) == pytest.approx(25.0)
    assert fit.relative_error_pct(30.0, 40.0) == pytest.approx(25.0)
    with pytest.raises(fit.FitError):
        fit.relative_error_pct(30.0, 0.0)
