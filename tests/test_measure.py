import numpy as np
import pytest

from hoysel.measure import (MeasurementError, crossings, hold_phase, phase_errors, settling_cycle,
                            strictly_increasing, wrapped_errors)


def square(time, period, delay, rise=50e-12):
    phase = ((time - delay) % period) / period
    return np.clip(np.minimum(phase, 0.5 - phase) * period / rise, 0, 1) * 1.8


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = crossings(time, value, 0.9)
    falling = crossings(time, value, 0.9, rising=False)
    assert np.allclose(np.diff(rising), 1e-9, atol=1e-14)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_known_phase_error_and_its_sign():
    period = 10e-9
    time = np.linspace(0, 200e-9, 400001)
    ref = crossings(time, square(time, period, 1e-9), 0.9)
    fb = crossings(time, square(time, period, 1.123e-9), 0.9)
    late = phase_errors(ref, fb, period)
    assert np.allclose(late, 123e-12, atol=1e-13)
    early = phase_errors(fb, ref, period)
    assert np.allclose(early, -123e-12, atol=1e-13)


def test_hold_phase_takes_the_largest_of_the_last_cycles():
    errors = np.array([5e-9] * 10 + [10e-12] * 19 + [-40e-12])
    assert hold_phase(errors, 20) == pytest.approx(40e-12)
    assert hold_phase(errors[::-1], 20) == pytest.approx(5e-9)


def test_hold_phase_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        hold_phase(np.zeros(5), 20)


def test_missing_feedback_edge_fails():
    ref = np.arange(10) * 10e-9
    fb = np.delete(ref + 0.1e-9, 5)
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb, 10e-9 / 4)
    with pytest.raises(MeasurementError):
        phase_errors(ref, np.array([]), 10e-9)


def test_wrapped_errors_stay_within_half_a_period():
    ref = np.arange(50) * 10e-9
    fb = ref + np.linspace(0, 30e-9, 50)
    wrapped = wrapped_errors(ref, fb, 10e-9)
    assert np.all(np.abs(wrapped) <= 5e-9)


def test_settling_cycle():
    errors = np.array([400, 300, -200, 100, 50, -20, 10]) * 1e-12
    assert settling_cycle(errors, 150e-12) == 3
    assert settling_cycle(errors[::-1], 150e-12) is None


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0, 3.0])),
    (np.array([0.0, np.nan, 2.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


def test_repeated_time_points_are_dropped():
    time, value = strictly_increasing([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(value) == [0.0, 2.0, 3.0]
