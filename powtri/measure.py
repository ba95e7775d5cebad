"""Waveform measurements of powtri: frequency, duty, amplitude, centre, linearity, start-up and drift."""

import numpy as np
from scipy import stats


_integrate = getattr(np, "trapezoid", None) or np.trapz


class WaveformError(ValueError):
    """A waveform too short, or too malformed, to measure."""


class NotSteadyError(WaveformError):
    """A well-formed run in which the oscillation never becomes steady."""


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 16:
        raise WaveformError(f"need at least 16 time points, got {t.size}")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise WaveformError("time axis is not finite and increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise WaveformError(f"signal has {signal.size} points against {t.size} time points")
        if not np.all(np.isfinite(signal)):
            raise WaveformError("signal holds a value that is not finite")
        out.append(signal)
    return (t, *out)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _check(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def _edges(t, sq, periods, after):
    t, sq = _check(t, sq)
    level = 0.5 * (np.max(sq) + np.min(sq))
    if np.max(sq) - np.min(sq) < 0.2:
        raise WaveformError("square wave does not toggle")
    rise = crossings(t, sq, level, rising=True)
    fall = crossings(t, sq, level, rising=False)
    rise = rise[rise >= after]
    if rise.size < periods + 1:
        raise WaveformError(f"need {periods + 1} rising edges after {after:g} s, found {rise.size}")
    rise = rise[-(periods + 1):]
    return rise, fall


def frequency(t, sq, periods=4, after=0.0):
    """Mean frequency over the last whole periods of the square wave, in Hz."""
    rise, _ = _edges(t, sq, periods, after)
    return periods / (rise[-1] - rise[0])


def duty(t, sq, periods=4, after=0.0):
    """Mean share of the period for which the square wave is high, in %."""
    rise, fall = _edges(t, sq, periods, after)
    high = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise WaveformError("square wave has not exactly one falling edge a period")
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def triangle_period(t, tri, after=0.0):
    """Mean period of the triangle from its rising crossings of its centre after a time, in s."""
    t, tri = _check(t, tri)
    window = t >= after
    if np.count_nonzero(window) < 16:
        raise WaveformError(f"too few points after {after:g} s")
    t, tri = t[window], tri[window]
    if np.ptp(tri) <= 0:
        raise WaveformError("triangle has no swing")
    rise = crossings(t, tri, 0.5 * (np.max(tri) + np.min(tri)), rising=True)
    if rise.size < 3:
        raise WaveformError(f"need three rising centre crossings of the triangle, found {rise.size}")
    return float((rise[-1] - rise[0]) / (rise.size - 1))


def short_pulses(t, sq, tri, periods=30, share=0.02, after=0.0):
    """Pulses of the square wave, high or low, shorter than a share of the triangle's period.

    Counts the whole pieces between consecutive sq edges after a time, over at least the given
    number of periods, and returns the count with the period.
    """
    t, sq, tri = _check(t, sq, tri)
    period = triangle_period(t, tri, after)
    if t[-1] - after < periods * period:
        raise WaveformError(f"need {periods} periods after {after:g} s, the run holds {(t[-1] - after) / period:.3g}")
    window = t >= after
    t, sq = t[window], sq[window]
    if np.max(sq) - np.min(sq) < 0.2:
        raise WaveformError("square wave does not toggle")
    level = 0.5 * (np.max(sq) + np.min(sq))
    edges = np.sort(np.concatenate([crossings(t, sq, level, True), crossings(t, sq, level, False)]))
    return int(np.count_nonzero(np.diff(edges) < share * period)), period


def triangle_extremes(t, sq, tri, periods=4, after=0.0):
    """Mean peak and mean valley of the triangle over the last whole periods."""
    t, sq, tri = _check(t, sq, tri)
    rise, _ = _edges(t, sq, periods, after)
    peaks, valleys = [], []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 8:
            raise WaveformError("too few points in a period to find its peak")
        peaks.append(np.max(tri[inside]))
        valleys.append(np.min(tri[inside]))
    return float(np.mean(peaks)), float(np.mean(valleys))


def amplitude_error(peak, valley, control):
    """Peak-to-peak error against I_Control, in % of I_Control."""
    if control <= 0:
        raise WaveformError("I_Control must be positive")
    return 100.0 * ((peak - valley) - control) / control


def centre_offset(peak, valley, control):
    """Triangle centre against I_Control at the pin, in % of peak-to-peak."""
    pp = peak - valley
    if pp <= 0:
        raise WaveformError("triangle has no swing")
    return 100.0 * (0.5 * (peak + valley) - control) / pp


def linearity(bias, freq):
    """Largest deviation of freq from its least-squares line in bias, in % of reading."""
    bias = np.asarray(bias, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if bias.shape != freq.shape or bias.size < 3:
        raise WaveformError("need at least three matching bias and frequency points")
    if np.any(freq <= 0) or not np.all(np.isfinite(freq)):
        raise WaveformError("frequencies must be positive and finite")
    fit = stats.linregress(bias, freq)
    line = fit.slope * bias + fit.intercept
    return float(np.max(np.abs(freq - line) / freq) * 100.0)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("nothing finite to pick from")
    return float(values[np.argmax(np.abs(values))])


def relative_change(value, reference):
    """Change of value against reference, in %."""
    if reference <= 0:
        raise WaveformError("reference must be positive")
    return 100.0 * (value - reference) / reference


def largest_deviation(values, reference):
    """Largest absolute change of any value against reference, in %."""
    return abs(worst([relative_change(value, reference) for value in values]))


def startup_periods(t, sq, tri, start, period_tol=0.01, pp_tol=0.02, final_periods=3):
    """Periods from start until every later period and p-p stay within tolerance of the final ones."""
    t, sq, tri = _check(t, sq, tri)
    if np.max(sq) - np.min(sq) < 0.2:
        raise NotSteadyError("square wave does not toggle")
    level = 0.5 * (np.max(sq) + np.min(sq))
    rise = crossings(t, sq, level, rising=True)
    rise = rise[rise > start]
    if rise.size < final_periods + 3:
        raise NotSteadyError(f"need {final_periods + 3} periods after start, found {max(rise.size - 1, 0)}")
    periods = np.diff(rise)
    swings = np.array([np.ptp(tri[(t >= a) & (t <= b)]) for a, b in zip(rise[:-1], rise[1:])])
    final_period = float(np.mean(periods[-final_periods:]))
    final_swing = float(np.mean(swings[-final_periods:]))
    good = (np.abs(periods / final_period - 1) <= period_tol) & (np.abs(swings / final_swing - 1) <= pp_tol)
    bad = np.nonzero(~good)[0]
    if bad.size and bad[-1] >= periods.size - final_periods:
        raise NotSteadyError("oscillation is not steady by the end of the run")
    first_steady = 0 if bad.size == 0 else bad[-1] + 1
    return float((rise[first_steady] - start) / final_period)


def mean_power(t, supply_current, vdd, periods_from=None):
    """Mean power drawn from a supply, in W, over [periods_from, end] by trapezoidal integration."""
    t, supply_current = _check(t, supply_current)
    if periods_from is not None:
        keep = t >= periods_from
        t, supply_current = t[keep], supply_current[keep]
        if t.size < 16:
            raise WaveformError("too few points in the averaging window")
    return float(vdd * _integrate(supply_current, t) / (t[-1] - t[0]))
