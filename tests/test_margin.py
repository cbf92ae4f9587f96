# ----------------------------------------------------------------------------
# test_margin.py    checks of the Tian probe and phase margin
# ----------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import margin  # noqa: E402

DECK      = ROOT / "tests" / "tian_check.sp"
STAB_POST = ROOT / "measure" / "stab_post.py"

PM_TOL_DEG = 0.05
FC_TOL     = 5e-4


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def log_sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10.0 ** (k / per_decade) for k in range(count + 1)]


def measure(loop, frequencies, feedback="negative"):
    return margin.phase_margin(frequencies, [loop(f) for f in frequencies], feedback)


def solve3(matrix, rhs):
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    base = det(matrix)
    result = []
    for column in range(3):
        trial = [list(row) for row in matrix]
        for row in range(3):
            trial[row][column] = rhs[row]
        result.append(det(trial) / base)
    return result


def probe_runs(gain, y_drive, y_load, plus_on_drive=True):
    """Two probe runs on a loop broken between a driving and a load node.

    The driving node is an ideal source gain * v(load) behind admittance
    y_drive, the load node has admittance y_load to ground. The nodal
    equations of the probed circuit are solved directly. iinj flows into
    the + node of vinj and V is taken there, as the bench does.
    Returns (V1, I1, V2, I2).
    """
    runs = []
    for v_inj, i_inj in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns v(drive), v(load) and i(vinj), rows vinj and both KCLs
        if plus_on_drive:
            matrix = [[1.0, -1.0, 0.0],
                      [y_drive, -gain * y_drive, 1.0],
                      [0.0, y_load, -1.0]]
            rhs = [v_inj, i_inj, 0.0]
        else:
            matrix = [[-1.0, 1.0, 0.0],
                      [y_drive, -gain * y_drive, -1.0],
                      [0.0, y_load, 1.0]]
            rhs = [v_inj, 0.0, i_inj]
        v_drive, v_load, current = solve3(matrix, rhs)
        runs += [v_drive if plus_on_drive else v_load, current]
    return runs


def probe_lines(frequencies, runs):
    lines = []
    for frequency, (v1, i1, v2, i2) in zip(frequencies, runs):
        values = [frequency]
        for value in (v1, i1, v2, i2):
            values += [value.real, value.imag]
        lines.append(" " + " ".join(f"{x: .8e}" for x in values))
    return lines


def write_probe_file(path, frequencies, runs):
    Path(path).write_text("\n".join(probe_lines(frequencies, runs)) + "\n")


def analytic_margin(loop, low, high):
    """PM and crossover of an analytic T with one crossing in [low, high]."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) >= 1.0:
            low = middle
        else:
            high = middle
    phase = math.degrees(cmath.phase(loop(low)))
    return 180.0 - abs(phase), low


# ----------------------------------------------------------------------------
# Loops with a known answer
# ----------------------------------------------------------------------------

def two_pole(gain, f1, f2):
    return lambda f: gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def resonance(gain, f0, q, mirrored=False):
    """gain / (1 + s/(q w0) + (s/w0)^2), or the same with s -> w0^2/s."""
    def loop(f):
        x = f0 / f if mirrored else f / f0
        denominator = 1 - x * x + 1j * x / q
        return gain / (denominator.conjugate() if mirrored else denominator)
    return loop


def resonance_crossings(gain, q):
    """Normalized crossings x and denominator phases, in closed form.

    |T| = 1 gives u^2 - (2 - 1/q^2) u + 1 - gain^2 = 0 with u = x^2.
    """
    b = 2.0 - 1.0 / q ** 2
    root = math.sqrt(b * b - 4.0 * (1.0 - gain ** 2))
    points = []
    for u in ((b - root) / 2.0, (b + root) / 2.0):
        x = math.sqrt(u)
        points.append((x, math.degrees(math.atan2(x / q, 1.0 - u))))
    return points


def test_two_pole_margin():
    # (1 + (f/1k)^2)(1 + (f/100k)^2) = 100^2 gives fc = 78 610.5 Hz, where
    # the phase is -(atan 78.6105 + atan 0.786105) = -127.442 deg
    frequencies = log_sweep(1.0, 1e9, 100)
    result = measure(two_pole(100.0, 1e3, 1e5), frequencies)
    assert result.pm_deg == pytest.approx(52.558, abs=PM_TOL_DEG)
    assert result.fc_hz == pytest.approx(78610.5, rel=FC_TOL)
    assert result.peak_db == pytest.approx(40.0, abs=1e-3)


def test_no_crossing_is_180():
    frequencies = log_sweep(1.0, 1e9, 50)
    result = measure(two_pole(0.5, 1e3, 1e6), frequencies)
    assert result.pm_deg == 180.0
    assert result.fc_hz == 0.0
    assert result.peak_db == pytest.approx(-6.0206, abs=1e-3)


def test_positive_feedback_resonance():
    # T(0) = -0.5, peak near 8 dB at f0
    gain, f0, q = -0.5, 1e5, 5.0
    (x_low, phi_low), (x_high, phi_high) = resonance_crossings(gain, q)
    assert phi_low == pytest.approx(16.79, abs=0.01)
    assert phi_high == pytest.approx(151.33, abs=0.01)

    frequencies = log_sweep(1.0, 1e9, 200)
    result = measure(resonance(gain, f0, q), frequencies, "positive")
    assert result.pm_deg == pytest.approx(phi_low, abs=PM_TOL_DEG)
    assert result.fc_hz == pytest.approx(f0 * x_low, rel=FC_TOL)
    assert result.peak_db == pytest.approx(8.003, abs=0.1)


def test_worst_crossing_above():
    # PM 163.21 deg at the lower crossing, 28.67 deg at the upper one
    gain, f0, q = 0.5, 1e5, 5.0
    (x_low, phi_low), (x_high, phi_high) = resonance_crossings(gain, q)
    frequencies = log_sweep(1.0, 1e9, 200)
    result = measure(resonance(gain, f0, q), frequencies)
    assert 180.0 - phi_low == pytest.approx(163.21, abs=0.01)
    assert result.pm_deg == pytest.approx(180.0 - phi_high, abs=PM_TOL_DEG)
    assert result.fc_hz == pytest.approx(f0 * x_high, rel=FC_TOL)


def test_worst_crossing_below():
    # Mirrored in frequency, so the 28.67 deg crossing comes first
    gain, f0, q = 0.5, 1e5, 5.0
    (x_low, phi_low), (x_high, phi_high) = resonance_crossings(gain, q)
    frequencies = log_sweep(1.0, 1e9, 200)
    result = measure(resonance(gain, f0, q, mirrored=True), frequencies)
    assert result.pm_deg == pytest.approx(180.0 - phi_high, abs=PM_TOL_DEG)
    assert result.fc_hz == pytest.approx(f0 / x_high, rel=FC_TOL)


def test_crossing_on_phase_wrap():
    # 8 / (1 + s/p)^3 sits on the oscillation edge, -180 deg at sqrt(3) p
    frequencies = log_sweep(1.0, 1e9, 50)
    result = measure(lambda f: 8.0 / (1 + 1j * f / 1e3) ** 3, frequencies)
    assert result.pm_deg == pytest.approx(0.0, abs=PM_TOL_DEG)
    assert result.fc_hz == pytest.approx(math.sqrt(3.0) * 1e3, rel=FC_TOL)


def test_unstable_three_pole_is_negative():
    # 1000 / (1 + s/p)^3 crosses at p sqrt(1000^(2/3) - 1) = 9.9499 p, where
    # the phase is -3 atan 9.9499 = -252.78 deg, so the margin is -72.78 deg
    frequencies = log_sweep(1.0, 1e9, 100)
    result = measure(lambda f: 1000.0 / (1 + 1j * f / 1e3) ** 3, frequencies)
    assert result.pm_deg == pytest.approx(-72.78, abs=0.05)
    assert result.fc_hz == pytest.approx(9949.9, rel=FC_TOL)


def test_positive_feedback_above_unity_latches():
    frequencies = log_sweep(1.0, 1e9, 50)
    result = measure(lambda f: -1.5 / (1 + 1j * f / 1e5), frequencies, "positive")
    assert result.pm_deg == 0.0
    assert result.fc_hz == 1.0


def test_sign_mismatch_fails():
    frequencies = log_sweep(1.0, 1e9, 50)
    with pytest.raises(margin.LoopDataError):
        measure(lambda f: -100.0 / (1 + 1j * f / 1e3), frequencies)


def test_integrator_on_coarse_sweep():
    # |T| falls as 1/f, so log-log interpolation is exact even at 5 a decade
    frequencies = log_sweep(1.0, 1e9, 5)
    result = measure(lambda f: 3.3e4 / (1j * f), frequencies)
    assert result.pm_deg == pytest.approx(90.0, abs=1e-9)
    assert result.fc_hz == pytest.approx(3.3e4, rel=1e-9)


def test_sweep_ending_above_0db_fails():
    frequencies = log_sweep(1.0, 1e4, 50)
    with pytest.raises(margin.LoopDataError):
        measure(two_pole(100.0, 1e3, 1e5), frequencies)


# ----------------------------------------------------------------------------
# Gain margin
# ----------------------------------------------------------------------------

GM_TOL_DB = 0.01


def three_pole(gain, pole):
    return lambda f: gain / (1 + 1j * f / pole) ** 3


def conditional(f):
    """Three poles at 1 kHz, two zeros at 10 kHz and two poles at 1 MHz.

    The phase passes -180 deg three times, falling, rising as the zeros
    act and falling again past 1 MHz, with the smallest margin first.
    """
    s = 1j * f
    return 2e3 * (1 + s / 1e4) ** 2 / ((1 + s / 1e3) ** 3 * (1 + s / 1e6) ** 2)


def mirror(loop, centre):
    return lambda f: loop(centre * centre / f).conjugate()


def phase_crossovers(loop, frequencies):
    """Gain margins where Im T changes sign over Re T < 0, by bisection."""
    found = []
    for low, high in zip(frequencies, frequencies[1:]):
        if (loop(low).imag > 0.0) == (loop(high).imag > 0.0):
            continue
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (loop(middle).imag > 0.0) == (loop(low).imag > 0.0):
                low = middle
            else:
                high = middle
        if loop(low).real < 0.0:
            found.append((-20.0 * math.log10(abs(loop(low))), low))
    return found


def test_three_pole_gain_margin():
    # 4 / (1 + s/p)^3 is at -180 deg at sqrt(3) p, where |T| = 4/8
    frequencies = log_sweep(1.0, 1e9, 100)
    result = measure(three_pole(4.0, 1e3), frequencies)
    assert result.gm_db == pytest.approx(6.0206, abs=GM_TOL_DB)
    assert result.fg_hz == pytest.approx(math.sqrt(3.0) * 1e3, rel=1e-3)


def test_doubled_gain_halves_the_margin():
    frequencies = log_sweep(1.0, 1e9, 100)
    result = measure(three_pole(8.0, 1e3), frequencies)
    assert result.gm_db == pytest.approx(0.0, abs=GM_TOL_DB)


def test_no_phase_crossover_is_infinite():
    # Two poles never reach -180 deg, so the margin prints as its stand-in
    frequencies = log_sweep(1.0, 1e9, 50)
    result = measure(two_pole(100.0, 1e3, 1e5), frequencies)
    assert result.gm_db == margin.NO_CROSSING_DB
    assert result.fg_hz == 0.0


def test_positive_feedback_margin_at_dc():
    # T(0) = -0.5 lies on the negative real axis, so the margin is 6 dB there
    frequencies = log_sweep(1.0, 1e9, 50)
    result = measure(resonance(-0.5, 1e5, 5.0), frequencies, "positive")
    assert result.gm_db == pytest.approx(6.0206, abs=GM_TOL_DB)
    assert result.fg_hz == 1.0


def test_reversed_sign_gives_negative_gain_margin():
    frequencies = log_sweep(1.0, 1e9, 50)
    result = measure(lambda f: -4.0 / (1 + 1j * f / 1e3), frequencies, "positive")
    assert result.gm_db == pytest.approx(-12.0412, abs=GM_TOL_DB)


@pytest.mark.parametrize("mirrored", [False, True])
def test_worst_phase_crossover_in_either_order(mirrored):
    loop = mirror(conditional, 3e4) if mirrored else conditional
    frequencies = log_sweep(1.0, 1e10, 200)
    expected = phase_crossovers(loop, frequencies)
    assert len(expected) == 3
    worst = min(expected)
    assert expected.index(worst) == (2 if mirrored else 0)
    result = margin.gain_margin(frequencies, [loop(f) for f in frequencies])
    assert result[0] == pytest.approx(worst[0], abs=GM_TOL_DB)
    assert result[1] == pytest.approx(worst[1], rel=1e-3)


# ----------------------------------------------------------------------------
# Least distance from -1
# ----------------------------------------------------------------------------

DMIN_TOL = 1e-3


def band_pass(gain, f0, q):
    """gain (s/(q w0)) / (1 + s/(q w0) + (s/w0)^2), a circle through 0 and gain.

    Its centre is gain / 2 and its radius |gain| / 2, so with a negative gain
    it touches the negative real axis at f0 alone, where T = gain.
    """
    def loop(f):
        x = f / f0
        return gain * (1j * x / q) / (1 - x * x + 1j * x / q)
    return loop


def nearest_approach(loop, frequencies):
    """Least |1 + T| over a fine sweep, refined by golden section."""
    k = min(range(len(frequencies)), key=lambda k: abs(1 + loop(frequencies[k])))
    low = math.log(frequencies[max(k - 1, 0)])
    high = math.log(frequencies[min(k + 1, len(frequencies) - 1)])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(200):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if abs(1 + loop(math.exp(left))) < abs(1 + loop(math.exp(right))):
            high = right
        else:
            low = left
    f = math.exp((low + high) / 2.0)
    return abs(1 + loop(f)), f


def test_bias_loop_without_unity_crossing():
    # -0.8 at f0 and nowhere else on the axis: 1.938 dB and 0.2 from -1
    frequencies = log_sweep(1.0, 1e10, 200)
    result = measure(band_pass(-0.8, 4.5e6, 2.0), frequencies, "positive")
    assert result.pm_deg == 180.0
    assert result.fc_hz == 0.0
    assert result.peak_db == pytest.approx(-1.9382, abs=2e-3)
    assert result.gm_db == pytest.approx(1.9382, abs=GM_TOL_DB)
    assert result.fg_hz == pytest.approx(4.5e6, rel=1e-3)
    assert result.dmin == pytest.approx(0.2, abs=DMIN_TOL)
    assert result.fd_hz == pytest.approx(4.5e6, rel=1e-2)


def test_bias_loop_on_the_bench_sweep():
    # 40 points a decade, as the bench sweeps, cost the chord under 0.05 dB
    frequencies = log_sweep(1.0, 1e10, 40)
    result = measure(band_pass(-0.8, 4.5e6, 2.0), frequencies, "positive")
    assert result.gm_db == pytest.approx(1.9382, abs=0.05)
    assert result.dmin == pytest.approx(0.2, abs=0.01)


def test_bias_loop_at_half_gain():
    # -0.5 at f0, which is a swept point where Im T is zero: 6.02 dB and 0.5
    frequencies = log_sweep(1.0, 1e10, 40)
    result = measure(band_pass(-0.5, 1e6, 1.0), frequencies, "positive")
    assert result.gm_db == pytest.approx(6.0206, abs=GM_TOL_DB)
    assert result.dmin == pytest.approx(0.5, abs=DMIN_TOL)


def test_three_pole_least_distance():
    # 4 / (1 + s/p)^3 passes -0.5 at sqrt(3) p, but lies nearest -1 below it
    loop = three_pole(4.0, 1e3)
    frequencies = log_sweep(1.0, 1e9, 40)
    expected, f_near = nearest_approach(loop, log_sweep(1.0, 1e9, 400))
    result = measure(loop, frequencies)
    assert expected < 0.5
    assert f_near < math.sqrt(3.0) * 1e3
    assert result.dmin == pytest.approx(expected, abs=DMIN_TOL)
    assert result.fd_hz == pytest.approx(f_near, rel=2e-2)


def test_least_distance_of_one_pole():
    # A one-pole circle runs from 100 to 0 and is nearest -1 at its end
    frequencies = log_sweep(1.0, 1e9, 40)
    result = measure(lambda f: 100.0 / (1 + 1j * f / 1e3), frequencies)
    assert result.gm_db == margin.NO_CROSSING_DB
    assert result.dmin == pytest.approx(1.0, abs=1e-5)


def test_least_distance_never_exceeds_a_swept_point():
    frequencies = log_sweep(1.0, 1e10, 10)
    values = [band_pass(-0.9, 3e5, 0.7)(f) for f in frequencies]
    dmin, _ = margin.least_distance(frequencies, values)
    assert dmin <= min(abs(1 + value) for value in values)


# ----------------------------------------------------------------------------
# Tian combination
# ----------------------------------------------------------------------------

def ladder_loop(f):
    """Two-pole inverting amplifier driving a ladder tap into a gate.

    Returns the source gain, the admittances of the driving and the load
    node and the exact return ratio -A Z / (Z + R_tap), Z being the gate
    resistor in parallel with both capacitors.
    """
    s = 2j * math.pi * f
    forward = -1e3 / ((1 + s / (2 * math.pi * 100.0))
                      * (1 + s / (2 * math.pi * 2e5)))
    r_tap, c_tap, r_gate, c_gate = 4e5, 5e-13, 4e6, 2e-13
    node = 1.0 / (1.0 / r_gate + s * (c_gate + c_tap))
    exact = -forward * node / (node + r_tap)

    # Tap capacitor folded into a Norton source on the driving node
    y_drive = 1.0 / r_tap + s * c_tap
    gain = forward / (r_tap * y_drive)
    return gain, y_drive, 1.0 / r_gate + s * c_gate, exact


def write_main_loop(path):
    frequencies = log_sweep(1.0, 1e10, 50)
    runs = [probe_runs(*ladder_loop(f)[:3]) for f in frequencies]
    write_probe_file(path, frequencies, runs)


@pytest.mark.parametrize("plus_on_drive", [True, False])
def test_tian_combination(plus_on_drive):
    for frequency in (1.0, 1e3, 1e5, 3e5, 1e6, 1e8):
        gain, y_drive, y_load, exact = ladder_loop(frequency)
        runs = probe_runs(gain, y_drive, y_load, plus_on_drive)
        value = margin.tian_return_ratio(*runs)
        assert abs(value - exact) <= 1e-9 * max(abs(exact), 1.0), frequency


def test_tian_combination_through_file(tmp_path):
    path = tmp_path / "main_loop.txt"
    write_main_loop(path)

    pm_deg, fc_hz = analytic_margin(lambda f: ladder_loop(f)[3], 1.0, 1e10)
    result = margin.measure_file(path)
    assert result.pm_deg == pytest.approx(pm_deg, abs=PM_TOL_DEG)
    assert result.fc_hz == pytest.approx(fc_hz, rel=FC_TOL)


# ----------------------------------------------------------------------------
# Refused probe files
# ----------------------------------------------------------------------------

def good_probe_text():
    frequencies = log_sweep(1.0, 1e10, 10)
    runs = [probe_runs(*ladder_loop(f)[:3]) for f in frequencies]
    return probe_lines(frequencies, runs)


def bad_probe_text(kind):
    lines = good_probe_text()
    if kind == "empty":
        return ""
    if kind == "blank":
        return "\n \n"
    if kind == "truncated":
        return "\n".join(lines)[:-40]
    if kind == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
        return "\n".join(lines) + "\n"
    if kind == "header":
        return "frequency v(fb) v(fb) i(vinj) i(vinj) v(fb) v(fb) " \
               "i(vinj) i(vinj)\n" + "\n".join(lines) + "\n"
    if kind == "nan":
        fields = lines[3].split()
        fields[2] = "nan"
        lines[3] = " ".join(fields)
        return "\n".join(lines) + "\n"
    if kind == "inf":
        fields = lines[3].split()
        fields[4] = "-inf"
        lines[3] = " ".join(fields)
        return "\n".join(lines) + "\n"
    if kind == "repeated_frequency":
        lines.insert(4, lines[4])
        return "\n".join(lines) + "\n"
    if kind == "falling_frequency":
        lines[4], lines[5] = lines[5], lines[4]
        return "\n".join(lines) + "\n"
    if kind == "extra_column":
        lines[2] += " 0.0"
        return "\n".join(lines) + "\n"
    if kind == "scale_per_vector":
        fields = lines[0].split()
        lines[0] = " ".join(fields[:3] + [fields[0]] + fields[3:])
        return "\n".join(lines) + "\n"
    if kind == "zero_frequency":
        lines[0] = " 0.0 " + " ".join(lines[0].split()[1:])
        return "\n".join(lines) + "\n"
    if kind == "single_point":
        return lines[0] + "\n"
    raise ValueError(kind)


BAD_KINDS = ["missing", "empty", "blank", "truncated", "garbled", "header",
             "nan", "inf", "repeated_frequency", "falling_frequency",
             "extra_column", "scale_per_vector", "zero_frequency",
             "single_point"]


def place_probe_file(path, kind):
    if kind != "missing":
        path.write_text(bad_probe_text(kind))


def test_good_probe_text_passes(tmp_path):
    path = tmp_path / "main_loop.txt"
    path.write_text("\n".join(good_probe_text()) + "\n")
    assert 0.0 < margin.measure_file(path).pm_deg < 180.0


@pytest.mark.parametrize("kind", BAD_KINDS)
def test_bad_probe_file_is_refused(tmp_path, kind):
    path = tmp_path / "main_loop.txt"
    place_probe_file(path, kind)
    with pytest.raises(margin.LoopDataError):
        margin.read_wrdata(path)


@pytest.mark.parametrize("kind", BAD_KINDS)
def test_margin_command_refuses(tmp_path, kind):
    path = tmp_path / "main_loop.txt"
    place_probe_file(path, kind)
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "margin.py"),
                           str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "margin:" in done.stderr


# ----------------------------------------------------------------------------
# Sign-off command
# ----------------------------------------------------------------------------

FIGURE_NAMES = ["pm_main_deg", "fc_main_hz", "pm_bias_deg", "fc_bias_hz",
                "peak_bias_db", "peak_main_db", "gm_main_db", "fg_main_hz",
                "gm_bias_db", "fg_bias_hz", "stage1_gain", "dmin_main",
                "fd_main_hz", "dmin_bias", "fd_bias_hz"]


def write_stage1(path, gain, frequencies=(1.0, 2.0)):
    """FB drive of 1 mV at 30 degrees, VG answering with the given gain."""
    drive = cmath.rect(1e-3, math.radians(30.0))
    lines = []
    for f in frequencies:
        vg = gain * drive
        lines.append(f"{f:.10e} {vg.real:.10e} {vg.imag:.10e} "
                     f"{drive.real:.10e} {drive.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_bias_loop(path):
    """Positive feedback, T = -0.5 at low frequency, resonance at 1 MHz.

    Both admittances are fixed and the source gain is worked back from the
    wanted T, which Tian's return ratio must then give exactly.
    """
    frequencies = log_sweep(1.0, 1e10, 50)
    loop = resonance(-0.5, 1e6, 5.0)
    runs = []
    for f in frequencies:
        s = 2j * math.pi * f
        y_drive, y_load = 1e-5 + s * 1e-12, 1e-4 + s * 1e-13
        runs.append(probe_runs(-loop(f) * (y_drive + y_load) / y_drive,
                               y_drive, y_load))
    write_probe_file(path, frequencies, runs)


def run_stab_post(signoff_dir):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(STAB_POST)], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def parse_figures(text):
    figures = {}
    names = []
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        names.append(match.group(1))
        figures[match.group(1)] = float(match.group(2))
    assert names == FIGURE_NAMES
    return figures


def test_stab_post_figures(tmp_path):
    write_main_loop(tmp_path / "main_loop.txt")
    write_bias_loop(tmp_path / "bias_loop.txt")
    write_stage1(tmp_path / "stage1_gain.txt", 57.5)

    done = run_stab_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)

    pm_main, fc_main = analytic_margin(lambda f: ladder_loop(f)[3], 1.0, 1e10)
    (x_low, phi_low), _ = resonance_crossings(-0.5, 5.0)
    assert figures["pm_main_deg"] == pytest.approx(pm_main, abs=PM_TOL_DEG)
    assert figures["fc_main_hz"] == pytest.approx(fc_main, rel=FC_TOL)
    assert figures["pm_bias_deg"] == pytest.approx(phi_low, abs=PM_TOL_DEG)
    assert figures["fc_bias_hz"] == pytest.approx(1e6 * x_low, rel=FC_TOL)
    assert figures["peak_bias_db"] == pytest.approx(8.003, abs=0.1)
    assert figures["peak_main_db"] == pytest.approx(
        20.0 * math.log10(1e3 / 1.1), abs=1e-3)
    gm_main, fg_main = min(phase_crossovers(lambda f: ladder_loop(f)[3],
                                            log_sweep(1.0, 1e10, 50)))
    assert figures["gm_main_db"] == pytest.approx(gm_main, abs=0.05)
    assert figures["fg_main_hz"] == pytest.approx(fg_main, rel=1e-2)
    assert figures["gm_bias_db"] == pytest.approx(6.0206, abs=GM_TOL_DB)
    assert figures["fg_bias_hz"] == 1.0
    assert figures["stage1_gain"] == pytest.approx(57.5, rel=1e-6)
    dmin_main, _ = nearest_approach(lambda f: ladder_loop(f)[3],
                                    log_sweep(1.0, 1e10, 500))
    dmin_bias, _ = nearest_approach(resonance(-0.5, 1e6, 5.0),
                                    log_sweep(1.0, 1e10, 500))
    assert figures["dmin_main"] == pytest.approx(dmin_main, abs=5e-3)
    assert figures["dmin_bias"] == pytest.approx(dmin_bias, abs=5e-3)


@pytest.mark.parametrize("gain", [-240.0, 3.0e4])
def test_stab_post_prints_a_latched_stage(tmp_path, gain):
    write_main_loop(tmp_path / "main_loop.txt")
    write_bias_loop(tmp_path / "bias_loop.txt")
    write_stage1(tmp_path / "stage1_gain.txt", gain)
    done = run_stab_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse_figures(done.stdout)["stage1_gain"] == pytest.approx(
        gain, rel=1e-6)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 0 0 0 0\n",
                                  "1 nan 0 1 0\n", "1 a 0 1 0\n"])
def test_stab_post_refuses_bad_stage1_file(tmp_path, text):
    write_main_loop(tmp_path / "main_loop.txt")
    write_bias_loop(tmp_path / "bias_loop.txt")
    (tmp_path / "stage1_gain.txt").write_text(text)
    done = run_stab_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "stage1_gain.txt" in done.stderr


def test_stab_post_without_signoff_dir():
    done = run_stab_post(None)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("kind", BAD_KINDS)
def test_stab_post_refuses_bad_bias_file(tmp_path, kind):
    write_main_loop(tmp_path / "main_loop.txt")
    place_probe_file(tmp_path / "bias_loop.txt", kind)
    done = run_stab_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "bias_loop.txt" in done.stderr


def test_stab_post_refuses_missing_main_file(tmp_path):
    write_bias_loop(tmp_path / "bias_loop.txt")
    write_stage1(tmp_path / "stage1_gain.txt", 57.5)
    done = run_stab_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "main_loop.txt" in done.stderr


# ----------------------------------------------------------------------------
# ngspice end to end
# ----------------------------------------------------------------------------

def deck_values():
    values = {}
    for line in DECK.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def deck_loop(values):
    def loop(f):
        s = 2j * math.pi * f
        first = values["gm1"] * values["r1"] / (1 + s * values["r1"]
                                                * values["c1"])
        second = values["gm2"] * values["r2"] / (1 + s * values["r2"]
                                                 * values["c2"])
        divider = 1.0 / (1.0 + values["rtap"] / values["rgate"]
                         + s * values["rtap"]
                         * (values["ctap"] + values["cgate"]))
        return first * second * divider
    return loop


def test_ngspice_tian_check(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the deck cannot run"

    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    probe = tmp_path / "main_loop.txt"
    assert probe.is_file(), done.stdout + done.stderr

    # wrdata keeps nine digits, which bounds the error of a small T
    loop = deck_loop(deck_values())
    frequencies, measured = margin.return_ratio(margin.read_wrdata(probe))
    for frequency, value in zip(frequencies, measured):
        exact = loop(frequency)
        assert abs(value - exact) <= 1e-4 * max(abs(exact), 1e-2), frequency

    pm_deg, fc_hz = analytic_margin(loop, 1.0, 1e10)
    result = margin.measure_file(probe)
    assert result.pm_deg == pytest.approx(pm_deg, abs=1.0)
    assert result.fc_hz == pytest.approx(fc_hz, rel=0.02)
