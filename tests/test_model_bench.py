import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from model import (BenchError, divides_by_eight, operating_point, points_around, pole,  # noqa: E402
                   rest_and_slope, subcircuit_ports)

VCTRL = [0.40, 0.55, 0.725, 0.9, 1.075, 1.25]


def test_operating_point_is_the_crossing_nearest_mid_window():
    # Band 1 crosses 800 MHz at 0.9 V, band 0 at 1.075 V and band 2 at 0.725 V
    rows = [[3e9, 2.5e9, 1.6e9, 1.2e9, 0.8e9, 0.5e9],
            [2e9, 1.8e9, 1.2e9, 0.8e9, 0.6e9, 0.4e9],
            [1.5e9, 1.2e9, 0.8e9, 0.6e9, 0.4e9, 0.2e9]]
    band, vctrl = operating_point(VCTRL, rows, 0.55, 1.25, 800e6)
    assert band == 1
    assert vctrl == pytest.approx(0.9)
    band, _ = operating_point(VCTRL, rows[::-1], 0.55, 1.25, 800e6)
    assert band == 1


def test_operating_point_ignores_the_clamp_segment():
    rows = [[0.9e9, 0.7e9, 0.6e9, 0.5e9, 0.4e9, 0.3e9]]
    with pytest.raises(BenchError):
        operating_point(VCTRL, rows, 0.55, 1.25, 800e6)


def test_rest_and_slope_of_a_known_curve():
    offsets = np.round(np.arange(-0.6, 0.851, 0.025), 4)
    current = 60e-6 * np.tanh((offsets - 0.013) / 0.25)
    rest, slope = rest_and_slope(offsets, current)
    assert rest == pytest.approx(0.013, abs=2e-4)
    assert slope == pytest.approx(60e-6 / 0.25, rel=0.01)


def test_rest_and_slope_needs_a_single_crossing():
    offsets = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(BenchError):
        rest_and_slope(offsets, -1e-6 - offsets ** 2)
    with pytest.raises(BenchError):
        rest_and_slope(offsets, np.sin(20 * offsets))


def test_pole_of_a_parallel_rc():
    frequency = np.logspace(5, 10, 201)
    resistance, capacitance = 4.4e3, 170e-15
    magnitude = resistance / np.sqrt(1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)
    expected = 1 / (2 * math.pi * resistance * capacitance)
    assert pole(frequency, magnitude) == pytest.approx(expected, rel=0.01)


def test_pole_outside_the_sweep_fails():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(BenchError):
        pole(frequency, np.ones_like(frequency))


def square(time_axis, period, level=1.8):
    return np.where((time_axis % period) < period / 2, level, 0.0)


def test_divider_counts_eight_and_catches_a_ninth_edge():
    time_axis = np.linspace(0, 100e-9, 200001)
    source = np.sin(2 * np.pi * 1e9 * time_axis)
    output = square(time_axis - 0.3e-9, 8e-9)
    assert divides_by_eight(time_axis, source, output, 10e-9, 0.9)
    by_nine = square(time_axis - 0.3e-9, 9e-9)
    assert not divides_by_eight(time_axis, source, by_nine, 10e-9, 0.9)
    assert not divides_by_eight(time_axis, source, np.zeros_like(time_axis), 10e-9, 0.9)


def test_ports_of_a_subcircuit():
    text = ".subckt pfd ref fb rst_n up upb dn dnb wide outside vdd vss\n.ends pfd\n" \
           ".SUBCKT loop_cap vctrl band0 band1 band2 vdd vss w=1\n.ends\n"
    ports = subcircuit_ports(text)
    assert ports["pfd"][-3:] == ["outside", "vdd", "vss"]
    assert ports["loop_cap"] == ["vctrl", "band0", "band1", "band2", "vdd", "vss"]


def test_points_around_the_start_level():
    pumps = (0.4, 0.55, 0.7833, 1.0167, 1.25)
    assert points_around(pumps, 0.9235) == [0.7833, 1.0167]
    assert points_around((0.55, 0.725, 0.9, 1.075, 1.25), 0.9235) == [0.725, 0.9, 1.075]
    assert points_around(pumps, 0.58) == [0.4, 0.55, 0.7833]
    assert points_around(pumps, 1.22) == [1.0167, 1.25]
