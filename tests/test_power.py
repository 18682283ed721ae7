import numpy as np
import pytest

from hoysel.measure import MeasurementError
from hoysel.power import checked_total, cycle_average, held_level


def test_whole_cycles_of_a_sine_average_to_its_offset():
    time = np.linspace(0, 5e-8, 5001)
    value = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e8 * time)
    edges = np.arange(6) * 1e-8
    assert cycle_average(time, value, edges, 1, 3) == pytest.approx(2e-3, rel=1e-6)


def test_window_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert cycle_average(time, value, [0.5, 2.5], 0, 1) == pytest.approx(1.5)


@pytest.mark.parametrize("edges, first, count", [([0.0, 1.0], 0, 2), ([0.0, 5.0], 0, 1), ([1.0, 0.5], 0, 1)])
def test_cycles_that_can_not_be_bounded_fail(edges, first, count):
    with pytest.raises(MeasurementError):
        cycle_average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], edges, first, count)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        cycle_average([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], [0.0, 1.0], 0, 1)


def test_shares_sum_to_the_total():
    assert checked_total([("ring", 2.5), ("bias", 0.9)], 3.4) == pytest.approx(3.4)


@pytest.mark.parametrize("shares, total", [([("ring", 2.5)], 3.4), ([("ring", float("nan"))], 2.5),
                                           ([], 1.0), ([("ring", 1.0)], 0.0)])
def test_shares_that_miss_the_total_fail(shares, total):
    with pytest.raises(MeasurementError):
        checked_total(shares, total)



# HELD LEVEL

def status_wave(fall=None):
    time = np.linspace(0, 100e-9, 1001)
    wave = np.full(time.shape, 1.8)
    if fall is not None:
        wave[time >= fall] = 0.0
    return time, wave


def test_level_held_through_the_window_passes():
    time, wave = status_wave(fall=90e-9)
    held_level(time, wave, 10e-9, 80e-9, 0.9, 1, "locked")
    held_level(time, wave, 91e-9, 99e-9, 0.9, 0, "locked")


@pytest.mark.parametrize("start, stop, expected", [(10e-9, 95e-9, 1), (10e-9, 80e-9, 0), (101e-9, 120e-9, 1),
                                                   (80e-9, 10e-9, 1), (10e-9, 80e-9, 2)])
def test_level_left_or_window_wrong_fails(start, stop, expected):
    time, wave = status_wave(fall=90e-9)
    with pytest.raises(MeasurementError):
        held_level(time, wave, start, stop, 0.9, expected, "locked")


def test_garbled_wave_fails():
    time, wave = status_wave()
    wave[500] = float("nan")
    with pytest.raises(MeasurementError, match="locked"):
        held_level(time, wave, 10e-9, 80e-9, 0.9, 1, "locked")
