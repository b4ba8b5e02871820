"""Waveform measurements shared by the command benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the asked figure."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into a time vector and `columns` signal vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} signals, found {data.shape[1] // 2} over {data.shape[0]} points")
    time = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(time, data[:, 2 * k]):
            raise MeasureError(f"{path}: signals on different time points")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def value_at(time, value, when):
    """Linear interpolation of the waveform at one instant inside the run."""
    time, value = _check(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def crossings(time, value, level, rising=True):
    """Instants where the waveform crosses `level` in the given direction."""
    time, value = _check(time, value)
    above = value > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for k in edges:
        v0, v1 = value[k], value[k + 1]
        out.append(float(time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0)))
    return out


def settling_time(time, value, start, end, band):
    """Time from `start` to the last exit from final +- band, the final value taken at `end`.

    Returns 0 when the waveform is already inside the band at `start`.
    """
    time, value = _check(time, value)
    if not band > 0 or not math.isfinite(band):
        raise MeasureError("the band must be a positive number")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    final = value_at(time, value, end)
    inside = (time >= start) & (time <= end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_value = np.concatenate(([value_at(time, value, start)], value[inside], [final]))
    error = np.abs(window_value - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= window_time.size:
        raise MeasureError("the waveform leaves the band at the end of the window")

    # interpolate the exit between the last point outside and the next one
    t0, t1, e0, e1 = window_time[k], window_time[k + 1], error[k], error[k + 1]
    exit_time = t0 + e0 * (t1 - t0) / (e0 - e1)
    return float(exit_time - start)


def slew_end(time, value, start, end, fraction=0.8):
    """First instant after the peak rate at which the waveform moves slower than `fraction` of that peak.

    The peak is taken between `start` and `end`, so `start` must lie after any
    fast charge-sharing edge that is not slewing.
    """
    time, value = _check(time, value)
    if not 0 < fraction < 1:
        raise MeasureError("the fraction must lie between 0 and 1")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the window")
    window_time, window_value = time[inside], value[inside]
    rate = np.abs(np.diff(window_value) / np.diff(window_time))
    middle = (window_time[:-1] + window_time[1:]) / 2
    peak = int(np.argmax(rate))
    slower = np.nonzero(rate[peak:] < fraction * rate[peak])[0]
    if slower.size == 0:
        raise MeasureError("the waveform never slows down inside the window")
    k = peak + slower[0]
    if k == 0:
        return float(middle[0] - start)

    # interpolate the crossing of the rate between the two midpoints
    level = fraction * rate[peak]
    t0, t1, r0, r1 = middle[k - 1], middle[k], rate[k - 1], rate[k]
    return float(t0 + (r0 - level) * (t1 - t0) / (r0 - r1) - start)
