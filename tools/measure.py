"""Measurements on ngspice results for the DAC benches."""
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# RUNNING

def run(main, name):
    """Run a bench script's main, turning a failed measurement into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# LOADING

def load_wrdata(path, names):
    """Read an ngspice wrdata file into {'t': ..., name: ...}; every vector shares the first column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    result = {"t": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


# SETTLING

def settle_time(t, y, start, stop, band):
    """Time from start until y last enters and then stays within band of its final value (taken at stop)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size != y.size or t.size < 2:
        raise MeasureError("settle_time: unequal or empty vectors")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"settle_time: window {start}..{stop} outside the data")
    if band <= 0:
        raise MeasureError("settle_time: band must be positive")
    window = (t >= start) & (t <= stop)
    tw, yw = t[window], y[window]
    final = float(np.interp(stop, t, y))
    outside = np.abs(yw - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == tw.size - 1:
        raise MeasureError("settle_time: never settles inside the window")
    # interpolate the crossing into the band
    t1, t2 = tw[last], tw[last + 1]
    e1, e2 = abs(yw[last] - final) - band, abs(yw[last + 1] - final) - band
    crossing = t1 + (t2 - t1) * e1 / (e1 - e2) if e1 != e2 else t2
    return crossing - start


def window_entry(t, y, low, high, start, stop):
    """Time after start from which y stays between low and high until stop (when the CCII releases)."""
    t = np.asarray(t, dtype=float)
    y, low, high = (np.asarray(v, dtype=float) for v in (y, low, high))
    if not (t.size == y.size == low.size == high.size) or t.size < 2:
        raise MeasureError("window_entry: unequal or empty vectors")
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise MeasureError("window_entry: no samples in the window")
    outside = (y[window] < low[window]) | (y[window] > high[window])
    if not outside.any():
        return float(t[window][0])
    last = np.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise MeasureError("window_entry: outside the window at the end")
    return float(t[window][last + 1])


def decay_time_constant(t, y, start, stop):
    """Time constant of an exponential approach of y to its value at stop, fitted from start.

    The fit takes ln|y - final| between start and the first time the error falls to a tenth of its
    value at start, so a late ripple does not enter it.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size != y.size or t.size < 2:
        raise MeasureError("decay_time_constant: unequal or empty vectors")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"decay_time_constant: window {start}..{stop} outside the data")
    final = float(np.interp(stop, t, y))
    window = (t >= start) & (t <= stop)
    tw, error = t[window], np.abs(y[window] - final)
    if tw.size < 3 or error[0] <= 0:
        raise MeasureError("decay_time_constant: no error to fit at start")
    below = np.nonzero(error <= error[0] / 10)[0]
    if below.size == 0:
        raise MeasureError("decay_time_constant: the error never falls to a tenth")
    fit = slice(0, below[0] + 1)
    if below[0] < 2 or np.any(error[fit] <= 0):
        raise MeasureError("decay_time_constant: too few samples to fit")
    slope = np.polyfit(tw[fit], np.log(error[fit]), 1)[0]
    if slope >= 0:
        raise MeasureError("decay_time_constant: the error grows")
    return -1.0 / slope


def edge_peak(t, y, start, stop, rising):
    """Largest value of y in the window for a rising edge, smallest for a falling one."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    window = (t >= start) & (t <= stop)
    if t.size != y.size or window.sum() < 1:
        raise MeasureError("edge_peak: no samples in the window")
    return float(y[window].max() if rising else y[window].min())


def hold_window(t, start, stop, margin):
    """Samples in the second half of a hold, short of the next edge by margin."""
    t = np.asarray(t, dtype=float)
    half = (t >= (start + stop) / 2) & (t <= stop - margin)
    if half.sum() < 2:
        raise MeasureError(f"hold {start}..{stop} without samples")
    return half


def hold_ripple(t, y, start, stop, margin):
    """Peak-to-peak excursion over the second half of a hold."""
    window = hold_window(t, start, stop, margin)
    y = np.asarray(y, dtype=float)
    return float(y[window].max() - y[window].min())


def hold_mean(t, y, start, stop, margin):
    window = hold_window(t, start, stop, margin)
    return float(np.asarray(y, dtype=float)[window].mean())


def worst(values):
    """Largest of several figures, refusing an empty or non-finite list."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("worst: empty or non-finite figures")
    return max(values)


# LINEARITY

def code_steps(currents):
    """Steps between neighbouring codes of 256 output currents ordered by code, in end-point LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != 256 or not np.all(np.isfinite(currents)):
        raise MeasureError("code_steps: need 256 finite currents")
    lsb = (currents[-1] - currents[0]) / 255.0
    if lsb <= 0:
        raise MeasureError("code_steps: output does not rise with the code")
    return np.diff(currents) / lsb


def dnl(currents):
    """Worst |DNL| in LSB of 256 output currents ordered by code, from the end-point LSB."""
    return float(np.max(np.abs(code_steps(currents) - 1.0)))


# STABILITY

def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injections at one break.

    voltage_ratio is -v(return side)/v(driven side) with a series source at the break, and
    current_ratio is i(into the return side)/i(into the driven side) with a shunt source there.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.size != ti.size or tv.size == 0 or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("double_injection: unequal, empty or non-finite data")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop_gain, wrapped=False):
    """Phase margin in degrees at the first unity crossing of a complex loop gain T (feedback is -T).

    The phase is referred to DC, where T is real. A loop with integrators has no real DC gain, so
    wrapped=True takes the crossover phase itself, folded into (-180, 180] degrees.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.size != gain.size or freq.size < 2 or not np.all(np.isfinite(gain)):
        raise MeasureError("phase_margin: unequal, short or non-finite data")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("phase_margin: loop gain below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("phase_margin: no unity crossing")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    # log-linear interpolation of the crossing
    m1, m2 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = m1 / (m1 - m2)
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing_freq = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    if wrapped:
        folded = math.remainder(crossing_phase, 2 * math.pi)
        return 180.0 + math.degrees(folded), crossing_freq
    # phase referred to DC, where a negative feedback loop gain is real and positive (or negated by the probe)
    reference = round(phase[0] / math.pi) * math.pi
    margin = 180.0 + math.degrees(crossing_phase - reference)
    return margin, crossing_freq


# TRIM

def trim_figures(currents, found, target):
    """Range, worst step and residuals of the 32 trim codes, and the distance of the found code from the best."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != 32 or not np.all(np.isfinite(currents)):
        raise MeasureError("trim_figures: need 32 finite currents")
    if not 0 <= found < 32:
        raise MeasureError(f"trim_figures: found code {found} out of range")
    mean_step = (currents[31] - currents[0]) / 31
    if mean_step <= 0:
        raise MeasureError("trim_figures: full scale does not rise with the trim code")
    best = best_code(currents, target)
    return {
        "untrimmed_error_pct": abs(currents[15] / target - 1) * 100,
        "code_distance": abs(found - best),
        "trim_low_pct": (currents[0] / currents[15] - 1) * 100,
        "trim_high_pct": (currents[30] / currents[15] - 1) * 100,
        "trim_dnl_step": float(np.max(np.abs(np.diff(currents) / mean_step - 1))),
        "residual_found_pct": (currents[found] / target - 1) * 100,
        "residual_best_pct": (currents[best] / target - 1) * 100,
        "trim_best": best,
    }


def best_code(currents, target):
    """Trim code whose current lies nearest the target."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise MeasureError("best_code: empty or non-finite currents")
    return int(np.argmin(np.abs(currents - target)))
