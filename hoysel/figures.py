import math
import time
from dataclasses import dataclass

import numpy as np

from hoysel.measure import MeasurementError, integrate_power_law, ripple_amplitude, transfer_bandwidth
from hoysel.measure import spur_dbc as narrowband_spur_dbc
from hoysel.model import N, Loop, snapshot

JITTER_BAND_HZ = (1e4, 50e6)


# OPERATING POINT

def operating_vctrl(parameters, band, target_hz):
    """vctrl at which the band runs at target_hz with vbp at rest, or None outside the window."""
    low, high = parameters.window_v
    # The tuning curves alone are read, so the loop starts mid-window and needs no droop level
    loop = Loop(parameters, target_hz / N, band, 0.5 * (low + high))
    f_low, f_high = loop.f_band(high), loop.f_band(low)
    if not min(f_low, f_high) <= target_hz <= max(f_low, f_high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (loop.f_band(middle) > target_hz) == (f_high > f_low):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def band_for(parameters, target_hz):
    """Band whose operating vctrl lies nearest the middle preset level, or None if none reaches target_hz."""
    middle = parameters.preset_v[0]
    candidates = []
    for band in range(len(parameters.c1_f)):
        vctrl = operating_vctrl(parameters, band, target_hz)
        if vctrl is not None:
            candidates.append((abs(vctrl - middle), band))
    return min(candidates)[1] if candidates else None


def searched_band(parameters, target_hz):
    """Band that pll_ctrl's search picks: the slowest band still at or above target_hz at the middle preset.

    The search keeps a trial bit while the ring counts at least the target, so it ends on the band
    whose operating vctrl lies just above the middle level. Band 0 is kept when even it is too slow,
    because the logic then recounts it at the window's fast edge.
    """
    loop = Loop(parameters, target_hz / N, 0)
    middle = parameters.preset_v[0]
    code = 0
    for bit in (4, 2, 1):
        loop.band = code | bit
        if loop.f_band(middle) >= target_hz:
            code |= bit
    return code


def loop_numbers(parameters, ref_hz, band):
    """Linearised gains at the band's operating point for ref_hz and continuous-time estimates.

    Returns None when the band can't reach N times ref_hz inside the window.
    """
    vctrl = operating_vctrl(parameters, band, N * ref_hz)
    if vctrl is None:
        return None
    loop = Loop(parameters, ref_hz, band, vctrl)
    k_v, k_p = loop.k_v(), loop.k_p()
    pump1 = 0.5 * (loop.pump1_up(vctrl) + loop.pump1_dn(vctrl))
    pump2 = 0.5 * (loop.pump2_up(vctrl) + loop.pump2_dn(vctrl))
    c1 = parameters.c1_f[band]
    gm_r = loop.bias.rest(vctrl)[1]

    # charge-pump loop with R = K_p I2 / (gm_r K_v I1)
    resistance = k_p * pump2 / (gm_r * k_v * pump1)
    omega_n = math.sqrt(pump1 * k_v / (N * c1))
    return {
        "vctrl_v": vctrl,
        "k_v_hz_per_v": k_v,
        "k_p_hz_per_v": k_p,
        "pump1_a": pump1,
        "pump2_a": pump2,
        "c1_f": c1,
        "gm_r_s": gm_r,
        "vbp_pole_hz": gm_r / (2 * math.pi * parameters.vbp_cap_f),
        "resistance_ohm": resistance,
        "fn_over_fref": omega_n / (2 * math.pi * ref_hz),
        "damping": resistance * c1 * omega_n / 2,
    }


def continuous_estimates(parameters, ref_hz):
    """fN/fref and damping for every band at ref_hz (None for a band that can't reach it)."""
    return {band: loop_numbers(parameters, ref_hz, band) for band in range(len(parameters.c1_f))}


# LOCKED START

def locked_loop(parameters, ref_hz, band, vctrl_v=None, supply=None):
    """A loop started at the operating point with its first feedback edge on the first reference edge.

    Returns the loop and the time of that first reference edge. The PFD, ring and divider are on.
    """
    if vctrl_v is None:
        vctrl_v = operating_vctrl(parameters, band, N * ref_hz)
        if vctrl_v is None:
            raise MeasurementError(f"band {band} can't reach {N * ref_hz / 1e6:g} MHz in the window")
    period = 1.0 / ref_hz
    probe = Loop(parameters, ref_hz, band, vctrl_v)
    frequency = probe.f_band()
    phase = -(frequency * period) % 1.0
    loop = Loop(parameters, ref_hz, band, vctrl_v, ring_phase_cycles=phase, supply=supply)
    loop.apply(0.0, enable=True, pfd_enable=True)
    loop.apply(period - 0.5 / frequency, divider_enable=True)
    return loop, period


def drive(loop, ref_edges):
    """Feed reference edges and return the rising feedback edges up to the last of them."""
    fb_edges = []
    for edge in ref_edges:
        for event in loop.advance(edge):
            if event.signal == "fb" and event.value == 1:
                fb_edges.append(event.time_s)
        loop.reference_edge(edge)
    return np.asarray(fb_edges)


def _nearest(edges, targets):
    position = np.clip(np.searchsorted(edges, targets), 1, edges.size - 1)
    before, after = edges[position - 1], edges[position]
    return np.where(np.abs(after - targets) < np.abs(before - targets), after, before)


# CLOSED-LOOP TRANSFER

@dataclass
class Transfer:
    ref_hz: float
    band: int
    vctrl_v: float
    step_s: float
    impulse: np.ndarray          # response of the feedback edges to a unit step, per reference cycle
    frequency_hz: np.ndarray
    magnitude: np.ndarray
    bandwidth_hz: float
    bandwidth_pct: float
    peaking_db: float
    seconds: float

    def response(self, frequency_hz):
        """Complex jitter transfer from reference edges to feedback edges at each frequency."""
        frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        cycles = np.arange(self.impulse.size)
        return np.exp(-2j * np.pi * np.outer(frequency / self.ref_hz, cycles)) @ self.impulse


def closed_loop_transfer(parameters, ref_hz, band, step_s=2e-12, settle_cycles=150, cycles=350,
                         points=24, span=(0.005, 0.25)):
    """Jitter transfer of the edge-by-edge model from a small phase step of the reference edges.

    The loop is run to lock, copied, and run on with and without the step. The feedback edges'
    difference between the two runs, over the step, is the step response, and its cycle-to-cycle
    difference the impulse response whose transform gives the transfer at any frequency below
    fref/2. Running both copies cancels what is left of the start's own settling.
    """
    started = time.process_time()
    loop, first = locked_loop(parameters, ref_hz, band)
    period = 1.0 / ref_hz
    settle_edges = first + period * np.arange(settle_cycles)
    drive(loop, settle_edges)

    edges = settle_edges[-1] + period * np.arange(1, cycles + 1)
    quiet = snapshot(loop)
    stepped = loop
    fb_quiet = drive(quiet, edges)
    fb_stepped = drive(stepped, edges + step_s)
    if fb_quiet.size < cycles // 2 or fb_stepped.size < cycles // 2:
        raise MeasurementError(f"band {band} at {ref_hz / 1e6:g} MHz lost its feedback edges")

    targets = edges[:-1]
    shift = (_nearest(fb_stepped, targets) - _nearest(fb_quiet, targets)) / step_s
    if np.max(np.abs(shift[-20:] - 1.0)) > 0.02:
        raise MeasurementError(f"band {band} at {ref_hz / 1e6:g} MHz did not settle after the step")
    impulse = np.diff(np.concatenate([[0.0], shift]))

    frequency = ref_hz * np.geomspace(span[0], span[1], points)
    result = Transfer(ref_hz, band, operating_vctrl(parameters, band, N * ref_hz), step_s, impulse,
                      frequency, np.array([]), 0.0, 0.0, 0.0, 0.0)
    result.magnitude = np.abs(result.response(frequency))
    result.bandwidth_hz, result.peaking_db = transfer_bandwidth(frequency, result.magnitude)
    result.bandwidth_pct = 100 * result.bandwidth_hz / ref_hz
    result.seconds = time.process_time() - started
    return result


def modulated_transfer(parameters, ref_hz, band, frequency_hz, amplitude_s=2e-12, settle_cycles=150,
                       periods=4):
    """Complex jitter transfer at one frequency from a sinusoidal phase modulation of the reference.

    A slower cross-check of closed_loop_transfer: the locked loop is run on with and without the
    modulation, and the difference of the feedback edges is projected on the modulation over
    whole periods after one period of settling.
    """
    loop, first = locked_loop(parameters, ref_hz, band)
    period = 1.0 / ref_hz
    settle_edges = first + period * np.arange(settle_cycles)
    drive(loop, settle_edges)

    cycles_per_period = ref_hz / frequency_hz
    count = int(round((periods + 1) * cycles_per_period)) + 1
    index = np.arange(1, count + 1)
    edges = settle_edges[-1] + period * index
    modulation = amplitude_s * np.sin(2 * np.pi * frequency_hz * period * index)
    quiet = snapshot(loop)
    fb_quiet = drive(quiet, edges)
    fb_moved = drive(loop, edges + modulation)
    shift = _nearest(fb_moved, edges[:-1]) - _nearest(fb_quiet, edges[:-1])

    start = int(round(cycles_per_period))
    stop = start + int(round(periods * cycles_per_period))
    if stop > shift.size:
        raise MeasurementError("too few cycles for whole modulation periods")
    rotation = np.exp(-2j * np.pi * frequency_hz * period * index[start:stop])
    return complex(np.sum(shift[start:stop] * rotation) / np.sum(modulation[start:stop] * rotation))


# REFERENCE SPUR

def spur_dbc(parameters, ripple_v=None, band=None, ref_hz=100e6, settle_cycles=100, periods=10,
             samples_per_period=400):
    """Reference spur at N times ref_hz from the vbp ripple in lock and K_p, narrowband FM.

    The ripple is the fundamental of the model's own vbp offset over whole reference periods,
    unless a measured amplitude ripple_v is given. Returns the spur in dBc, the amplitude and K_p.
    """
    band = band_for(parameters, N * ref_hz) if band is None else band
    if band is None:
        raise MeasurementError(f"no band reaches {N * ref_hz / 1e6:g} MHz")
    numbers = loop_numbers(parameters, ref_hz, band)
    if ripple_v is None:
        loop, first = locked_loop(parameters, ref_hz, band)
        period = 1.0 / ref_hz
        drive(loop, first + period * np.arange(settle_cycles))
        start = first + period * (settle_cycles - 0.5)
        times = start + period * np.arange(periods * samples_per_period + 1) / samples_per_period
        next_edge = first + period * settle_cycles
        offsets = []
        for moment in times:
            while next_edge <= moment:
                loop.advance(next_edge)
                loop.reference_edge(next_edge)
                next_edge += period
            loop.advance(moment)
            offsets.append(loop.vbp_offset_v)
        ripple_v = ripple_amplitude(times, offsets, ref_hz)
    k_p = numbers["k_p_hz_per_v"]
    return {"spur_dbc": narrowband_spur_dbc(ripple_v, k_p, ref_hz), "ripple_v": ripple_v,
            "k_p_hz_per_v": k_p, "band": band}


# SUPPLY RIPPLE

def square_ripple(peak_to_peak_v, frequency_hz, start_s):
    """Supply deviation of a square wave that starts at start_s with its high half."""
    def deviation(time_s):
        if time_s < start_s:
            return 0.0
        return peak_to_peak_v / 2 if ((time_s - start_s) * frequency_hz) % 1.0 < 0.5 else -peak_to_peak_v / 2
    return deviation


def _ring_edges(trace):
    times = np.array([point[0] for point in trace])
    phases = np.array([point[1] for point in trace])
    keep = np.append(np.diff(times) > 0, True)
    times, phases = times[keep], phases[keep]
    whole = np.arange(math.ceil(phases[0]), math.floor(phases[-1]) + 1)
    return whole, np.interp(whole, phases, times)


def ripple_jitter_pp_ps(parameters, band=None, ref_hz=100e6, ripple_v=50e-3, ripple_hz=1e6,
                        settle_cycles=50, ripple_periods=3):
    """Peak-to-peak change of the ring's period under a square supply ripple, in lock, in ps.

    ripple_v is peak to peak. The same locked loop is run on twice, with the ripple and with a flat
    supply, and the ring's periods are compared edge by edge, so the loop's own ripple at fref
    cancels out.
    """
    band = band_for(parameters, N * ref_hz) if band is None else band
    if band is None:
        raise MeasurementError(f"no band reaches {N * ref_hz / 1e6:g} MHz")
    loop, first = locked_loop(parameters, ref_hz, band, supply=lambda time_s: 0.0)
    period = 1.0 / ref_hz
    drive(loop, first + period * np.arange(settle_cycles))
    start = first + period * settle_cycles
    edges = start + period * np.arange(int(ripple_periods * ref_hz / ripple_hz))

    results = []
    for supply in (lambda time_s: 0.0, square_ripple(ripple_v, ripple_hz, start)):
        branch = snapshot(loop)
        branch.supply = supply
        branch.trace = []
        drive(branch, edges)
        results.append(_ring_edges(branch.trace))
    (flat_cycles, flat_times), (ripple_cycles, ripple_times) = results
    common = np.intersect1d(flat_cycles, ripple_cycles)
    flat = np.diff(flat_times[np.searchsorted(flat_cycles, common)])
    rippled = np.diff(ripple_times[np.searchsorted(ripple_cycles, common)])
    change = rippled - flat
    return float((change.max() - change.min()) * 1e12)


# JITTER

def _profile(parameters, name, frequency):
    if not parameters.has_noise:
        raise MeasurementError("the parameters hold no noise estimate")
    offsets = np.asarray(parameters.noise_offset_hz, dtype=float)
    density = np.asarray(getattr(parameters, name), dtype=float)
    if name == "vco_phase_noise_dbc_hz":
        density = 2 * 10 ** (density / 10)
    if offsets[0] > frequency[0] * (1 + 1e-9) or offsets[-1] < frequency[-1] * (1 - 1e-9):
        raise MeasurementError(f"noise_offset_hz spans {offsets[0]:g} to {offsets[-1]:g} Hz, "
                               f"not {frequency[0]:g} to {frequency[-1]:g} Hz")
    density = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(offsets), np.log(density)))


def output_phase_noise(parameters, band, transfer, frequency_hz):
    """Single-sided output phase noise S_phi in rad^2/Hz of each source at each offset.

    The ring's free-running phase noise is shaped by |1 - H|^2, pump 1's current noise into C1
    by (2 pi K_v / (s^2 C1))^2 |1 - H|^2, and the ring's frequency noise from the bias nodes,
    S_f in Hz^2/Hz, by (2 pi / s)^2 |1 - H|^2, that is S_f / f^2 |1 - H|^2. Pump 2's current
    noise into vbp becomes a frequency noise through vbp's own impedance, 1 / (gm_r + s C_vbp),
    and K_p, and is then shaped as the bias nodes' noise. K_v, K_p, gm_r and C1 are taken at the
    operating point and H is the transfer that the model itself measures.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    numbers = loop_numbers(parameters, transfer.ref_hz, band)
    error = np.abs(1.0 - transfer.response(frequency)) ** 2
    s = 2 * np.pi * frequency
    return {
        "vco": _profile(parameters, "vco_phase_noise_dbc_hz", frequency) * error,
        "pump": (_profile(parameters, "pump_noise_a2_hz", frequency)
                 * (2 * np.pi * numbers["k_v_hz_per_v"] / numbers["c1_f"]) ** 2 / s ** 4 * error),
        "pump2": (_profile(parameters, "pump2_noise_a2_hz", frequency)
                  * numbers["k_p_hz_per_v"] ** 2 / (numbers["gm_r_s"] ** 2 + (s * parameters.vbp_cap_f) ** 2)
                  * (2 * np.pi / s) ** 2 * error),
        "bias": _profile(parameters, "bias_noise_hz2_hz", frequency) * (2 * np.pi / s) ** 2 * error,
    }


def jitter_rms_ps(parameters, band=None, ref_hz=100e6, transfer=None, points=400):
    """Integrated rms jitter from 10 kHz to 50 MHz at N times ref_hz, in ps, with each source's share.

    This is an estimate from simulated sensitivities and device noise, because the simulator's
    devices are silent in a transient. Each source is shaped as output_phase_noise describes.
    Shares are fractions of the total variance.
    """
    band = band_for(parameters, N * ref_hz) if band is None else band
    if band is None:
        raise MeasurementError(f"no band reaches {N * ref_hz / 1e6:g} MHz")
    if transfer is None:
        transfer = closed_loop_transfer(parameters, ref_hz, band)
    frequency = np.geomspace(JITTER_BAND_HZ[0], JITTER_BAND_HZ[1], points)
    densities = output_phase_noise(parameters, band, transfer, frequency)
    variance = {name: integrate_power_law(frequency, np.maximum(density, 1e-300), *JITTER_BAND_HZ)
                for name, density in densities.items()}
    total = sum(variance.values())
    scale = 1e12 / (2 * np.pi * N * ref_hz)
    return {
        "jitter_rms_ps": math.sqrt(total) * scale,
        "rms_ps": {name: math.sqrt(value) * scale for name, value in variance.items()},
        "share": {name: value / total for name, value in variance.items()},
        "band": band,
    }


# EVERY FIGURE OF A CORNER

def model_figures(parameters, spur_ripple_v=None):
    """Every model figure of one parameter set, with the transfers kept for plots.

    spur_dbc is given only with a measured vbp ripple (spur_ripple_v). The spur from the model's
    own ripple is always given, under spur_model_dbc.
    """
    parameters.require_acquisition("the model figures")
    started = time.process_time()
    figures = {"transfers": {}}
    for ref_hz in (50e6, 100e6):
        key = f"ref{ref_hz / 1e6:.0f}"
        for band in range(len(parameters.c1_f)):
            if operating_vctrl(parameters, band, N * ref_hz) is not None:
                figures["transfers"][(ref_hz, band)] = closed_loop_transfer(parameters, ref_hz, band)
        chosen = searched_band(parameters, N * ref_hz)
        if (ref_hz, chosen) not in figures["transfers"]:
            raise MeasurementError(f"band {chosen}, which the search picks at {ref_hz / 1e6:g} MHz, "
                                   "does not reach the target inside the window")
        reached = [t for (ref, _), t in figures["transfers"].items() if ref == ref_hz]
        figures[f"band_{key}"] = chosen
        figures[f"bandwidth_{key}_pct"] = figures["transfers"][(ref_hz, chosen)].bandwidth_pct
        figures[f"peaking_{key}_db"] = figures["transfers"][(ref_hz, chosen)].peaking_db
        figures[f"bandwidth_{key}_lowest_pct"] = min(t.bandwidth_pct for t in reached)
        figures[f"bandwidth_{key}_highest_pct"] = max(t.bandwidth_pct for t in reached)
        figures[f"peaking_{key}_highest_db"] = max(t.peaking_db for t in reached)
        figures[f"estimates_{key}"] = continuous_estimates(parameters, ref_hz)

    chosen = figures["band_ref100"]
    jitter = jitter_rms_ps(parameters, chosen, transfer=figures["transfers"][(100e6, chosen)])
    figures["jitter_rms_ps"] = jitter["jitter_rms_ps"]
    figures["jitter_share"] = jitter["share"]
    figures["jitter_source_ps"] = jitter["rms_ps"]
    spur = spur_dbc(parameters, band=chosen)
    figures["spur_model_dbc"] = spur["spur_dbc"]
    figures["spur_model_ripple_v"] = spur["ripple_v"]
    if spur_ripple_v is not None:
        spur = spur_dbc(parameters, ripple_v=spur_ripple_v, band=chosen)
        figures["spur_dbc"] = spur["spur_dbc"]
        figures["spur_ripple_v"] = spur["ripple_v"]
    figures["ripple_jitter_pp_ps"] = ripple_jitter_pp_ps(parameters, chosen)
    figures["cpu_seconds"] = time.process_time() - started
    return figures


def figure_lines(figures):
    """(name, value) pairs of model_figures for a bench to print as name = value.

    The rows judge the band that pll_ctrl's search picks, where the loop runs. Every other band
    that reaches N times fref inside the window gets its figures under names of its own, with the
    spread over them, so that a band that would only be used at a window edge stays visible.
    """
    lines = []
    for ref_mhz in (50, 100):
        key = f"ref{ref_mhz}"
        reached = sorted((band, transfer) for (ref_hz, band), transfer in figures["transfers"].items()
                         if round(ref_hz / 1e6) == ref_mhz)
        lines += [(f"searched_band_{key}", figures[f"band_{key}"]),
                  (f"bandwidth_{key}_pct", round(figures[f"bandwidth_{key}_pct"], 3)),
                  (f"peaking_{key}_db", round(figures[f"peaking_{key}_db"], 3)),
                  (f"bandwidth_{key}_every_band_lowest_pct", round(figures[f"bandwidth_{key}_lowest_pct"], 3)),
                  (f"bandwidth_{key}_every_band_highest_pct", round(figures[f"bandwidth_{key}_highest_pct"], 3)),
                  (f"peaking_{key}_every_band_highest_db", round(figures[f"peaking_{key}_highest_db"], 3))]
        for band, transfer in reached:
            lines += [(f"band{band}_{key}_bandwidth_pct", round(transfer.bandwidth_pct, 3)),
                      (f"band{band}_{key}_peaking_db", round(transfer.peaking_db, 3))]
        for band, numbers in figures[f"estimates_{key}"].items():
            if numbers is None:
                continue
            lines += [(f"band{band}_{key}_fn_pct", round(100 * numbers["fn_over_fref"], 3)),
                      (f"band{band}_{key}_damping", round(numbers["damping"], 3)),
                      (f"band{band}_{key}_vctrl_v", round(numbers["vctrl_v"], 4)),
                      (f"band{band}_{key}_kv_ghz_per_v", round(numbers["k_v_hz_per_v"] / 1e9, 4)),
                      (f"band{band}_{key}_kp_ghz_per_v", round(numbers["k_p_hz_per_v"] / 1e9, 4)),
                      (f"band{band}_{key}_gm_r_ms", round(numbers["gm_r_s"] * 1e3, 4)),
                      (f"band{band}_{key}_vbp_pole_mhz", round(numbers["vbp_pole_hz"] / 1e6, 1))]
    lines += [("jitter_rms_ps", round(figures["jitter_rms_ps"], 3))]
    for name, value in figures["jitter_source_ps"].items():
        lines += [(f"jitter_{name}_ps", round(value, 3)),
                  (f"jitter_{name}_share_pct", round(100 * figures["jitter_share"][name], 2))]
    if "spur_dbc" in figures:
        lines += [("spur_dbc", round(figures["spur_dbc"], 2)),
                  ("spur_ripple_uv", round(figures["spur_ripple_v"] * 1e6, 3))]
    lines += [("spur_model_dbc", round(figures["spur_model_dbc"], 2)),
              ("spur_model_ripple_uv", round(figures["spur_model_ripple_v"] * 1e6, 3)),
              ("ripple_jitter_pp_ps", round(figures["ripple_jitter_pp_ps"], 2)),
              ("model_cpu_seconds", round(figures["cpu_seconds"], 1))]
    return lines
