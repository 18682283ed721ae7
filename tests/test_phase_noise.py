import math

import numpy as np
import pytest

from hoysel.measure import MeasurementError
from hoysel.phase_noise import (Isf, NoiseSource, corner_hz, edge_shifts, fit_isf, hajimiri_lee, kick_phases,
                                kick_response, log_interpolate, rms_jitter_ps,
                                switched_noise)

PERIOD = 1.25e-9
Q_MAX = 40e-15
CHARGE = 2e-15


def known_isf(phase):
    return 0.1 + 0.5 * np.cos(2 * np.pi * phase) + 0.2 * np.sin(4 * np.pi * phase)


KNOWN_RMS = math.sqrt(0.1 ** 2 + 0.5 * (0.5 ** 2 + 0.2 ** 2))


def kicked_ring(count=24, spacing=3, drift=2e-4):
    """Edges of a run without kicks and of the same run kicked, from the known ISF.

    Ten edges a cycle (five stages, both directions) on a period that drifts slowly. Each kick
    moves every later edge by -ISF(phase) (charge / q_max) period / (2 pi), with a ringing
    that has died out a cycle later. The phase is taken on the kicked run's own edges.
    """
    cycles = 10 + count * spacing + 4
    starts = np.cumsum(PERIOD * (1 + drift * np.arange(cycles) / cycles))
    planned = (np.arange(count) + 0.5) / count
    kick_times = np.array([starts[10 + index * spacing] + phase * PERIOD for index, phase in enumerate(planned)])
    phases, shifts, moved = [], [], 0.0
    for time, phase in zip(kick_times, planned):
        phases.append(phase - moved / PERIOD)
        shifts.append(-known_isf(phases[-1]) * CHARGE / Q_MAX * PERIOD / (2 * np.pi))
        moved += shifts[-1]
    phases, shifts = np.array(phases), np.array(shifts)

    reference, kicked = [], []
    for offset in np.arange(10) / 10:
        edges = starts + offset * PERIOD
        late = edges.copy()
        for time, shift in zip(kick_times, shifts):
            after = edges > time
            ringing = 0.3 * shift * np.exp(-(edges - time) / (0.15 * PERIOD))
            late[after] += shift + ringing[after]
        reference.append(edges)
        kicked.append(late)
    return reference, kicked, kick_times, shifts, phases


# IMPULSE SENSITIVITY

def test_isf_of_known_kicks():
    reference, kicked, kick_times, shifts, phases = kicked_ring()
    times, delays = edge_shifts(reference, kicked)
    response = kick_response(times, delays, kick_times, 1.5 * PERIOD, 0.02 * PERIOD)
    assert np.allclose(response.shift_s, shifts, atol=1e-16)
    assert response.residual_s < 1e-16

    measured = kick_phases(kick_times, kicked[0])
    assert np.allclose(measured, phases, atol=1e-3)
    isf, gamma = fit_isf(measured, response.shift_s, np.full(phases.size, CHARGE), PERIOD, Q_MAX, 5)
    assert np.allclose(gamma, known_isf(phases), atol=1e-3)
    assert isf.dc == pytest.approx(0.1, abs=2e-3)
    assert isf.rms == pytest.approx(KNOWN_RMS, rel=5e-3)
    assert isf(0.25) == pytest.approx(known_isf(0.25), abs=5e-3)


def test_swapped_runs_flip_the_sign_only():
    reference, kicked, kick_times, _, phases = kicked_ring()
    forward = kick_response(*edge_shifts(reference, kicked), kick_times, 1.5 * PERIOD, 0.02 * PERIOD)
    backward = kick_response(*edge_shifts(kicked, reference), kick_times, 1.5 * PERIOD, 0.02 * PERIOD)
    assert np.allclose(forward.shift_s, -backward.shift_s, atol=1e-16)
    charges = np.full(phases.size, CHARGE)
    isf, _ = fit_isf(phases, backward.shift_s, charges, PERIOD, Q_MAX, 5)
    assert isf.dc == pytest.approx(-0.1, abs=2e-3)
    assert isf.rms == pytest.approx(KNOWN_RMS, rel=5e-3)


def test_twice_the_charge_gives_the_same_isf():
    _, _, _, shifts, phases = kicked_ring()
    single, _ = fit_isf(phases, shifts, np.full(phases.size, CHARGE), PERIOD, Q_MAX, 5)
    double, _ = fit_isf(phases, 2 * shifts, np.full(phases.size, 2 * CHARGE), PERIOD, Q_MAX, 5)
    assert double.rms == pytest.approx(single.rms)
    wrong, _ = fit_isf(phases, 2 * shifts, np.full(phases.size, CHARGE), PERIOD, Q_MAX, 5)
    assert wrong.rms == pytest.approx(2 * single.rms)


def test_residual_is_the_widest_settled_window():
    reference, kicked, kick_times, _, _ = kicked_ring()
    times, delays = edge_shifts(reference, kicked)
    settled = [np.nonzero((times > time + 1.5 * PERIOD) & (times < time + 2.5 * PERIOD))[0][0]
               for time in kick_times]
    for first, second in ((settled[2], settled[-2]), (settled[-2], settled[2])):
        moved = delays.copy()
        moved[first] += 3e-15
        moved[second] -= 1e-15
        response = kick_response(times, moved, kick_times, 1.5 * PERIOD, 0.02 * PERIOD)
        assert response.residual_s == pytest.approx(3e-15, rel=1e-3)


def test_garbled_edges_raise():
    reference, kicked, kick_times, _, _ = kicked_ring()
    broken = [series.copy() for series in kicked]
    broken[3][7] = np.nan
    with pytest.raises(MeasurementError):
        edge_shifts(reference, broken)
    with pytest.raises(MeasurementError):
        edge_shifts(reference, kicked[:-1])
    short = [series[:-5] for series in kicked]
    with pytest.raises(MeasurementError):
        edge_shifts(reference, short)
    far = [series + 0.4 * PERIOD for series in kicked]
    with pytest.raises(MeasurementError):
        edge_shifts(reference, far)


def test_kicks_that_leave_no_room_raise():
    reference, kicked, kick_times, _, phases = kicked_ring()
    times, delays = edge_shifts(reference, kicked)
    with pytest.raises(MeasurementError):
        kick_response(times, delays, kick_times[::-1], 1.5 * PERIOD, 0.02 * PERIOD)
    with pytest.raises(MeasurementError):
        kick_response(times, delays, kick_times, 3 * PERIOD, 0.02 * PERIOD)
    with pytest.raises(MeasurementError):
        kick_phases(kick_times, kicked[0][-3:])
    with pytest.raises(MeasurementError):
        fit_isf(phases[:8], phases[:8], np.full(8, CHARGE), PERIOD, Q_MAX, 5)
    with pytest.raises(MeasurementError):
        fit_isf(phases, phases, np.zeros(phases.size), PERIOD, Q_MAX, 5)


# HAJIMIRI-LEE SUM

def cosine_isf():
    return Isf(np.array([0.1, 0.5, 0.0]), np.array([0.0, 0.0, 0.2]))


def stationary(isf, count, white, baseband):
    return NoiseSource(isf, count, np.full(8, white), np.tile(baseband, (8, 1)))


def test_phase_noise_of_a_stationary_white_source():
    # Gamma_rms^2 = 0.155, ten nodes, 1e-24 A^2/Hz, q_max 50 fC, 1 MHz:
    # 10 * 0.155e-24 / (2 * 2.5e-27 * (2 pi 1e6)^2) = 7.852e-12, so -111.05 dBc/Hz.
    offsets = np.array([1e5, 1e6, 1e7])
    ten = hajimiri_lee(offsets, 50e-15, [stationary(cosine_isf(), 10, 1e-24, np.full(3, 1e-24))])
    assert ten.dbc_hz[1] == pytest.approx(-111.05, abs=0.01)
    assert np.allclose(np.diff(ten.dbc_hz), -20.0, atol=1e-9)
    one = hajimiri_lee(offsets, 50e-15, [stationary(cosine_isf(), 1, 1e-24, np.full(3, 1e-24))])
    assert ten.dbc_hz[1] - one.dbc_hz[1] == pytest.approx(10.0)
    doubled_charge = hajimiri_lee(offsets, 100e-15, [stationary(cosine_isf(), 10, 1e-24, np.full(3, 1e-24))])
    assert ten.dbc_hz[1] - doubled_charge.dbc_hz[1] == pytest.approx(20 * math.log10(2))


def test_sources_add_in_power():
    offsets = np.array([1e6])
    small = stationary(cosine_isf(), 5, 1e-24, np.full(1, 1e-24))
    large = stationary(cosine_isf(), 5, 3e-24, np.full(1, 3e-24))
    both = hajimiri_lee(offsets, 50e-15, [small, large])
    for order in ([small, large], [large, small]):
        assert hajimiri_lee(offsets, 50e-15, order).dbc_hz[0] == pytest.approx(both.dbc_hz[0])
    alone = hajimiri_lee(offsets, 50e-15, [small])
    assert both.dbc_hz[0] - alone.dbc_hz[0] == pytest.approx(10 * math.log10(4))


def test_flicker_reaches_the_carrier_through_gamma_dc():
    offsets = np.logspace(3, 8, 51)
    flicker_corner = 1e7
    baseband = 1e-24 * (1 + flicker_corner / offsets)
    isf = cosine_isf()
    result = hajimiri_lee(offsets, 50e-15, [stationary(isf, 10, 1e-24, baseband)])
    assert result.harmonic_term == pytest.approx(10 * (isf.rms ** 2 - isf.dc ** 2) * 1e-24)
    assert result.white_carried == pytest.approx(10 * isf.dc ** 2 * 1e-24)
    assert np.allclose(result.baseband_term, 10 * isf.dc ** 2 * baseband, rtol=1e-9)
    # Hajimiri and Lee's corner: f_c (Gamma_dc / Gamma_rms)^2
    expected = flicker_corner * isf.dc ** 2 / isf.rms ** 2
    assert result.corner_hz(offsets) == pytest.approx(expected, rel=0.02)
    assert corner_hz(offsets, 1e-30, result.baseband_term) == pytest.approx(offsets[-1])
    assert corner_hz(offsets, 1.0, result.baseband_term) is None


def test_cyclostationary_noise_is_weighted_where_it_acts():
    # Noise over half the cycle and a constant ISF: the mean amplitude halves
    offsets = np.array([1e6])
    isf = Isf(np.array([0.3]), np.array([0.0]))
    points = np.array([1e-24, 1e-24, 1e-24, 1e-24, 0, 0, 0, 0], dtype=float)
    full = hajimiri_lee(offsets, 50e-15, [stationary(isf, 10, 1e-24, np.full(1, 1e-24))])
    half = hajimiri_lee(offsets, 50e-15, [NoiseSource(isf, 10, points, points[:, None])])
    assert full.harmonic_term == pytest.approx(0.0, abs=1e-40)
    assert half.baseband_term[0] == pytest.approx(0.25 * full.baseband_term[0], rel=1e-9)


def test_garbled_noise_inputs_raise():
    isf = cosine_isf()
    good = stationary(isf, 10, 1e-24, np.full(1, 1e-24))
    cases = [
        ([1e6], 50e-15, [NoiseSource(isf, 10, np.full(8, 1e-24), np.full((7, 1), 1e-24))]),
        ([1e6], 50e-15, [NoiseSource(isf, 10, np.full(8, -1e-24), np.full((8, 1), 1e-24))]),
        ([1e6], 50e-15, [NoiseSource(isf, 10, np.full(8, np.nan), np.full((8, 1), 1e-24))]),
        ([1e6], 50e-15, [NoiseSource(isf, 0, np.full(8, 1e-24), np.full((8, 1), 1e-24))]),
        ([1e6], 50e-15, [NoiseSource(lambda phase: np.nan * phase, 10, np.full(8, 1e-24), np.full((8, 1), 1e-24))]),
        ([0.0], 50e-15, [good]),
        ([1e6], 0.0, [good]),
        ([1e6], 50e-15, []),
    ]
    for offsets, q_max, sources in cases:
        with pytest.raises(MeasurementError):
            hajimiri_lee(offsets, q_max, sources)


# PUMP AND INTERPOLATION

def test_switched_noise_passes_white_by_duty_and_flicker_by_its_square():
    on = np.array([5e-23, 2e-23, 1e-23])
    result = switched_noise(on, 1e-23, 0.02)
    assert np.allclose(result, [0.02e-23 + 4e-4 * 4e-23, 0.02e-23 + 4e-4 * 1e-23, 0.02e-23])
    with pytest.raises(MeasurementError):
        switched_noise(on, 1e-23, 0.0)
    with pytest.raises(MeasurementError):
        switched_noise(-on, 1e-23, 0.02)


def test_log_interpolation_of_a_flicker_slope():
    frequency = np.logspace(3, 9, 61)
    density = 1e-20 / frequency
    assert log_interpolate(frequency, density, [3.3e5])[0] == pytest.approx(1e-20 / 3.3e5, rel=1e-9)
    with pytest.raises(MeasurementError):
        log_interpolate(frequency, density, [1e2])
    with pytest.raises(MeasurementError):
        log_interpolate(frequency[::-1], density, [1e5])
    with pytest.raises(MeasurementError):
        log_interpolate(frequency, -density, [1e5])


def test_rms_jitter_of_a_flat_phase_noise():
    # -100 dBc/Hz over 1 MHz is 2e-10 rad^2/Hz times 1e6 Hz, 14.1 mrad rms, 2.81 ps at 800 MHz
    offsets = np.geomspace(1e3, 1e7, 50)
    s_phi = np.full(offsets.size, 2e-10)
    expected = math.sqrt(2e-10 * (2e6 - 1e6)) / (2 * np.pi * 800e6) * 1e12
    assert rms_jitter_ps(offsets, s_phi, 800e6, 1e6, 2e6) == pytest.approx(expected, rel=1e-9)


def test_rms_jitter_follows_a_power_law_between_points():
    offsets = np.array([1e4, 1e5, 1e6])
    s_phi = 1e-6 / offsets ** 2
    exact = 1e-6 * (1 / 1e4 - 1 / 1e6)
    assert rms_jitter_ps(offsets, s_phi, 1e9, 1e4, 1e6) == pytest.approx(
        math.sqrt(exact) / (2 * np.pi * 1e9) * 1e12, rel=1e-9)
    with pytest.raises(MeasurementError):
        rms_jitter_ps(offsets, s_phi, 0.0, 1e4, 1e6)
    with pytest.raises(MeasurementError):
        rms_jitter_ps(offsets, s_phi, 1e9, 1e3, 1e6)
