import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, columns):
    """Time and the named vectors from an ngspice wrdata file (time, value pairs per vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path} holds {data.shape[1]} columns, not {2 * len(columns)} for {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf values")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"time is not increasing in {path}")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def rising_crossings(time, value, level=0.0):
    """Interpolated times where value rises through level."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - level, value[index + 1] - level
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def _window(crossings, start, end, periods):
    inside = crossings[(crossings >= start) & (crossings <= end)]
    if len(inside) < periods + 1:
        raise MeasureError(f"{len(inside)} rising crossings between {start * 1e9:.2f} and {end * 1e9:.2f} ns, "
                           f"fewer than the {periods + 1} needed")
    return inside[-(periods + 1):]


# 20 points a cycle read a sine's peaks at worst 1.2 % low
CYCLE_POINTS = 20


def frequency(time, value, start, end, periods=20, trapezoidal=True):
    """Frequency from the last periods full cycles of value between start and end.

    With trapezoidal, the frequency is the one whose trapezoidal-rule solution on the run's own time steps
    advances by the measured phase, which takes out the integrator's lag of about (2 pi f h)^2 / 12.
    """
    edges = _window(rising_crossings(time, value), start, end, periods)
    measured = periods / (edges[-1] - edges[0])
    if not trapezoidal:
        return measured
    inside = time[(time >= edges[0]) & (time <= edges[-1])]
    return trapezoid_true_frequency(measured, np.diff(inside))


def trapezoid_true_frequency(measured, steps):
    """The frequency f whose trapezoidal-rule phase over steps, the sum of 2 atan(pi f h), equals measured times
    their sum."""
    steps = np.asarray(steps, dtype=float)
    if len(steps) == 0 or np.any(steps <= 0):
        raise MeasureError("no time steps to correct the frequency over")
    target = 2 * math.pi * measured * steps.sum()
    if np.max(math.pi * measured * steps) >= 0.5:
        raise MeasureError(f"time steps up to {steps.max() * 1e12:.2f} ps are too long for "
                           f"{measured / 1e9:.3f} GHz")

    # Newton on the phase, which rises with f and is concave, so it approaches from below
    value = measured
    for _ in range(50):
        phase = 2 * np.arctan(math.pi * value * steps).sum()
        slope = (2 * math.pi * steps / (1 + (math.pi * value * steps) ** 2)).sum()
        change = (target - phase) / slope
        value += change
        if abs(change) < 1e-9 * value:
            return float(value)
    raise MeasureError(f"the trapezoidal correction of {measured / 1e9:.4f} GHz does not converge")


def swing(time, value, start, end, periods=10):
    """Mean peak-to-peak value over the last periods cycles between start and end."""
    edges = _window(rising_crossings(time, value), start, end, periods)
    spans = []
    for left, right in zip(edges[:-1], edges[1:]):
        mask = (time >= left) & (time <= right)
        if mask.sum() < CYCLE_POINTS:
            raise MeasureError(f"fewer than {CYCLE_POINTS} points in the cycle at {left * 1e9:.3f} ns; "
                               "the time step is too long")
        spans.append(value[mask].max() - value[mask].min())
    return float(np.mean(spans))


def mean_over(time, value, start, end):
    """Time average of value between start and end (trapezoidal)."""
    mask = (time >= start) & (time <= end)
    if mask.sum() < 2:
        raise MeasureError(f"no samples between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def tune_figures(freq, amplitude, codes=16, tunes=(0.3, 0.6, 0.9)):
    """Figures of the tune bench from f[code][vtune] in Hz and swings in V."""
    low, mid, high = tunes
    for code in range(codes):
        for vtune in tunes:
            if (code, vtune) not in freq or not math.isfinite(freq[(code, vtune)]):
                raise MeasureError(f"no frequency at code {code}, VTUNE {vtune} V")
    values = list(freq.values())
    steps = [freq[(k, mid)] - freq[(k + 1, mid)] for k in range(codes - 1)]
    mean_step = sum(steps) / len(steps)
    if mean_step <= 0:
        raise MeasureError(f"the mean step at {mid} V is {mean_step / 1e6:.1f} MHz; the codes do not lower f")
    overlaps = [100 * (freq[(k + 1, low)] - freq[(k, high)]) / steps[k] if steps[k] > 0 else -math.inf
                for k in range(codes - 1)]
    return {
        "f_min_ghz": min(values) / 1e9,
        "f_max_ghz": max(values) / 1e9,
        "overlap_min_pct": min(overlaps),
        "step_ratio_min": min(steps) / mean_step,
        "step_ratio_max": max(steps) / mean_step,
        "swing_min_vpp": min(amplitude.values()),
        "steps_mhz": [s / 1e6 for s in steps],
    }


def kvco(freq, tunes, codes=16):
    """Least and largest fall of f per volt of VTUNE between adjacent tuning voltages, by code, in MHz/V."""
    table = {}
    for code in range(codes):
        slopes = []
        for low, high in zip(tunes[:-1], tunes[1:]):
            if (code, low) not in freq or (code, high) not in freq:
                raise MeasureError(f"no frequency at code {code}, VTUNE {low} or {high} V")
            slopes.append((freq[(code, low)] - freq[(code, high)]) / (high - low) / 1e6)
        if not slopes:
            raise MeasureError("Kvco needs two tuning voltages at least")
        table[code] = (min(slopes), max(slopes))
    return table


STARTUP_MIN_VPP = 0.6


def startup(time, value, step, settled_ns=10.0):
    """Settled peak-to-peak amplitude and the time from step to 90 % of it (None if never reached)."""
    end = time[-1]
    tail = (time >= end - settled_ns * 1e-9)
    # the range over the last settled_ns bounds every cycle's swing in it; under the minimum the core has
    # not started, and the crossings of a decayed waveform (numerical noise) are not read as cycles
    amplitude = float(value[tail].max() - value[tail].min())
    if amplitude < STARTUP_MIN_VPP:
        return amplitude, None
    edges = rising_crossings(time, value)
    late = edges[edges >= end - 2 * settled_ns * 1e-9]
    if len(late) >= 11:
        amplitude = swing(time, value, late[0], end, periods=10)
    if amplitude < STARTUP_MIN_VPP:
        return amplitude, None

    # first cycle whose peak-to-peak reaches 90 % of the settled amplitude
    edges = edges[edges > step]
    for left, right in zip(edges[:-1], edges[1:]):
        mask = (time >= left) & (time <= right)
        if value[mask].max() - value[mask].min() >= 0.9 * amplitude:
            return amplitude, float(right - step)
    return amplitude, None
