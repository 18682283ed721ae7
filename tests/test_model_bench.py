import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from blocks.base import BenchError, clock_pwl, points_around, subcircuit_ports  # noqa: E402
from blocks.divider import divides_by_eight  # noqa: E402
from blocks.gains import GainsAndKicks  # noqa: E402
from blocks.pfd import PhaseDetector  # noqa: E402
from blocks.ring import PILOT_TRIES, Ring, RingTuning, band_crossing, operating_point  # noqa: E402
from blocks.ripple import (RIPPLE_LOCK_TOLERANCE, RIPPLE_SEEDS, Ripple, mismatch_header,  # noqa: E402
                           worst_ripple, zero_charge_offset)
from blocks.vbp import pole, rest_and_slope  # noqa: E402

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


def test_band_crossing_inside_the_window_or_none():
    row = [2e9, 1.8e9, 1.2e9, 0.8e9, 0.6e9, 0.4e9]
    assert band_crossing(VCTRL, row, 0.55, 1.25, 800e6) == pytest.approx(0.9)
    assert band_crossing(VCTRL, row, 0.55, 1.25, 0.4e9) == pytest.approx(1.25)
    assert band_crossing(VCTRL, row, 0.55, 1.25, 1.9e9) is None     # only on the clamp segment
    assert band_crossing(VCTRL, row, 0.55, 1.25, 0.3e9) is None


class FakeRings(GainsAndKicks):
    """Gain points on straight tuning curves, timed by a ring whose gains are known exactly."""

    def __init__(self, rows, kp, gm=0.2e-3, phase_step=False):
        self.tuning_vctrl, self.tuning_hz = VCTRL, rows
        self.low, self.high = 0.55, 1.25
        self.phase_step = phase_step
        self.known_kp, self.gm = kp, gm
        self.op_band, self.op_vctrl = operating_point(VCTRL, rows, self.low, self.high, 800e6)

    def run_rings(self, tag, conditions):
        for ring in conditions:
            base = float(np.interp(ring.vctrl, VCTRL, self.tuning_hz[ring.band]))
            vbp = ring.vctrl + ring.inject / self.gm
            shift = self.known_kp[ring.band] * (vbp - ring.vctrl)
            # vctrl moves vbp with it, so K_v comes from the curve's own slope
            ring.result = {"hz": base - shift, "vbp": vbp}


def straight(fast, slow):
    return [float(value) for value in np.interp(VCTRL, [VCTRL[0], VCTRL[-1]], [fast, slow])]


def test_gains_at_each_band_point_recover_known_ratios():
    # Band 0 reaches 800 MHz alone, band 1 both, band 2 400 MHz alone, band 3 neither
    rows = [straight(1.6e9, 0.7e9), straight(1.2e9, 0.35e9), straight(0.7e9, 0.3e9), straight(0.35e9, 0.1e9)]
    rows += [rows[-1]] * 4
    kp = [0.7e9, 0.4e9, 0.25e9, 0.1e9] + [0.1e9] * 4
    rings = FakeRings(rows, kp)
    rings.gains()
    assert sorted(rings.gain_table) == [(0, 800e6), (1, 400e6), (1, 800e6), (2, 400e6)]
    table = rings.kp_over_kv_table()
    for band, target in rings.gain_table:
        kv = (rows[band][0] - rows[band][-1]) / (VCTRL[-1] - VCTRL[0])
        column = (400e6, 800e6).index(target)
        assert rings.gain_table[(band, target)]["kv"] == pytest.approx(kv, rel=1e-9)
        assert rings.gain_table[(band, target)]["kp"] == pytest.approx(kp[band], rel=1e-9)
        assert table[band][column] == pytest.approx(kp[band] / kv, rel=1e-9)
    assert table[0][0] is None and table[2][1] is None and table[3] == [None, None]
    assert (rings.op_band, rings.kp) == (1, pytest.approx(kp[1], rel=1e-9))


def test_gains_of_a_phase_step_fit_take_its_point_alone():
    rows = [straight(1.6e9, 0.7e9)] * 8
    rings = FakeRings(rows, [0.7e9] * 8, phase_step=True)
    rings.op_band, rings.op_vctrl = 5, 0.8
    rings.gains()
    assert list(rings.gain_table) == [(5, 800e6)]
    assert rings.kp_over_kv_table()[5][0] is None and rings.kp_over_kv_table()[5][1] is not None


def test_gains_fail_when_vbp_does_not_follow_the_injection():
    rows = [straight(1.6e9, 0.7e9)] * 8
    rings = FakeRings(rows, [0.7e9] * 8, gm=-0.2e-3)
    with pytest.raises(BenchError, match="vbp did not follow"):
        rings.gains()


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


# VBP RIPPLE UNDER MISMATCH

HEADER = """* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models_fet.spice
.option seed=4
.temp 25
"""


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    text = mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert text.count("seed") == 1 and text.endswith(".option seed=7\n")
    assert ".include models_fet.spice" in text and ".temp 25" in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER + ".param MC_MM_SWITCH=0\n",
    HEADER.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0"),
    HEADER.replace(".option seed=4", ".option seed=4 reltol=1e-4"),
])
def test_mismatch_header_that_cant_be_edited_fails(header):
    with pytest.raises(BenchError):
        mismatch_header(header, 1)


def test_clock_pwl_matches_the_pulse_of_the_other_cases():
    shape = clock_pwl([2.0, 12.05], 10.0, 1.8)
    assert shape == ("pwl(0 0 2.0000n 0 2.0700n 1.8 7.0000n 1.8 7.0700n 0 "
                     "12.0500n 0 12.1200n 1.8 17.0500n 1.8 17.1200n 0)")


@pytest.mark.parametrize("edges", [[], [0.0, 10.0], [2.0, 7.0], [12.0, 2.0], [2.0, float("nan")]])
def test_clock_pwl_with_garbled_edges_fails(edges):
    with pytest.raises(BenchError):
        clock_pwl(edges, 10.0, 1.8)


RIPPLE_GRID_NS = [-0.1, -0.05, 0.0, 0.05, 0.1]


def test_zero_charge_offset_of_a_bent_curve():
    charges = [2e-15 * (0.013 - offset) + 5e-15 * (offset - 0.013) ** 2 for offset in RIPPLE_GRID_NS]
    assert zero_charge_offset(RIPPLE_GRID_NS, charges) == pytest.approx(0.013, abs=1e-9)
    assert zero_charge_offset([-0.1, 0.1], [1e-15, -3e-15]) == pytest.approx(-0.05)
    late = [2e-15 * (0.08 - offset) for offset in RIPPLE_GRID_NS]
    assert zero_charge_offset(RIPPLE_GRID_NS, late) == pytest.approx(0.08)


def test_zero_charge_offset_of_a_strongly_bent_curve():
    # The straight line through the bracket's points misses this zero by about 5 ps
    charges = [-2e-15 * (offset + 0.032) + 15e-15 * (offset + 0.032) ** 2 for offset in RIPPLE_GRID_NS]
    assert zero_charge_offset(RIPPLE_GRID_NS, charges) == pytest.approx(-0.032, abs=1e-9)
    assert zero_charge_offset(RIPPLE_GRID_NS, [-charge for charge in charges]) == pytest.approx(-0.032, abs=1e-9)


@pytest.mark.parametrize("slope", [2e-15, -2e-15, 3.7e-14, -3.7e-14])
def test_zero_charge_offset_of_a_straight_curve_with_rounding(slope):
    # Charges a few ulps off a straight line once gave roots anywhere in the bracket
    generator = np.random.default_rng(4)
    grid = np.array(RIPPLE_GRID_NS)
    misses = []
    for zero in np.linspace(-0.1, 0.1, 161)[1:-1]:
        for _ in range(6):
            exact = slope * (zero - grid)
            charges = exact + generator.integers(-4, 5, grid.size) * np.spacing(exact)
            found = zero_charge_offset(grid, charges)
            if abs(found - zero) > 1e-9:
                misses.append((zero, found))
    assert not misses, f"{len(misses)} zeros missed, first {misses[:3]}"


def test_zero_charge_offset_on_a_grid_point():
    assert zero_charge_offset(RIPPLE_GRID_NS, [2e-16, 1e-16, 0.0, -1e-16, -2e-16]) == 0.0
    assert zero_charge_offset(RIPPLE_GRID_NS, [0.0, -1e-16, -2e-16, -3e-16, -4e-16]) == -0.1
    assert zero_charge_offset(RIPPLE_GRID_NS, [4e-16, 3e-16, 2e-16, 1e-16, 0.0]) == 0.1


@pytest.mark.parametrize("offsets, charges", [
    ([-0.1, 0.1], [1e-15, 2e-15]),
    ([-0.1, 0.0, 0.1], [1e-15, -1e-15, 1e-15]),
    ([-0.1, 0.0, 0.1], [1e-15, 0.0, 1e-15]),
    ([0.1, -0.1], [1e-15, -1e-15]),
    ([-0.1, 0.1], [1e-15, float("nan")]),
    ([-0.1, 0.1], [float("inf"), -1e-15]),
    ([-0.1, 0.0, 0.1], [1e-15, -1e-15]),
    ([-0.1, 0.0, 0.1], ["1e-15", "garbled", "-1e-15"]),
    ([-0.1, 0.0, 0.1], None),
    ([[-0.1, 0.1], [0.0, 0.2]], [[1e-15, -1e-15], [1e-15, -1e-15]]),
    ([0.0], [0.0]),
    ([], []),
])
def test_zero_charge_offset_without_a_single_zero_fails(offsets, charges):
    with pytest.raises(BenchError):
        zero_charge_offset(offsets, charges)


def test_worst_ripple_is_the_largest_sample():
    samples = [{"seed": seed, "ripple_v": ripple} for seed, ripple in ((1, 6e-4), (2, 9e-4), (3, 7e-4))]
    assert worst_ripple(samples)["seed"] == 2
    with pytest.raises(BenchError):
        worst_ripple([])
    with pytest.raises(BenchError):
        worst_ripple(samples + [{"seed": 4, "ripple_v": float("nan")}])


class SlowStartRings(RingTuning):
    """Pilots whose ring shows three rises only once the stop passes a given time, as at the slow
    window edge at ss, -40 C and 1.71 V."""

    def __init__(self, needed_s):
        self.needed_s = needed_s
        self.tries = 0

    def ring_deck(self, conditions, tag):
        return ""

    def run(self, decks):
        self.tries += 1
        return [None] * len(decks)

    def read_ring(self, run, index, condition):
        if condition.pilot_stop < self.needed_s:
            return None
        return {"hz": 30e6, "complete": True}


def test_a_pilot_gets_more_tries_than_a_timed_ring():
    rings = SlowStartRings(needed_s=6e-9 * 2 ** 4)
    pilot = Ring("pilot_b0_4", 0, 1.16, pilot=True)
    pilot.pilot_stop = 6e-9
    rings.run_rings("pilot", [pilot])
    assert pilot.result["hz"] == 30e6 and rings.tries == 5
    late = Ring("pilot_b7_4", 7, 1.16, pilot=True)
    late.pilot_stop = 6e-9
    with pytest.raises(BenchError, match="no ring frequency for pilot_b7_4"):
        SlowStartRings(needed_s=6e-9 * 2 ** PILOT_TRIES).run_rings("pilot", [late])


class FlagThresholds(PhaseDetector):
    """A phase detector whose flags rise at known offsets, read as the pfd bench's decks report them."""

    def __init__(self, wide_ns, window_ns):
        self.vdd = 1.71
        self.ports = {"pfd": ["ref", "fb", "rst_n", "up", "upb", "dn", "dnb", "wide", "outside", "vdd", "vss"]}
        self.thresholds = {"wide": wide_ns, "outside": window_ns}
        self.tags = []

    def pfd_cases(self, tag, cases, aligned=False):
        self.tags.append(tag)
        values = {}
        for name, delay in cases:
            for flag, threshold in self.thresholds.items():
                values[f"{name}_{flag}"] = self.vdd if abs(delay) >= threshold else 0.0
        if aligned:
            values.update({"aligned_up": 2e-10, "aligned_dn": 2e-10, "aligned_wide": 0.0})
        return values


def test_a_wide_flag_beyond_the_first_offsets_is_found_with_further_ones():
    detector = FlagThresholds(wide_ns=2.7, window_ns=0.13)
    detector.pfd()
    assert detector.tags == ["pfd", "pfd_further", "pfd_fine"]
    assert 2.5e-9 < detector.pfd_flags[("wide", "late")] < 3.0e-9
    assert 2.5e-9 < detector.pfd_flags[("wide", "early")] < 3.0e-9
    assert 0.1e-9 < detector.pfd_window < 0.2e-9


def test_flags_inside_the_first_offsets_take_no_further_run():
    detector = FlagThresholds(wide_ns=1.4, window_ns=0.13)
    detector.pfd()
    assert detector.tags == ["pfd", "pfd_fine"]
    assert 1.0e-9 < detector.pfd_wide < 1.5e-9


class BentPump(Ripple):
    """Ripple runs of a pump whose net charge a cycle bends with the feedback offset, so the
    three-point zero misses the lock offset, as pump 1 does at ss, -40 C and 1.71 V."""

    def __init__(self, zeros_ns, bend):
        self.zeros_ns, self.bend = zeros_ns, bend
        self.names = []

    def charge(self, seed, offset_ns):
        # the slope steps by the factor bend at the zero
        shift = offset_ns - self.zeros_ns[seed]
        return -1.1e-14 * shift * (self.bend if shift > 0 else 1.0)

    def ripple_nominal(self, fb_edges, band, vctrl):
        return {"vbp": 0.9}, FakeRun({}, 0.0)

    def ripple_deck(self, seed, fb_edges, band, vctrl, nodes=None):
        return (seed, list(fb_edges)), 42e-9

    def run(self, decks):
        runs = []
        for name, (seed, edges) in decks:
            self.names.append(name)
            offsets = [edge - (2.0 + cycle * 10.0) for cycle, edge in enumerate(edges)]
            values = {f"charge_{cycle}": self.charge(seed, offset) for cycle, offset in enumerate(offsets)}
            values.update({"start_vbp": 0.9 + 1e-3 * seed, "start_rest": 1e-9 * seed})
            runs.append(FakeRun(values, 1.0))
        return runs


class FakeRun:
    def __init__(self, values, cpu_seconds):
        self.values, self.cpu_seconds = values, cpu_seconds

    def value(self, name):
        return self.values[name]

    def data(self, name):
        time = np.linspace(0.0, 42e-9, 841)
        return np.column_stack([time, 0.9 + 1e-3 * np.sin(2 * np.pi * 1e8 * time), np.full_like(time, 0.8)])


def test_a_seed_whose_lock_run_moves_steps_its_offset_until_it_holds():
    zeros = {seed: 0.007 * (seed - 5) for seed in RIPPLE_SEEDS}
    pump = BentPump(zeros, bend=6.0)
    samples = pump.pump_ripple(0, 0.68)
    assert [sample["seed"] for sample in samples] == list(RIPPLE_SEEDS)
    assert any(name.startswith("ripple_lockstep1_") for name in pump.names)
    for sample in samples:
        seed = sample["seed"]
        swing = abs(pump.charge(seed, 0.1) - pump.charge(seed, -0.1)) * 0.1 / 0.2
        assert abs(sample["residual_c"]) <= RIPPLE_LOCK_TOLERANCE * swing
        # within the tolerance's charge over the shallower slope of the two
        assert sample["offset_s"] == pytest.approx(zeros[seed] * 1e-9,
                                                   abs=RIPPLE_LOCK_TOLERANCE * swing / 1.1e-14 * 1e-9)


def test_a_seed_whose_zero_lies_beyond_the_offsets_is_timed_over_wider_ones():
    zeros = {seed: 0.0 for seed in RIPPLE_SEEDS}
    zeros[9] = 0.15
    pump = BentPump(zeros, bend=1.0)
    samples = pump.pump_ripple(0, 0.68)
    assert "ripple_offsetwide9" in pump.names
    assert samples[8]["offset_s"] == pytest.approx(0.15e-9, abs=1e-12)
