#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin.py    loop return ratio, phase and gain margin from Tian probes
# ----------------------------------------------------------------------------

import cmath
import math
import sys
from collections import namedtuple

COLUMNS         = 9
MIN_ROWS        = 2
FLOOR_DB        = -6000.0
NO_CROSSING_DB  = 1000.0

Margin = namedtuple("Margin", "pm_deg fc_hz peak_db gm_db fg_hz dmin fd_hz")


class LoopDataError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Probe file
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Read the probe file of one loop, as written by ngspice wrdata.

    The file has no header (wr_vecnames unset) and a single scale column
    (wr_singlescale set), so every line holds nine numbers:

        f   re(V1) im(V1)   re(I1) im(I1)   re(V2) im(V2)   re(I2) im(I2)

    Run 1 is the voltage injection (vinj ac 1, iinj ac 0) and run 2 the
    current injection (vinj ac 0, iinj ac 1). V is the voltage of the node
    on the + terminal of vinj, which is also the node iinj flows into, and
    I is i(vinj). The frequency f is in Hz and must rise strictly.
    Returns a list of (f, V1, I1, V2, I2) with complex responses.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise LoopDataError(f"{path}: cannot read ({exc})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise LoopDataError(f"{path}: file is empty")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise LoopDataError(f"{path}: line {number} is blank")
        if len(fields) != COLUMNS:
            raise LoopDataError(f"{path}: line {number} has {len(fields)} "
                                f"columns, {COLUMNS} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopDataError(f"{path}: line {number} does not parse: "
                                f"{line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopDataError(f"{path}: line {number} holds a "
                                f"non-finite value")

        frequency = values[0]
        if frequency <= 0.0:
            raise LoopDataError(f"{path}: line {number} has frequency "
                                f"{frequency:g}, must be positive")
        if rows and frequency <= rows[-1][0]:
            raise LoopDataError(f"{path}: line {number} frequency "
                                f"{frequency:g} does not rise")

        responses = [complex(values[k], values[k + 1])
                     for k in range(1, COLUMNS, 2)]
        rows.append((frequency, *responses))

    if len(rows) < MIN_ROWS:
        raise LoopDataError(f"{path}: {len(rows)} frequency point, "
                            f"{MIN_ROWS} needed")
    return rows


# ----------------------------------------------------------------------------
# Tian combination
# ----------------------------------------------------------------------------

# M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
# small-signal stability", IEEE Circuits and Devices Magazine, 17(1), 2001.
# Their result reduces to 1/(1 + T) = 1 - D. It holds only with iinj flowing
# into the + node of vinj and V taken at that node. Turning both around
# gives the same T.

def tian_return_ratio(v1, i1, v2, i2):
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return d / (1.0 - d)


def return_ratio(rows):
    frequencies = []
    loop = []
    for frequency, v1, i1, v2, i2 in rows:
        try:
            value = tian_return_ratio(v1, i1, v2, i2)
        except (ZeroDivisionError, OverflowError):
            value = complex(math.inf, 0.0)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise LoopDataError(f"return ratio is not finite at "
                                f"{frequency:g} Hz")
        frequencies.append(frequency)
        loop.append(value)
    return frequencies, loop


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

def wrap_deg(angle):
    angle = math.fmod(angle, 360.0)
    if angle > 180.0:
        angle -= 360.0
    elif angle <= -180.0:
        angle += 360.0
    return angle


def gain_db(value):
    magnitude = abs(value)
    return 20.0 * math.log10(magnitude) if magnitude > 0.0 else FLOOR_DB


def unwrap_deg(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        unwrapped.append(unwrapped[-1] + wrap_deg(phase - unwrapped[-1]))
    return unwrapped


def gain_margin(frequencies, loop):
    """Smallest gain margin over the points where T is real and negative.

    T crosses the negative real axis where its imaginary part changes sign
    or is zero at a swept point, with a negative real part, found by linear
    interpolation in log f. A loop whose first point has a negative real
    part starts on that axis, since T is real at DC, so that point counts
    too. Returns (gm_db, fg_hz).

    A loop that never reaches the negative real axis within the sweep has an
    infinite gain margin there. signoff refuses inf, so it is returned as
    NO_CROSSING_DB with fg_hz 0, which no measured margin comes near.
    """
    crossings = []
    if loop[0].real < 0.0:
        crossings.append((-gain_db(loop[0]), frequencies[0]))
    for k in range(len(loop) - 1):
        below, above = loop[k].imag, loop[k + 1].imag
        if below == 0.0 and k > 0:
            fraction = 0.0
        elif below * above < 0.0:
            fraction = below / (below - above)
        else:
            continue
        real = loop[k].real + fraction * (loop[k + 1].real - loop[k].real)
        if real >= 0.0:
            continue
        gain = gain_db(loop[k]) + fraction * (gain_db(loop[k + 1]) - gain_db(loop[k]))
        log_f = math.log(frequencies[k]) + fraction * (
            math.log(frequencies[k + 1]) - math.log(frequencies[k]))
        crossings.append((-gain, math.exp(log_f)))

    if not crossings:
        return NO_CROSSING_DB, 0.0
    return min(crossings, key=lambda crossing: crossing[0])


def least_distance(frequencies, loop):
    """Least distance of T from -1, and the frequency where it lies.

    The Nyquist curve is taken as straight between swept points, so the
    distance to each chord is found and its foot interpolated in log f.
    1 / dmin is the peak of the closed-loop sensitivity |1 / (1 + T)|.
    """
    best = (abs(1.0 + loop[0]), frequencies[0])
    for k in range(len(loop) - 1):
        start, chord = loop[k], loop[k + 1] - loop[k]
        length = abs(chord) ** 2
        fraction = 0.0
        if length > 0.0:
            fraction = ((-1.0 - start) * chord.conjugate()).real / length
            fraction = min(max(fraction, 0.0), 1.0)
        distance = abs(1.0 + start + fraction * chord)
        if distance < best[0]:
            log_f = math.log(frequencies[k]) + fraction * (
                math.log(frequencies[k + 1]) - math.log(frequencies[k]))
            best = (distance, math.exp(log_f))
    return best


def phase_margin(frequencies, loop, feedback="negative"):
    if feedback not in ("negative", "positive"):
        raise LoopDataError(f"feedback is negative or positive, not {feedback!r}")
    if len(frequencies) != len(loop) or len(loop) < MIN_ROWS:
        raise LoopDataError("need at least two frequency points")

    gains = [gain_db(value) for value in loop]
    phases = unwrap_deg([math.degrees(cmath.phase(value)) for value in loop])
    above = [abs(value) >= 1.0 for value in loop]

    # An open crossing past the sweep would be missed, so refuse it
    if above[-1]:
        raise LoopDataError(f"|T| is still at or above 0 dB at "
                            f"{frequencies[-1]:g} Hz, the top of the sweep")

    # A negative-feedback loop starts near 0 deg. Its phase is followed from
    # there, so a crossing beyond -180 deg gives a negative margin.
    if feedback == "negative" and above[0] and abs(wrap_deg(phases[0])) > 90.0:
        raise LoopDataError(f"T is {loop[0]:.3g} at {frequencies[0]:g} Hz, "
                            f"which is no negative-feedback loop")

    # A positive-feedback loop above 0 dB at the bottom of the sweep latches
    peak = max(gains)
    gm_db, fg_hz = gain_margin(frequencies, loop)
    dmin, fd_hz = least_distance(frequencies, loop)
    if feedback == "positive" and above[0] and loop[0].real < 0.0:
        return Margin(0.0, frequencies[0], peak, gm_db, fg_hz, dmin, fd_hz)

    # Crossings, log-log interpolated
    crossings = []
    for k in range(len(loop) - 1):
        if above[k] == above[k + 1]:
            continue
        fraction = gains[k] / (gains[k] - gains[k + 1])
        log_f = math.log(frequencies[k]) + fraction * (
            math.log(frequencies[k + 1]) - math.log(frequencies[k]))
        phase = phases[k] + fraction * (phases[k + 1] - phases[k])
        if feedback == "negative":
            margin = 180.0 - abs(phase - 360.0 * round(phases[0] / 360.0))
        else:
            margin = 180.0 - abs(wrap_deg(phase))
        crossings.append((margin, math.exp(log_f)))

    # No unity crossing leaves the loop to its gain margin and dmin
    if not crossings:
        return Margin(180.0, 0.0, peak, gm_db, fg_hz, dmin, fd_hz)

    pm_deg, fc_hz = min(crossings, key=lambda crossing: crossing[0])
    return Margin(pm_deg, fc_hz, peak, gm_db, fg_hz, dmin, fd_hz)


def measure_file(path, feedback="negative"):
    rows = read_wrdata(path)
    try:
        return phase_margin(*return_ratio(rows), feedback)
    except LoopDataError as exc:
        raise LoopDataError(f"{path}: {exc}") from None


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (1, 2) or argv[1:] not in ([], ["negative"], ["positive"]):
        print("usage: margin.py PROBE_FILE [negative|positive]", file=sys.stderr)
        return 2
    try:
        result = measure_file(*argv)
    except LoopDataError as exc:
        print(f"margin: {exc}", file=sys.stderr)
        return 1
    print(f"pm_deg = {result.pm_deg:.6g}")
    print(f"fc_hz = {result.fc_hz:.6g}")
    print(f"peak_db = {result.peak_db:.6g}")
    print(f"gm_db = {result.gm_db:.6g}")
    print(f"fg_hz = {result.fg_hz:.6g}")
    print(f"dmin = {result.dmin:.6g}")
    print(f"fd_hz = {result.fd_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
