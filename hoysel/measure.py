import numpy as np


class MeasurementError(ValueError):
    """A waveform that can't give the figure asked of it."""


def strictly_increasing(time, *values):
    """Drop repeated time points (a simulator writes some breakpoints twice), keeping the last."""
    time = np.asarray(time, dtype=float)
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep],) + tuple(np.asarray(value, dtype=float)[keep] for value in values)


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period):
    """Feedback minus reference time for each reference edge, paired with the nearest feedback edge.

    A positive error means that the feedback edge comes late. A reference edge with no
    feedback edge within half a period is an error of the measurement, not a large phase error,
    because a slipped cycle can't be told from a small error that way.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasurementError("period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no edges to compare")

    position = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(position - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(position, 0, fb_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    if np.any(np.abs(error) > period / 2):
        raise MeasurementError("a reference edge has no feedback edge within half a period")
    return error


def hold_phase(errors, cycles=20):
    """Largest magnitude of phase error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} phase errors, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


def settling_cycle(errors, bound):
    """First cycle from which every phase error stays within bound, or None."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


def wrapped_errors(ref_edges, fb_edges, period):
    """Feedback minus reference time for each reference edge, wrapped into half a period either way.

    Meant for plots of acquisition, where a slipping loop has no true pairing of edges.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0 or ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no edges to compare")
    position = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    error = fb_edges[position] - ref_edges
    return (error + period / 2) % period - period / 2
