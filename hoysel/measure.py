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


# LOOP TRANSFER

def _samples(name, values, size=None, low=None, high=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name} must be a 1-D array of two or more points")
    if size is not None and values.size != size:
        raise MeasurementError(f"{name} holds {values.size} points, {size} expected")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    if low is not None and np.any(values < low):
        raise MeasurementError(f"{name} holds a value under {low:g}; check its unit")
    if high is not None and np.any(values > high):
        raise MeasurementError(f"{name} holds a value over {high:g}; check its unit")
    return values


def transfer_bandwidth(frequency_hz, magnitude):
    """-3 dB frequency and peaking in dB of a low-pass transfer sampled at rising frequencies.

    The -3 dB point is the first fall through -3 dB, interpolated in log frequency and dB.
    Peaking is the highest gain over 0 dB, and zero for a transfer that never rises above it.
    """
    frequency = _samples("frequency_hz", frequency_hz, low=1e3, high=1e11)
    magnitude = _samples("magnitude", magnitude, frequency.size)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency_hz does not rise")
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive (a ratio, not dB)")

    gain = 20 * np.log10(magnitude)
    if not -1.0 <= gain[0] <= 3.0:
        raise MeasurementError(f"transfer starts at {gain[0]:.2f} dB, not near 0 dB; the sweep must begin in band")
    below = np.nonzero(gain < -3.0)[0]
    if below.size == 0:
        raise MeasurementError("transfer never falls through -3 dB within the samples")
    i = below[0]
    weight = (-3.0 - gain[i - 1]) / (gain[i] - gain[i - 1])
    corner = 10 ** (np.log10(frequency[i - 1]) + weight * np.log10(frequency[i] / frequency[i - 1]))
    return float(corner), float(max(gain.max(), 0.0))


# DUTY CYCLE

def duty_cycle(time, value, level):
    """Fraction of time above level over the whole periods between the first and last rising crossing."""
    rising = crossings(time, value, level)
    falling = crossings(time, value, level, rising=False)
    if rising.size < 2:
        raise MeasurementError("fewer than one whole period")
    start, end = rising[0], rising[-1]
    falls = falling[(falling > start) & (falling < end)]
    if falls.size != rising.size - 1:
        raise MeasurementError("rising and falling crossings do not alternate")
    if np.any(falls > rising[1:]) or np.any(falls < rising[:-1]):
        raise MeasurementError("rising and falling crossings do not alternate")
    return float(np.sum(falls - rising[:-1]) / (end - start))


# REFERENCE SPUR

def spur_dbc(amplitude_v, kp_hz_per_v, ref_hz):
    """Sideband at the reference offset for a ripple of amplitude_v on vbp, narrowband FM."""
    amplitude_v = float(amplitude_v)
    kp_hz_per_v = float(kp_hz_per_v)
    ref_hz = float(ref_hz)
    if not (np.isfinite(amplitude_v) and 0 < amplitude_v < 2.0):
        raise MeasurementError(f"ripple amplitude {amplitude_v:g} V outside 0 to 2 V; check its unit")
    if not (np.isfinite(kp_hz_per_v) and 1e6 <= kp_hz_per_v <= 1e11):
        raise MeasurementError(f"K_p {kp_hz_per_v:g} Hz/V outside 1 MHz/V to 100 GHz/V; check its unit")
    if not (np.isfinite(ref_hz) and 1e6 <= ref_hz <= 1e10):
        raise MeasurementError(f"reference {ref_hz:g} Hz outside 1 MHz to 10 GHz; check its unit")
    return float(20 * np.log10(kp_hz_per_v * amplitude_v / (2 * ref_hz)))


def ripple_amplitude(time, value, ref_hz):
    """Amplitude of the reference fundamental in a waveform, over whole reference periods.

    A straight-line drift is fitted together with the fundamental's sine and cosine, weighted by
    each sample's share of time, so a slow settling does not leak into the result.
    """
    time = _samples("time", time)
    value = _samples("value", value, time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    ref_hz = float(ref_hz)
    if not (np.isfinite(ref_hz) and 1e6 <= ref_hz <= 1e10):
        raise MeasurementError(f"reference {ref_hz:g} Hz outside 1 MHz to 10 GHz; check its unit")

    periods = int(np.floor((time[-1] - time[0]) * ref_hz + 1e-9))
    if periods < 1:
        raise MeasurementError("waveform shorter than one reference period")
    end = time[0] + periods / ref_hz
    keep = time <= end + 1e-15
    time, value = time[keep], value[keep]
    if time.size < 8 * periods:
        raise MeasurementError("too few samples a reference period")

    weight = np.empty_like(time)
    weight[1:-1] = (time[2:] - time[:-2]) / 2
    weight[0] = (time[1] - time[0]) / 2
    weight[-1] = (time[-1] - time[-2]) / 2
    angle = 2 * np.pi * ref_hz * (time - time[0])
    basis = np.column_stack([np.ones_like(time), time - time[0], np.cos(angle), np.sin(angle)])
    root = np.sqrt(weight)
    solution = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)[0]
    return float(np.hypot(solution[2], solution[3]))


# JITTER INTEGRATION

def integrate_power_law(offset_hz, density, low, high):
    """Integral of a positive density from low to high, following a power law between its points."""
    offset = _samples("offset_hz", offset_hz, low=0.0)
    density = _samples("density", density, offset.size, low=0.0)
    if np.any(np.diff(offset) <= 0) or offset[0] <= 0:
        raise MeasurementError("offsets must be positive and rise")
    if np.any(density <= 0):
        raise MeasurementError("density must be positive")
    if not 0 < low < high:
        raise MeasurementError("integration limits must rise")
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"profile spans {offset[0]:g} to {offset[-1]:g} Hz, "
                               f"not {low:g} to {high:g} Hz; check its unit")

    total = 0.0
    for f1, f2, s1, s2 in zip(offset[:-1], offset[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        exponent = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * np.log(b / a)
        else:
            total += s1 * f1 / (exponent + 1) * ((b / f1) ** (exponent + 1) - (a / f1) ** (exponent + 1))
    return float(total)


def jitter_from_phase_noise(offset_hz, dbc_hz, carrier_hz, low=1e4, high=50e6):
    """rms jitter in s from a single-sideband phase-noise profile L(f) in dBc/Hz."""
    level = _samples("dbc_hz", dbc_hz, low=-300.0, high=50.0)
    carrier_hz = float(carrier_hz)
    if not (np.isfinite(carrier_hz) and 1e6 <= carrier_hz <= 1e11):
        raise MeasurementError(f"carrier {carrier_hz:g} Hz outside 1 MHz to 100 GHz; check its unit")
    power = integrate_power_law(offset_hz, 10 ** (level / 10), low, high)
    return float(np.sqrt(2 * power) / (2 * np.pi * carrier_hz))
