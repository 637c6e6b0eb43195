"""Measurements on simulated waveforms and sweeps, shared by the modulator benches."""

import numpy as np


class MeasureError(Exception):
    """A waveform or sweep that cannot give the asked figure."""


def _checked(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"need two equal 1-D vectors of at least 2 points, got {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    time, values = _checked(time, values)
    above = values >= level
    starts = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[starts], values[starts + 1]
    return time[starts] + (level - before) / (after - before) * (time[starts + 1] - time[starts])


def sample(time, values, instants):
    """values at the given instants, which must lie inside the waveform."""
    time, values = _checked(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, values)


def settle_time(instants, deviations, band):
    """The instant after which every |deviation| stays within band, or None if the last one is outside.

    The band counts from the last sample outside it, so a drifting value that passes through the
    band once does not settle there.
    """
    instants, deviations = np.asarray(instants, dtype=float), np.asarray(deviations, dtype=float)
    if instants.ndim != 1 or instants.shape != deviations.shape or not len(instants):
        raise MeasureError("need equal, non-empty vectors of instants and deviations")
    if not np.all(np.isfinite(deviations)):
        raise MeasureError("a deviation is not finite")
    outside = np.flatnonzero(np.abs(deviations) > band)
    if not len(outside):
        return float(instants[0])
    if outside[-1] == len(instants) - 1:
        return None
    return float(instants[outside[-1] + 1])


def swing_limit(output, gain):
    """Largest |output| on both sides at which the incremental gain stays within 6 dB of its value at zero output.

    output is a monotonic sweep of the differential output and gain its incremental gain at each point.
    The figure is the smaller of the two sides, each taken outward from zero up to the first point below
    half the zero-output gain. A side that never drops below half is limited by the sweep and fails.
    """
    output, gain = _checked(output, gain)
    order = np.argsort(output)
    output, gain = output[order], np.abs(gain[order])
    if output[0] >= 0 or output[-1] <= 0:
        raise MeasureError("the sweep must reach both sides of zero output")
    centre = np.interp(0.0, output, gain)
    if centre <= 0:
        raise MeasureError("no gain at zero output")
    limits = []
    for side in (output >= 0, output <= 0):
        reach, drop = np.abs(output[side]), gain[side]
        order = np.argsort(reach)
        reach, drop = reach[order], drop[order]
        low = np.flatnonzero(drop < centre / 2)
        if not len(low):
            raise MeasureError("the gain never falls by 6 dB inside the sweep, so the sweep is too short")
        first = low[0]
        if first == 0:
            raise MeasureError("the gain is below half of its zero-output value at zero output")
        # interpolate the reach at which the gain passes centre / 2
        high_reach, high_gain, low_reach, low_gain = reach[first - 1], drop[first - 1], reach[first], drop[first]
        limits.append(high_reach + (high_gain - centre / 2) / (high_gain - low_gain) * (low_reach - high_reach))
    return float(min(limits))


def rms(values):
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise MeasureError("rms of an empty or non-finite vector")
    return float(np.sqrt(np.mean(values ** 2)))


def rms_ratio(measured, reference):
    """rms of measured over rms of reference; a reference with no rms gives no ratio."""
    below = rms(reference)
    if below == 0:
        raise MeasureError("the reference has zero rms")
    return rms(measured) / below


def average(time, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule on the simulator's own points."""
    time, values = _checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def incremental_input(bits, y1, k1, full_scale):
    """DC input of the modulator over an even number N of counted cycles, read as an incremental converter.

    bits holds the N counted decisions (+-1) and y1 the first integrator's output before the first
    counted step and after each step, N + 1 values. Summed over the cycles, y1[n+1] = y1[n] +
    k1 (u - FS v[n]) gives

        u = FS mean(v) + (y1[N] - y1[0]) / (k1 N)

    which resolves far below the FS / N of the mean alone. N must be even, so that a chopped
    offset riding on y1 is in the same state at both ends.
    """
    bits, y1 = np.asarray(bits, dtype=float), np.asarray(y1, dtype=float)
    if bits.ndim != 1 or y1.ndim != 1 or not len(bits):
        raise MeasureError("need the counted bits and y1 as 1-D vectors")
    if len(y1) != len(bits) + 1:
        raise MeasureError(f"{len(bits)} bits need {len(bits) + 1} samples of y1, one before the first step and one "
                           f"after each, and got {len(y1)}")
    if len(bits) % 2:
        raise MeasureError(f"{len(bits)} counted cycles, where an even number is needed")
    if not (np.all(np.isfinite(bits)) and np.all(np.isfinite(y1))):
        raise MeasureError("a bit or a y1 sample is not finite")
    if not np.all(np.abs(bits) == 1):
        raise MeasureError("a bit is neither +1 nor -1")
    if not (np.isfinite(k1) and k1 > 0 and np.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"k1 = {k1} and full scale {full_scale} must be positive")
    return float(full_scale * np.mean(bits) + (y1[-1] - y1[0]) / (k1 * len(bits)))
