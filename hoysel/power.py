import math

import numpy as np

from hoysel.measure import MeasurementError


def cycle_average(time, value, edges, first, count):
    """Mean of value over count whole cycles from edges[first] to edges[first + count]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(edges))):
        raise MeasurementError("waveform or edges hold a value that is not a number")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("time or edges do not increase")
    if count < 1 or first < 0 or first + count >= edges.size:
        raise MeasurementError(f"{edges.size} edges can't bound {count} cycles from edge {first}")
    start, stop = edges[first], edges[first + count]
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the cycles reach outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def checked_total(shares, total, tolerance=1e-3):
    """Sum of the shares (name, value), which must match total within a relative tolerance."""
    values = [value for _, value in shares]
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("a share is missing or not a number")
    if not (isinstance(total, (int, float)) and math.isfinite(total) and total > 0):
        raise MeasurementError("the total is missing or not positive")
    summed = sum(values)
    if abs(summed - total) > tolerance * total:
        raise MeasurementError(f"the shares sum to {summed:.6g}, not the total {total:.6g}")
    return summed


def held_level(time, wave, start, stop, level, expected, name):
    """Fails unless wave stays above level (expected 1) or below it (expected 0) at every sample
    from start to stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError(f"{name}: time and wave must be equal 1-D arrays of numbers")
    if expected not in (0, 1) or not start < stop:
        raise MeasurementError(f"{name}: expected level {expected} from {start} to {stop}")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"{name}: no sample from {start:.4g} to {stop:.4g}")
    if np.any((wave[inside] > level) != bool(expected)):
        raise MeasurementError(f"{name}: left level {expected} between {start:.4g} and {stop:.4g}")
