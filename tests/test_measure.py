import numpy as np
import pytest

from hoysel.measure import (MeasurementError, crossings, duty_cycle, hold_phase, integrate_power_law,
                            jitter_from_phase_noise, phase_errors, ripple_amplitude, settling_cycle, spur_dbc,
                            strictly_increasing, transfer_bandwidth, wrapped_errors)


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


# LOOP TRANSFER

def first_order_sampled(frequency, fref, a):
    z = np.exp(2j * np.pi * frequency / fref)
    return np.abs(a / (z - (1 - a)))


def test_bandwidth_of_a_sampled_loop():
    fref, a = 100e6, 0.3
    frequency = fref * np.geomspace(0.005, 0.25, 24)
    expected = fref * np.arccos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a))) / (2 * np.pi)
    corner, peaking = transfer_bandwidth(frequency, first_order_sampled(frequency, fref, a))
    assert corner == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(5.73e6, rel=0.002)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_and_peaking_of_a_second_order_loop():
    natural, damping = 1e6, 0.3
    frequency = np.geomspace(1e4, 1e7, 400)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * natural
    magnitude = np.abs(omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2))
    term = 1 - 2 * damping ** 2
    corner, peaking = transfer_bandwidth(frequency, magnitude)
    assert corner == pytest.approx(natural * np.sqrt(term + np.sqrt(term ** 2 + 1)), rel=0.002)
    assert peaking == pytest.approx(-20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2)), abs=0.02)


def test_bandwidth_takes_the_first_fall_through_minus_3_db():
    frequency = np.array([1e5, 1e6, 2e6, 4e6, 8e6, 16e6])
    magnitude = 10 ** (np.array([0.0, -1.0, -5.0, -2.0, -6.0, -10.0]) / 20)
    corner, _ = transfer_bandwidth(frequency, magnitude)
    assert 1e6 < corner < 2e6
    corner, _ = transfer_bandwidth(frequency, magnitude[[0, 1, 3, 2, 4, 5]])
    assert 2e6 < corner < 4e6


@pytest.mark.parametrize("frequency, magnitude", [
    (np.array([1e5, 1e6, np.nan, 1e7]), np.array([1.0, 0.9, 0.5, 0.1])),
    (np.array([1e5, 1e6, 1e6, 1e7]), np.array([1.0, 0.9, 0.5, 0.1])),
    (np.array([1e7, 1e6, 1e5]), np.array([0.1, 0.9, 1.0])),
    (np.array([]), np.array([])),
    (np.array([0.1, 1.0, 5.0, 10.0]), np.array([1.0, 0.9, 0.5, 0.1])),          # MHz, not Hz
    (np.array([1e5, 1e6, 5e6, 1e7]), np.array([0.0, -1.0, -6.0, -20.0])),        # dB, not a ratio
    (np.array([1e5, 1e6, 5e6, 1e7]), np.array([1.0, 0.9, 0.8, 0.75])),           # never falls 3 dB
    (np.array([1e5, 1e6, 5e6]), np.array([1.0, 0.9, 0.5, 0.1])),
])
def test_garbled_transfer_fails(frequency, magnitude):
    with pytest.raises(MeasurementError):
        transfer_bandwidth(frequency, magnitude)


# DUTY CYCLE

def pulse_train(duty, period=1.25e-9, periods=7.3, rise=20e-12):
    time = np.linspace(0, periods * period, 20001)
    phase = (time / period + 0.1) % 1.0
    high = np.clip(np.minimum(phase, duty - phase) * period / rise + 0.5, 0, 1)
    return time, 1.8 * high


def test_duty_cycle_of_a_known_waveform():
    time, value = pulse_train(0.3)
    assert duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=1e-3)
    assert duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=1e-3)
    time, value = pulse_train(0.55)
    assert duty_cycle(time, value, 0.9) == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.nan, 0.0, 1.0])),
    (np.array([]), np.array([])),
    (np.linspace(0, 1, 5), np.array([0.0, 1.0, 1.0, 1.0, 1.0])),
])
def test_garbled_duty_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 0.5)


# REFERENCE SPUR

def test_spur_of_a_known_ripple():
    assert spur_dbc(2.5e-3, 1.5e9, 100e6) == pytest.approx(-34.54, abs=0.01)
    assert spur_dbc(1.2e-3, 2.1e9, 100e6) == pytest.approx(-38.0, abs=0.1)


def test_ripple_amplitude_ignores_drift_and_harmonics():
    fref = 100e6
    time = np.linspace(0, 10.37 / fref, 5001)
    value = (0.8 + 2e5 * time + 2.5e-3 * np.sin(2 * np.pi * fref * time + 0.7)
             + 1e-3 * np.sin(4 * np.pi * fref * time) + 0.5e-3 * np.cos(2 * np.pi * 0.37 * fref * time))
    amplitude = ripple_amplitude(time, value, fref)
    assert amplitude == pytest.approx(2.5e-3, rel=0.03)
    assert spur_dbc(amplitude, 1.5e9, fref) == pytest.approx(-34.5, abs=0.3)


def test_ripple_amplitude_on_an_uneven_time_grid():
    fref = 50e6
    time = np.sort(np.concatenate([np.linspace(0, 4 / fref, 801), np.linspace(1e-9, 2e-9, 300)]))
    time, = strictly_increasing(time)
    value = 1.2e-3 * np.cos(2 * np.pi * fref * time)
    assert ripple_amplitude(time, value, fref) == pytest.approx(1.2e-3, rel=0.01)


@pytest.mark.parametrize("amplitude, kp, fref", [
    (2.5, 1.5e9, 100e6),           # mV
    (2.5e-3, 1.5, 100e6),          # GHz/V
    (2.5e-3, 1.5e9, 100.0),        # MHz
    (float("nan"), 1.5e9, 100e6),
    (0.0, 1.5e9, 100e6),
])
def test_spur_with_wrong_units_fails(amplitude, kp, fref):
    with pytest.raises(MeasurementError):
        spur_dbc(amplitude, kp, fref)


@pytest.mark.parametrize("time, value, fref", [
    (np.linspace(0, 1e-8, 101), np.zeros(101), 100.0),
    (np.linspace(0, 0.5e-8, 101), np.zeros(101), 100e6),
    (np.linspace(0, 2e-8, 101), np.full(101, np.nan), 100e6),
    (np.array([]), np.array([]), 100e6),
    (np.linspace(0, 2e-8, 101)[::-1], np.zeros(101), 100e6),
])
def test_garbled_ripple_fails(time, value, fref):
    with pytest.raises(MeasurementError):
        ripple_amplitude(time, value, fref)


# JITTER INTEGRATION

def test_jitter_of_a_flat_profile():
    offsets = np.array([1e3, 1e5, 1e7, 1e8])
    expected = np.sqrt(2 * 1e-10 * (50e6 - 1e4)) / (2 * np.pi * 800e6)
    assert jitter_from_phase_noise(offsets, np.full(4, -100.0), 800e6) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_a_one_over_f_squared_profile():
    offsets = np.array([1e3, 1e4, 1e6, 3e7, 1e8])
    level = -90 - 20 * np.log10(offsets / 1e6)
    power = 1e-9 * 1e12 * (1 / 1e4 - 1 / 50e6)
    expected = np.sqrt(2 * power) / (2 * np.pi * 800e6)
    assert jitter_from_phase_noise(offsets, level, 800e6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(88.96e-12, rel=1e-3)


def test_jitter_of_a_one_over_f_profile_and_a_step_in_slope():
    offsets = np.array([1e4, 1e5, 50e6])
    density = np.array([1e-8, 1e-9, 1e-9])
    expected = 1e-8 * 1e4 * np.log(10) + 1e-9 * (50e6 - 1e5)
    assert integrate_power_law(offsets, density, 1e4, 50e6) == pytest.approx(expected, rel=1e-9)
    assert integrate_power_law(offsets, density[::-1], 1e4, 50e6) != pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("offsets, level", [
    (np.array([0.001, 0.01, 1.0, 100.0]), np.array([-60.0, -80.0, -100.0, -120.0])),     # MHz
    (np.array([1e3, 1e4, 1e6, 1e8]), np.array([-60.0, np.nan, -100.0, -120.0])),
    (np.array([1e3, 1e6, 1e4, 1e8]), np.array([-60.0, -80.0, -100.0, -120.0])),
    (np.array([1e5, 1e6, 1e7, 1e8]), np.array([-60.0, -80.0, -100.0, -120.0])),           # starts too late
    (np.array([]), np.array([])),
    (np.array([1e3, 1e8]), np.array([-60.0, -80.0, -100.0])),
    (np.array([1e3, 1e4, 1e6, 1e8]), np.array([1e-6, 1e-8, 1e-10, 1e-12]) * 1e9),        # not dBc/Hz
])
def test_garbled_phase_noise_fails(offsets, level):
    with pytest.raises(MeasurementError):
        jitter_from_phase_noise(offsets, level, 800e6)


def test_carrier_in_mhz_fails():
    with pytest.raises(MeasurementError):
        jitter_from_phase_noise(np.array([1e3, 1e8]), np.array([-100.0, -100.0]), 800.0)
