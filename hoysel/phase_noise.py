import math
from dataclasses import dataclass

import numpy as np

from hoysel.measure import MeasurementError, integrate_power_law


def _finite_array(name, values, dimensions=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != dimensions or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty {dimensions}-D array")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    return array


def edge_shifts(reference, kicked):
    """Time and delay of each kicked edge against the same edge of the run without kicks.

    Both arguments are lists of edge-time arrays, one array for each signal and direction,
    in the same order. The delay is positive where the kicked run comes late.
    """
    if len(reference) != len(kicked) or not reference:
        raise MeasurementError("the two runs must give the same list of edge series")
    times, delays = [], []
    for series, (ref, kick) in enumerate(zip(reference, kicked)):
        ref = _finite_array(f"reference edges {series}", ref)
        kick = _finite_array(f"kicked edges {series}", kick)
        count = min(ref.size, kick.size)
        if count < 2 or abs(ref.size - kick.size) > 1:
            raise MeasurementError(f"edge series {series}: {ref.size} reference edges against {kick.size}")
        delay = kick[:count] - ref[:count]
        spacing = np.min(np.diff(ref[:count]))
        if np.any(np.abs(delay) > spacing / 4):
            raise MeasurementError(f"edge series {series}: a kick moved an edge by over a quarter of the edge spacing")
        times.append(kick[:count])
        delays.append(delay)
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(delays)[order]


@dataclass(frozen=True)
class KickResponse:
    shift_s: np.ndarray      # edge delay caused by each kick
    residual_s: float        # largest spread of the delay within a settled window


def kick_response(times, delays, kick_times, settle_s, guard_s):
    """Edge delay caused by each kick, from the mean delay of the settled edges before and after it.

    The window after a kick starts settle_s later and ends guard_s before the next kick. The
    window before the first kick ends guard_s before it.
    """
    times = _finite_array("edge times", times)
    delays = _finite_array("edge delays", delays)
    kick_times = _finite_array("kick times", kick_times)
    if times.shape != delays.shape:
        raise MeasurementError("edge times and delays differ in length")
    if np.any(np.diff(kick_times) <= settle_s + guard_s):
        raise MeasurementError("kicks must rise in time and leave room to settle")

    starts = np.concatenate(([times[0] - 1.0], kick_times + settle_s))
    ends = np.concatenate((kick_times - guard_s, [times[-1] + 1.0]))
    means, spread = [], 0.0
    for start, end in zip(starts, ends):
        inside = delays[(times >= start) & (times <= end)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two settled edges between {start:.4g} and {end:.4g} s")
        means.append(float(np.mean(inside)))
        spread = max(spread, float(np.max(inside) - np.min(inside)))
    return KickResponse(np.diff(means), spread)


def kick_phases(kick_times, rising_edges):
    """Phase in cycles of each kick after the last rising edge before it.

    The period is taken from the two edges before the kick, which the kick can't have moved.
    """
    kick_times = _finite_array("kick times", kick_times)
    rising_edges = _finite_array("rising edges", rising_edges)
    if rising_edges.size < 2 or np.any(np.diff(rising_edges) <= 0):
        raise MeasurementError("rising edges must be two or more rising times")
    index = np.searchsorted(rising_edges, kick_times) - 1
    if np.any(index < 1) or np.any(index >= rising_edges.size - 1):
        raise MeasurementError("every kick must follow two rising edges and precede another")
    start = rising_edges[index]
    phases = (kick_times - start) / (start - rising_edges[index - 1])
    if np.any(phases > 1.05):
        raise MeasurementError("a kick falls over a period after the last rising edge")
    return np.minimum(phases, 1.0)


@dataclass(frozen=True)
class Isf:
    """Impulse sensitivity as a Fourier series in the phase x (cycles): a0 + sum an cos + bn sin."""
    a: np.ndarray
    b: np.ndarray

    @property
    def dc(self):
        return float(self.a[0])

    @property
    def rms(self):
        return math.sqrt(self.a[0] ** 2 + 0.5 * float(np.sum(self.a[1:] ** 2 + self.b[1:] ** 2)))

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        harmonics = np.arange(self.a.size)
        angle = 2 * np.pi * np.multiply.outer(phase, harmonics)
        return np.cos(angle) @ self.a + np.sin(angle) @ self.b


def fit_isf(phases, shifts_s, charges_c, period_s, q_max_c, harmonics):
    """Least-squares Fourier fit of the ISF from the edge delay that each kick caused.

    A kick that makes the edges come early advances the phase, so the ISF is
    -2 pi (delay / period) q_max / charge at the kick's phase.
    """
    phases = _finite_array("kick phases", phases)
    shifts_s = _finite_array("kick shifts", shifts_s)
    charges_c = _finite_array("kick charges", charges_c)
    if not (phases.shape == shifts_s.shape == charges_c.shape):
        raise MeasurementError("phases, shifts and charges differ in length")
    if period_s <= 0 or q_max_c <= 0 or np.any(charges_c == 0):
        raise MeasurementError("period, q_max and every charge must be non-zero")
    if harmonics < 1 or phases.size < 2 * harmonics + 2:
        raise MeasurementError(f"{phases.size} kicks can't fit {harmonics} harmonics")
    if np.any(phases < 0) or np.any(phases > 1):
        raise MeasurementError("kick phases must lie within one cycle")
    gamma = -2 * np.pi * shifts_s / period_s * q_max_c / charges_c
    orders = np.arange(harmonics + 1)
    angle = 2 * np.pi * np.multiply.outer(phases, orders)
    basis = np.hstack((np.cos(angle), np.sin(angle[:, 1:])))
    solution, _, rank, _ = np.linalg.lstsq(basis, gamma, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("kick phases are too bunched for the fit")
    a = solution[:harmonics + 1]
    b = np.concatenate(([0.0], solution[harmonics + 1:]))
    return Isf(a, b), gamma


def _periodic(points, grid):
    # Linear interpolation over one cycle, wrapping from the last point to the first
    points = np.asarray(points, dtype=float)
    phases = np.arange(points.shape[0]) / points.shape[0]
    phases = np.append(phases, 1.0)
    points = np.concatenate((points, points[:1]))
    return np.array([np.interp(grid, phases, column) for column in np.atleast_2d(points.T)]).T


@dataclass(frozen=True)
class NoiseSource:
    """Noise current into a node (or a pair of nodes), at M points spaced evenly over the cycle.

    isf is the ISF of the injection pattern as a function of phase in cycles. white_a2_hz holds
    the one-sided noise near the oscillation frequency, the first point at phase 0, and
    baseband_a2_hz the noise at each offset (columns) at the same points (rows). The ring
    holds count equal, independent copies.
    """
    isf: object
    count: int
    white_a2_hz: np.ndarray
    baseband_a2_hz: np.ndarray


@dataclass(frozen=True)
class PhaseNoise:
    dbc_hz: np.ndarray          # L at each offset
    harmonic_term: float        # white noise near the harmonics (A^2/Hz), ISF weighted
    white_carried: float        # white noise near the carrier (A^2/Hz), ISF weighted
    baseband_term: np.ndarray   # low-frequency noise at each offset (A^2/Hz), ISF weighted

    def corner_hz(self, offsets_hz):
        """1/f^3 corner: where the flicker carried to the carrier equals all the white noise."""
        return corner_hz(offsets_hz, self.harmonic_term + self.white_carried,
                         self.baseband_term - self.white_carried)


def hajimiri_lee(offsets_hz, q_max_c, sources, grid=720):
    """Single-sideband phase noise of a ring from ISF-weighted noise currents.

    For each source, L(df) gains count ((Gamma^2 i_w^2) - (Gamma i_w)^2 + (Gamma i_b(df))^2)
    / (2 q_max^2 (2 pi df)^2), where each bracket is a mean over the cycle of ISF times noise
    amplitude. The first two terms are the white noise that the harmonics fold to the
    carrier, the last the low-frequency noise that Gamma_dc brings up (Hajimiri and Lee,
    A general theory of phase noise in electrical oscillators, sections IV and V). Between
    points the noise amplitude is interpolated linearly in phase.
    """
    offsets_hz = _finite_array("offsets", offsets_hz)
    if np.any(offsets_hz <= 0):
        raise MeasurementError("offsets must be positive")
    if q_max_c <= 0 or not sources:
        raise MeasurementError("q_max must be positive and one source or more given")

    phase = np.arange(grid) / grid
    harmonic, white_carried, carried = 0.0, 0.0, np.zeros(offsets_hz.size)
    for source in sources:
        white = _finite_array("white noise", source.white_a2_hz)
        baseband = _finite_array("baseband noise", source.baseband_a2_hz, 2)
        if baseband.shape != (white.size, offsets_hz.size):
            raise MeasurementError("baseband noise must hold one row a cycle point and one column an offset")
        if np.any(white < 0) or np.any(baseband < 0):
            raise MeasurementError("a noise density is negative")
        if source.count < 1:
            raise MeasurementError("a source needs one copy or more")
        gamma = np.asarray(source.isf(phase), dtype=float)
        if gamma.shape != phase.shape or not np.all(np.isfinite(gamma)):
            raise MeasurementError("the ISF must give one finite value a phase")
        white_amplitude = gamma * _periodic(np.sqrt(white)[:, None], phase)[:, 0]
        baseband_amplitude = gamma[:, None] * _periodic(np.sqrt(baseband), phase)
        near_carrier = float(np.mean(white_amplitude)) ** 2
        white_carried += source.count * near_carrier
        harmonic += source.count * (float(np.mean(white_amplitude ** 2)) - near_carrier)
        carried += source.count * np.mean(baseband_amplitude, axis=0) ** 2

    omega = 2 * np.pi * offsets_hz
    ratio = (harmonic + carried) / (2 * q_max_c ** 2 * omega ** 2)
    if np.any(ratio <= 0):
        raise MeasurementError("the ISF and noise give no phase noise")
    return PhaseNoise(10 * np.log10(ratio), harmonic, white_carried, carried)


def corner_hz(offsets_hz, harmonic_term, baseband_term):
    """Offset below which the low-frequency term overtakes the harmonic term, log interpolated.

    None where it never does over the offsets given, and the highest offset where it still does there.
    """
    offsets_hz = _finite_array("offsets", offsets_hz)
    baseband_term = _finite_array("baseband term", baseband_term)
    if np.any(np.diff(offsets_hz) <= 0):
        raise MeasurementError("offsets must rise")
    if baseband_term.shape != offsets_hz.shape or harmonic_term <= 0:
        raise MeasurementError("one baseband term an offset and a positive harmonic term are needed")
    ratio = np.log(np.maximum(baseband_term, 1e-300) / harmonic_term)
    above = np.nonzero(ratio >= 0)[0]
    if above.size == 0:
        return None
    last = above[-1]
    if last == offsets_hz.size - 1:
        return float(offsets_hz[-1])
    x0, x1 = math.log(offsets_hz[last]), math.log(offsets_hz[last + 1])
    y0, y1 = ratio[last], ratio[last + 1]
    return float(math.exp(x0 + (x1 - x0) * y0 / (y0 - y1)))


def switched_noise(on_a2_hz, white_a2_hz, duty):
    """Average noise of a current that reaches its output for a fraction duty of each cycle.

    A white part passes as duty times its density, a slow (flicker) part as duty squared,
    because the gate samples the same slow value in every cycle.
    """
    on = _finite_array("noise while on", on_a2_hz)
    if not 0 < duty <= 1:
        raise MeasurementError("duty must lie in (0, 1]")
    if white_a2_hz < 0 or np.any(on < 0):
        raise MeasurementError("a noise density is negative")
    slow = np.maximum(on - white_a2_hz, 0.0)
    return duty * np.minimum(on, white_a2_hz) + duty ** 2 * slow


def log_interpolate(frequency_hz, density, offsets_hz):
    """Density at each offset, interpolated on log frequency and log density."""
    frequency_hz = _finite_array("frequencies", frequency_hz)
    density = _finite_array("densities", density)
    offsets_hz = _finite_array("offsets", offsets_hz)
    if frequency_hz.shape != density.shape or np.any(np.diff(frequency_hz) <= 0):
        raise MeasurementError("frequencies must rise, one density each")
    if np.any(density <= 0) or np.any(frequency_hz <= 0):
        raise MeasurementError("frequencies and densities must be positive")
    if offsets_hz[0] < frequency_hz[0] * 0.999 or offsets_hz[-1] > frequency_hz[-1] * 1.001:
        raise MeasurementError("an offset lies outside the simulated frequencies")
    return np.exp(np.interp(np.log(offsets_hz), np.log(frequency_hz), np.log(density)))


def rms_jitter_ps(offsets_hz, s_phi_rad2_hz, carrier_hz, low_hz, high_hz):
    """rms jitter in ps of a single-sided phase noise S_phi (rad^2/Hz) integrated from low_hz to high_hz."""
    if carrier_hz <= 0:
        raise MeasurementError("the carrier must be positive")
    density = np.maximum(_finite_array("phase noise", s_phi_rad2_hz), 1e-300)
    variance = integrate_power_law(offsets_hz, density, low_hz, high_hz)
    return math.sqrt(variance) * 1e12 / (2 * np.pi * carrier_hz)
