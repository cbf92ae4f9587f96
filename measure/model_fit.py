# ----------------------------------------------------------------------------
# model_fit.py    block-run fits and step figures of the model
# ----------------------------------------------------------------------------

import math

import numpy as np


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables written by ngspice
# ----------------------------------------------------------------------------

def read_table(path, columns, least_rows=3):
    """Columns of a wrdata file without vector names, as arrays.

    wrdata with wr_singlescale writes the scale once and then each vector
    (two columns for a complex one), so the caller names every column.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read ({error})") from None

    rows = []
    for number, words in enumerate(lines, start=1):
        if len(words) != len(columns):
            raise FitError(f"{path}: line {number} has {len(words)} columns, {len(columns)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}: line {number} does not parse") from None
        if not all(map(math.isfinite, values)):
            raise FitError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < least_rows:
        raise FitError(f"{path}: {len(rows)} rows, at least {least_rows} expected")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def crossing(x, y, level, rising=None):
    """First x at which y passes level, linearly interpolated.

    rising=True takes only upward passes, False only downward ones.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2:
        raise FitError("crossing needs two equal vectors of at least two points")
    for k in range(len(x) - 1):
        a, b = y[k] - level, y[k + 1] - level
        up, down = a < 0 <= b, a > 0 >= b
        if (up and rising is not False) or (down and rising is not True):
            return x[k] + (x[k + 1] - x[k]) * a / (a - b) if a != b else x[k]
    raise FitError(f"the curve never reaches {level:g}")


def value_at(x, y, at):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not x[0] <= at <= x[-1]:
        raise FitError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def fit_line(x, y):
    """Slope and intercept of a least-squares line."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(set(x.tolist())) < 2:
        raise FitError("a line needs at least two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

def ekv_current(drive, specific, threshold, slope):
    x = (np.asarray(drive, float) - threshold) / slope
    return specific * np.logaddexp(0.0, x) ** 2


def fit_ekv(drive, current, low, high):
    """Specific current, threshold and slope (2 n UT) of I = Is ln(1 + e^x)^2.

    The fit is made on the logarithm of the current between low and high,
    so weak and strong inversion weigh alike. The grid is refined around
    its best point three times.
    """
    drive, current = np.asarray(drive, float), np.asarray(current, float)
    keep = (current >= low) & (current <= high)
    if keep.sum() < 8:
        raise FitError(f"only {int(keep.sum())} points between {low:g} and {high:g} A")
    drive, logs = drive[keep], np.log(current[keep])

    def residual(threshold, slope):
        shape = 2.0 * np.log(np.logaddexp(0.0, (drive - threshold) / slope))
        offset = np.mean(logs - shape)
        return float(np.sum((logs - shape - offset) ** 2)), math.exp(offset)

    thresholds = np.linspace(drive.min() - 0.5, drive.max(), 61)
    slopes = np.geomspace(0.01, 0.5, 61)
    for _ in range(4):
        best = min(((residual(t, s)[0], t, s) for t in thresholds for s in slopes))
        _, threshold, slope = best
        span_t = (thresholds[1] - thresholds[0]) * 2
        ratio = (slopes[1] / slopes[0]) ** 2
        thresholds = np.linspace(threshold - span_t, threshold + span_t, 41)
        slopes = np.geomspace(slope / ratio, slope * ratio, 41)
    error, specific = residual(threshold, slope)
    spread = math.sqrt(error / len(logs))
    if spread > 0.1:
        raise FitError(f"the EKV fit misses the pass current by {spread * 100:.1f} % rms")
    return specific, float(threshold), float(slope)


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def pull_curve(fb, pull_down, span):
    """Balance point, slope and drive limits of one FB sweep of the buffer.

    pull_down is the current drawn out of VG, which falls as FB rises. The
    slope is taken over the two points on each side of the balance, and the
    limits are read span volts below and above it, because the drive keeps
    creeping up far outside the range that a load step reaches.
    """
    fb, pull_down = np.asarray(fb, float), np.asarray(pull_down, float)
    balance = crossing(fb, pull_down, 0.0, rising=False)
    index = int(np.searchsorted(fb, balance))
    if index < 2 or index > len(fb) - 2:
        raise FitError("the balance point lies at the end of the sweep")
    window = slice(index - 2, index + 2)
    slope, _ = fit_line(fb[window], pull_down[window])
    if slope >= 0:
        raise FitError("the pull-down current rises with FB, so the buffer is reversed")
    return {"balance": balance, "gm": -slope,
            "down": value_at(fb, pull_down, balance - span),
            "up": -value_at(fb, pull_down, balance + span)}


def tail_fit(extra, downs, ups):
    """Pull-down and pull-up per tail current, fixed tail and gate shunt.

    Each sweep adds a known current to the tail. The limits are taken as
    down = PD (Ib + extra) - Ish and up = PU (Ib + extra) + Ish.
    """
    pull_down, down_zero = fit_line(extra, downs)
    pull_up, up_zero = fit_line(extra, ups)
    if pull_down <= 0 or pull_up <= 0:
        raise FitError("a gate drive limit does not grow with the tail")
    fixed = (down_zero + up_zero) / (pull_down + pull_up)
    shunt = up_zero - pull_up * fixed
    if fixed <= 0:
        raise FitError(f"the fixed tail comes out at {fixed:g} A")
    return {"pull_down": pull_down, "pull_up": pull_up, "fixed": fixed, "shunt": shunt}


def half_power(frequency, magnitude):
    """Frequency at which a low-pass magnitude falls to 1/sqrt(2) of its first point."""
    magnitude = np.asarray(magnitude, float)
    return crossing(frequency, magnitude, magnitude[0] / math.sqrt(2.0), rising=False)


# ----------------------------------------------------------------------------
# Mirror and ladder
# ----------------------------------------------------------------------------

def fit_settling(time, value, start):
    """final, jump and tau of value = final - jump exp(-(t - start) / tau), t >= start.

    tau is searched on a log grid, refined twice, with final and jump
    solved by least squares for each trial.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = time >= start
    if keep.sum() < 8:
        raise FitError("fewer than 8 points after the start of the settling")
    age, value = time[keep] - start, value[keep]
    span = age.max()
    if span <= 0:
        raise FitError("the settling window is empty")

    def solve(tau):
        basis = np.column_stack([np.ones_like(age), -np.exp(-age / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        error = float(np.sum((basis @ coefficients - value) ** 2))
        return error, coefficients

    taus = np.geomspace(span / 1e4, span, 81)
    for _ in range(3):
        tau = min(taus, key=lambda trial: solve(trial)[0])
        taus = np.geomspace(tau / 1.25, tau * 1.25, 41)
    _, (final, jump) = solve(tau)
    return float(final), float(jump), float(tau)


def fit_feedforward(frequency, response):
    """DC ratio, high-frequency ratio and time constant of the feedback path.

    The path is taken as H = k + (k_hf - k) s tau / (1 + s tau). k is the
    response at the first frequency, k_hf - k the largest excess over it,
    and tau comes from the frequency where the excess reaches 1/sqrt(2) of it.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    ratio = float(response[0].real)
    if ratio <= 0:
        raise FitError("the feedback path has no positive DC ratio")
    excess = np.abs(response - ratio)
    peak = int(np.argmax(excess))
    if peak == 0 or excess[peak] < 0.01 * ratio:
        raise FitError("the feedback path shows no feed-forward")
    corner = crossing(frequency[:peak + 1], excess[:peak + 1], excess[peak] / math.sqrt(2.0), rising=True)
    return ratio, ratio + float(excess[peak]), 1.0 / (2.0 * math.pi * corner)


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------

def window_mean(time, value, start, stop):
    """Time average from start to stop, as ngspice's meas avg takes it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise FitError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def window_min(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise FitError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.min(value[keep]))


def error_pct(settled, nominal):
    """Largest settled error against nominal, in percent, as the load-step deck takes it."""
    if not settled:
        raise FitError("no settled window")
    if nominal <= 0:
        raise FitError("the nominal output must be positive")
    return max(abs(level - nominal) / nominal * 100.0 for level in settled)


def relative_error_pct(model, reference):
    if not reference > 0:
        raise FitError(f"the reference figure is {reference:g}, not positive")
    return abs(model - reference) / reference * 100.0
