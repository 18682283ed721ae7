"""The loop model at the hand-made example parameters of tests/cases (a test input, not a measurement)."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from hoysel.figures import locked_loop, operating_vctrl
from hoysel.model import KICK_LINEAR_V, Loop, ModelError, equivalent_offset, kick_delay, trajectory
from hoysel.parameters import ACQUISITION_FIELDS, Parameters

CASES = Path(__file__).parent / "cases"
REF = 100e6
PERIOD = 1 / REF
BAND = 3


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(CASES / "model_parameters.json")


@pytest.fixture(scope="module")
def locked_vctrl(parameters):
    return operating_vctrl(parameters, BAND, 8 * REF)


def edges(count, start=20e-9):
    return start + PERIOD * np.arange(count)


# LOCK

@pytest.mark.parametrize("offset_v", [0.01, -0.01])
def test_lock_from_a_small_frequency_error(parameters, locked_vctrl, offset_v):
    ref, fb, errors = trajectory(parameters, REF, BAND, locked_vctrl + offset_v, edges(200), 5e-9, 15e-9,
                                 first_fb_s=20e-9)
    assert abs(errors[0]) < 1e-12
    assert np.max(np.abs(errors[:30])) > 100e-12
    assert np.max(np.abs(errors[-50:])) < 5e-12
    assert np.ptp(np.diff(fb[-50:])) < 1e-12


def test_frequency_step_settles(parameters, locked_vctrl):
    ref, fb, errors = trajectory(parameters, REF, BAND, locked_vctrl + 0.02, edges(300), 5e-9, 15e-9,
                                 first_fb_s=20e-9)
    settled = np.nonzero(np.abs(errors) > 20e-12)[0][-1]
    assert settled < 200
    assert np.mean(np.diff(fb[-20:])) == pytest.approx(PERIOD, rel=1e-6)


def test_phase_step_settles_with_the_right_sign(parameters, locked_vctrl):
    times = edges(250)
    times[100:] += 500e-12
    ref, fb, errors = trajectory(parameters, REF, BAND, locked_vctrl, times, 5e-9, 15e-9, first_fb_s=20e-9)
    assert errors[99] == pytest.approx(errors[90], abs=1e-12)
    assert errors[100] < -400e-12
    assert errors[101] > errors[100]
    assert np.max(np.abs(errors[-30:])) < 5e-12


def test_first_feedback_edge_falls_where_asked(parameters, locked_vctrl):
    for first in (20e-9, 20.3e-9, 19.6e-9):
        ref, fb, errors = trajectory(parameters, REF, BAND, locked_vctrl, edges(5), 5e-9, 15e-9, first_fb_s=first)
        assert fb[0] == pytest.approx(first, abs=1e-14)


# PHASE-STEP PARAMETERS

@pytest.fixture(scope="module")
def phase_step_parameters(parameters):
    data = {name: value for name, value in parameters.to_dict().items() if name not in ACQUISITION_FIELDS}
    return Parameters.from_dict(data)


def test_phase_step_parameters_give_the_same_trajectory(parameters, phase_step_parameters, locked_vctrl):
    times = edges(120)
    times[60:] += 200e-12
    _, _, full = trajectory(parameters, REF, BAND, locked_vctrl + 0.01, times, 5e-9, 15e-9, first_fb_s=20e-9)
    _, _, part = trajectory(phase_step_parameters, REF, BAND, locked_vctrl + 0.01, times, 5e-9, 15e-9,
                            first_fb_s=20e-9)
    assert np.array_equal(full, part)


@pytest.mark.parametrize("controls", [{"preset": 1}, {"hold": True}])
def test_phase_step_parameters_refuse_acquisition(phase_step_parameters, locked_vctrl, controls):
    loop = Loop(phase_step_parameters, REF, BAND, locked_vctrl)
    with pytest.raises(ModelError, match="acquisition"):
        loop.apply(1e-9, **controls)


def test_phase_step_parameters_refuse_a_supply_or_the_droop_start(phase_step_parameters, locked_vctrl):
    with pytest.raises(ModelError, match="acquisition"):
        Loop(phase_step_parameters, REF, BAND, locked_vctrl, supply=lambda time_s: 0.0)
    with pytest.raises(ModelError, match="acquisition"):
        Loop(phase_step_parameters, REF, BAND)


# POLARITY

def test_reference_leading_makes_up_and_raises_the_frequency(parameters, locked_vctrl):
    loop, first = locked_loop(parameters, REF, BAND)
    for edge in edges(30, first):
        loop.advance(edge)
        loop.reference_edge(edge)
    late = first + 30 * PERIOD
    loop.advance(late - 1e-9)
    before_vctrl, before_frequency = loop.vctrl_v, loop.frequency_hz

    loop.reference_edge(late - 300e-12)
    loop.advance(late - 100e-12)
    assert loop.up and not loop.dn
    assert loop.frequency_hz > before_frequency * 1.005
    assert loop.vctrl_v < before_vctrl
    assert loop.vbp_offset_v < -0.02
    loop.advance(late + 1e-9)
    assert 280e-12 < loop.phase_error_s < 300e-12      # the kick brings fb in early


def test_reference_lagging_makes_dn_and_lowers_the_frequency(parameters, locked_vctrl):
    loop, first = locked_loop(parameters, REF, BAND)
    for edge in edges(30, first):
        loop.advance(edge)
        loop.reference_edge(edge)
    late = first + 30 * PERIOD
    loop.advance(late - 1e-9)
    before_vctrl, before_frequency = loop.vctrl_v, loop.frequency_hz
    loop.advance(late + 200e-12)
    assert loop.dn and not loop.up
    assert loop.frequency_hz < before_frequency * 0.995
    assert loop.vctrl_v > before_vctrl
    loop.reference_edge(late + 300e-12)
    assert -300e-12 < loop.phase_error_s < -280e-12


# PFD

def pulse_run(parameters, vctrl, error, release=1e-9, until=None):
    """One reference edge error before the nominal first feedback edge, sampled every picosecond."""
    loop = Loop(parameters, REF, BAND, vctrl, ring_phase_cycles=0.5)
    loop.apply(0.0, enable=True, pfd_enable=True)
    phase = 0.5 + loop.f_band() * release
    nominal = release + (np.floor(phase) + 1 - phase) / loop.f_band()
    ref = nominal - error
    step = 1e-12
    end = nominal + max(0.0, -error) + 1.5e-9 if until is None else until
    moments = np.arange(min(ref, release), end, step)
    fed, released, fb, up, dn, flags = False, False, None, [], [], []
    for moment in moments:
        if not released and moment >= release:
            loop.apply(release, divider_enable=True)
            released = True
        if not fed and moment >= ref:
            for event in loop.advance(ref):
                fb = event.time_s if event.signal == "fb" and event.value == 1 else fb
            loop.reference_edge(ref)
            fed = True
        for event in loop.advance(moment):
            if event.signal == "fb" and event.value == 1:
                fb = event.time_s
            elif event.signal != "fb":
                flags.append(event)
        up.append(loop.up)
        dn.append(loop.dn)
    return loop, ref, fb, np.sum(up) * step, np.sum(dn) * step, flags


@pytest.mark.parametrize("error", [0.0, 150e-12, -150e-12, 700e-12, -700e-12])
def test_pulse_widths(parameters, locked_vctrl, error):
    loop, ref, fb, up, dn, _ = pulse_run(parameters, locked_vctrl, error)
    reset = parameters.pfd_reset_s
    later = max(ref, fb)
    assert up == pytest.approx(later - ref + reset, abs=1.5e-12)
    assert dn == pytest.approx(later - fb + reset, abs=1.5e-12)
    assert loop.phase_error_s == pytest.approx(fb - ref, abs=1e-15)
    if error == 0:
        assert up == pytest.approx(reset, abs=1.5e-12) and dn == pytest.approx(reset, abs=1.5e-12)


@pytest.mark.parametrize("error, wide, outside", [
    (3e-9, 1, 1), (-3e-9, 1, 1), (150e-12, 0, 1), (-150e-12, 0, 1), (50e-12, 0, 0), (-50e-12, 0, 0)])
def test_wide_and_outside_flags(parameters, locked_vctrl, error, wide, outside):
    loop, ref, fb, _, _, flags = pulse_run(parameters, locked_vctrl, error, release=4e-9)
    end = max(ref, fb) + parameters.pfd_reset_s
    assert (loop.wide, loop.outside) == (wide, outside)
    named = {event.signal: event for event in flags}
    for name, value in (("wide", wide), ("outside", outside)):
        if value:
            assert named[name].time_s == pytest.approx(end, abs=1e-12)
            assert named[name].value == 1
        else:
            assert name not in named


def test_no_pulse_while_the_pfd_is_held_in_reset(parameters, locked_vctrl):
    loop = Loop(parameters, REF, BAND, locked_vctrl)
    loop.apply(0.0, enable=True, divider_enable=True)
    for edge in edges(5):
        loop.advance(edge)
        loop.reference_edge(edge)
        assert not loop.up and not loop.dn
    loop.advance(80e-9)
    assert loop.vctrl_v == pytest.approx(locked_vctrl, abs=1e-12)
    assert loop.phase_error_s is None


def test_hold_opens_both_pumps(parameters, locked_vctrl):
    loop = Loop(parameters, REF, BAND, locked_vctrl)
    loop.apply(0.0, enable=True, pfd_enable=True, hold=True)
    loop.reference_edge(1e-9)
    loop.advance(50e-9)
    assert loop.up
    assert loop.vctrl_v == pytest.approx(locked_vctrl, abs=1e-12)


# DIVIDER

def divider_edges(parameters, vctrl, limit_hz):
    adjusted = dataclasses.replace(parameters, divider_max_hz=limit_hz)
    loop = Loop(adjusted, REF, BAND, vctrl)
    loop.apply(0.0, enable=True, divider_enable=True)
    events = loop.advance(200e-9)
    rising = np.array([event.time_s for event in events if event.signal == "fb" and event.value == 1])
    falling = np.array([event.time_s for event in events if event.signal == "fb" and event.value == 0])
    return loop.f_band(), rising, falling


def test_divider_divides_by_8_below_its_limit(parameters, locked_vctrl):
    frequency, rising, falling = divider_edges(parameters, locked_vctrl, 3.5e9)
    assert np.allclose(np.diff(rising), 8 / frequency, rtol=1e-9)
    assert rising[0] == pytest.approx(1 / frequency, rel=1e-9)
    assert np.allclose(falling - rising[:falling.size], 4 / frequency, rtol=1e-9)


def test_divider_drops_edges_above_its_limit(parameters, locked_vctrl):
    frequency, rising, falling = divider_edges(parameters, locked_vctrl, 700e6)
    assert frequency > 700e6
    assert np.allclose(np.diff(rising), 16 / frequency, rtol=1e-9)
    slow_vctrl = operating_vctrl(parameters, BAND, 600e6)
    frequency, rising, _ = divider_edges(parameters, slow_vctrl, 700e6)
    assert np.allclose(np.diff(rising), 8 / frequency, rtol=1e-9)


def test_no_feedback_with_the_ring_off_or_the_divider_held(parameters, locked_vctrl):
    loop = Loop(parameters, REF, BAND, locked_vctrl)
    loop.apply(0.0, divider_enable=True)
    assert loop.advance(100e-9) == []
    loop.apply(100e-9, enable=True, divider_enable=False)
    assert loop.advance(200e-9) == []


# PRESET, CLAMP, STANDBY

@pytest.mark.parametrize("enable", [False, True])
def test_preset_settles_in_its_time(parameters, enable):
    target = parameters.preset_v[0]
    loop = Loop(parameters, REF, BAND, target + 0.35)
    loop.apply(0.0, enable=enable, preset=1)
    loop.advance(parameters.preset_settle_s * 0.9)
    assert loop.vctrl_v - target > 5e-3
    loop.advance(parameters.preset_settle_s)
    assert loop.vctrl_v - target == pytest.approx(5e-3, abs=2e-5)


def test_release_steps_by_the_charge_over_c1(parameters):
    # The example's released levels are a fixed charge over C1 at codes 0 and 7, 0.725 pC for the
    # middle preset, so band 3 (41.52 pF) steps by 17.46 mV.
    loop = Loop(parameters, REF, BAND, parameters.preset_v[0])
    assert loop.release_step(1) == pytest.approx(17.46e-3, abs=0.02e-3)
    assert loop.release_step(1, band=0) == pytest.approx(25.0e-3, abs=0.02e-3)
    assert loop.release_step(1, band=7) == pytest.approx(10.82e-3, abs=0.02e-3)


@pytest.mark.parametrize("band, preset", [(0, 1), (7, 1), (0, 2), (7, 3)])
def test_settled_preset_releases_to_the_measured_level(parameters, band, preset):
    loop = Loop(parameters, REF, band, 0.6)
    loop.apply(0.0, preset=preset)
    loop.advance(20 * parameters.preset_settle_s)
    loop.apply(20 * parameters.preset_settle_s, preset=0)
    released = parameters.preset_release_v[0 if band == 0 else 1][preset - 1]
    assert loop.vctrl_v == pytest.approx(released, abs=1e-6)


def test_release_step_keeps_its_sign(parameters):
    levels = parameters.preset_v
    lower = dataclasses.replace(parameters, preset_release_v=(tuple(level - 0.02 for level in levels),
                                                              tuple(level - 0.01 for level in levels)))
    loop = Loop(lower, REF, 0, 0.6)
    loop.apply(0.0, preset=1)
    loop.advance(20 * parameters.preset_settle_s)
    loop.apply(20 * parameters.preset_settle_s, preset=0)
    assert loop.vctrl_v == pytest.approx(levels[0] - 0.02, abs=1e-6)


def test_changing_presets_leaves_no_step(parameters):
    loop = Loop(parameters, REF, 0, 0.6)
    loop.apply(0.0, preset=1)
    loop.advance(20 * parameters.preset_settle_s)
    loop.apply(20 * parameters.preset_settle_s, preset=2)
    assert loop.vctrl_v == pytest.approx(parameters.preset_v[0], abs=1e-6)
    loop.apply(20 * parameters.preset_settle_s, preset=0)
    assert loop.vctrl_v - parameters.preset_v[0] == pytest.approx(loop.release_step(2), abs=1e-6)


def test_clamp_holds_vctrl(parameters):
    loop = Loop(parameters, REF, BAND, 0.5)
    loop.apply(0.0, enable=False, pfd_enable=True)
    loop.reference_edge(1e-9)
    loop.advance(10e-6)
    assert loop.up
    assert loop.vctrl_v == pytest.approx(parameters.clamp_v, abs=1e-12)


def test_standby_droop(parameters):
    loop = Loop(parameters, REF, BAND, 0.8)
    loop.apply(0.0, hold=True)
    loop.advance(1e-3)
    assert loop.vctrl_v - 0.8 == pytest.approx(parameters.droop_v_per_s * 1e-3, rel=1e-9)
    loop.advance(1.0)
    assert loop.vctrl_v == pytest.approx(parameters.droop_rest_v)


# CALLS

def test_calls_out_of_time_order_fail(parameters):
    loop = Loop(parameters, REF, BAND)
    loop.advance(10e-9)
    with pytest.raises(ModelError):
        loop.reference_edge(5e-9)
    with pytest.raises(ModelError):
        loop.apply(5e-9, enable=True)
    with pytest.raises(ModelError):
        loop.advance(9e-9)
    with pytest.raises(ModelError):
        loop.apply(11e-9, enable_ring=True)
    with pytest.raises(ModelError):
        loop.apply(11e-9, band=8)


def test_events_come_in_time_order_and_once(parameters, locked_vctrl):
    loop = Loop(parameters, REF, BAND, locked_vctrl)
    loop.apply(0.0, enable=True, divider_enable=True)
    first = loop.advance(50e-9)
    second = loop.advance(100e-9)
    times = [event.time_s for event in first + second]
    assert times == sorted(times)
    assert all(0 < event.time_s <= 50e-9 for event in first)
    assert all(50e-9 < event.time_s <= 100e-9 for event in second)


# VBP NODE

@pytest.mark.parametrize("error", [1.5e-9, -1.5e-9])
def test_large_kicks_follow_the_bias_curve(parameters, locked_vctrl, error):
    loop, ref, fb, _, _, _ = pulse_run(parameters, locked_vctrl, error)
    linear = Loop(parameters, REF, BAND, locked_vctrl)
    rest, conductance = linear.bias.rest(locked_vctrl)
    tau = parameters.vbp_cap_f / conductance
    width = abs(error)
    pump = linear.pump2_up(locked_vctrl) if error > 0 else linear.pump2_dn(locked_vctrl)
    small_signal = pump / conductance * -np.expm1(-width / tau)

    loop, _, _, _, _, _ = pulse_run(parameters, locked_vctrl, error, until=min(ref, fb) + width - 1e-12)
    kick = loop.vbp_offset_v - rest
    if error > 0:
        assert -0.9 * small_signal < kick < -0.5 * small_signal   # UP compresses
    else:
        assert kick > 1.1 * small_signal                          # DN cuts the buffer's loads off


# PUMP 2 KICKS

PULSES = (-1.0e-9, -0.5e-9, -0.2e-9, 0.2e-9, 0.5e-9, 1.0e-9, 1.5e-9)


def delays(parameters):
    still, _ = kick_delay(parameters, 1e-15)
    frequency = Loop(parameters, REF, BAND, parameters.kick_vctrl_v).f_band()
    return [(still - kick_delay(parameters, pulse)[0]) / frequency for pulse in PULSES]


def with_kicks(parameters, vctrl, scale):
    # Kicks of the linear ring scaled down above 0.4 ns, as a ring that saturates would give
    plain = dataclasses.replace(parameters, kick_band=BAND, kick_vctrl_v=vctrl, kick_pulse_s=PULSES,
                                kick_delay_s=tuple(0.0 for _ in PULSES))
    linear = delays(plain)
    measured = tuple(delay * (scale if abs(pulse) > 0.4e-9 else 1.0) for pulse, delay in zip(PULSES, linear))
    return dataclasses.replace(plain, kick_delay_s=measured), linear


@pytest.mark.parametrize("scale", [1.0, 0.5])
def test_equivalent_offset_gives_the_measured_kicks(parameters, locked_vctrl, scale):
    kicked, linear = with_kicks(parameters, round(locked_vctrl, 4), scale)
    curve = equivalent_offset(kicked)
    still, _ = kick_delay(kicked, 1e-15, curve)
    frequency = Loop(kicked, REF, BAND, kicked.kick_vctrl_v).f_band()
    for pulse, measured in zip(PULSES, kicked.kick_delay_s):
        delay = (still - kick_delay(kicked, pulse, curve)[0]) / frequency
        assert delay == pytest.approx(measured, abs=0.1e-12)
    if scale == 1.0:
        assert np.allclose(curve.y, curve.x, atol=2e-3)


def test_equivalent_offset_is_the_offset_near_rest(parameters, locked_vctrl):
    kicked, _ = with_kicks(parameters, round(locked_vctrl, 4), 0.5)
    loop = Loop(kicked, REF, BAND, kicked.kick_vctrl_v)
    for offset in (-0.9 * KICK_LINEAR_V, 0.0, 0.9 * KICK_LINEAR_V):
        assert loop.equivalent.value_and_slope(offset) == pytest.approx((offset, 1.0))


def test_saturating_kicks_slow_the_recovery_from_a_long_dn_pulse(parameters, locked_vctrl):
    kicked, _ = with_kicks(parameters, round(locked_vctrl, 4), 0.5)
    ref = edges(60)
    ref[30:] += 1.5e-9
    gained = []
    for model in (parameters, kicked):
        _, _, errors = trajectory(model, REF, BAND, locked_vctrl, ref, 10e-9, 15e-9)
        step = np.argmax(np.abs(errors) > 1e-9)
        gained.append(abs(errors[step]) - abs(errors[step + 1]))
    assert gained[1] < 0.8 * gained[0]


# PUMP 1 UNDER THE PFD'S PULSES

def with_charge(parameters, extra_c=0.0, rest_a=0.0, extra2_c=0.0):
    """Charge tables equal to the DC currents over the PFD's pulses plus extra_c a decision on
    C1 and extra2_c on vbp."""
    errors = (-50e-12, 0.0, 50e-12)
    tables = {}
    for pump, extra in ((1, extra_c), (2, extra2_c)):
        table = []
        for up, dn in zip(getattr(parameters, f"pump{pump}_up_a"), getattr(parameters, f"pump{pump}_dn_a")):
            row = []
            for error in errors:
                up_time = parameters.pfd_reset_s + max(error, 0.0)
                dn_time = parameters.pfd_reset_s + max(-error, 0.0)
                row.append(dn * dn_time - up * up_time + extra)
            table.append(tuple(row))
        tables[pump] = tuple(table)
    return dataclasses.replace(parameters, pump_charge_error_s=errors, pump1_charge_c=tables[1],
                               pump2_charge_c=tables[2], pump1_rest_a=(rest_a,) * len(parameters.pump_vctrl_v))


def held_error(parameters, vctrl):
    _, _, errors = trajectory(parameters, REF, BAND, vctrl, edges(400), 5e-9, 15e-9, first_fb_s=20e-9)
    return float(np.mean(errors[-40:]))


def test_charge_equal_to_the_dc_currents_changes_nothing(parameters, locked_vctrl):
    _, _, plain = trajectory(parameters, REF, BAND, locked_vctrl + 0.01, edges(120), 5e-9, 15e-9, first_fb_s=20e-9)
    _, _, charged = trajectory(with_charge(parameters), REF, BAND, locked_vctrl + 0.01, edges(120), 5e-9, 15e-9,
                               first_fb_s=20e-9)
    assert np.max(np.abs(plain - charged)) < 0.05e-12


@pytest.mark.parametrize("extra_c", [0.24e-15, -0.24e-15])
def test_extra_charge_a_decision_sets_the_standing_offset(parameters, locked_vctrl, extra_c):
    # Charge onto C1 slows the ring, so the loop holds fb late by extra_c / I_up to take it off
    # again (extra_c / I_dn with fb early)
    base = held_error(parameters, locked_vctrl)
    shifted = held_error(with_charge(parameters, extra_c), locked_vctrl)
    current = np.interp(locked_vctrl, parameters.pump_vctrl_v,
                        parameters.pump1_up_a if extra_c > 0 else parameters.pump1_dn_a)
    assert shifted - base == pytest.approx(extra_c / current, rel=0.1)


def test_rest_current_sets_the_standing_offset(parameters, locked_vctrl):
    base = held_error(parameters, locked_vctrl)
    shifted = held_error(with_charge(parameters, rest_a=-20e-9), locked_vctrl)
    current = np.interp(locked_vctrl, parameters.pump_vctrl_v, parameters.pump1_dn_a)
    assert shifted - base == pytest.approx(-20e-9 * PERIOD / current, rel=0.1)


def test_charge_correction_is_held_beyond_the_measured_errors(parameters, locked_vctrl):
    loop = Loop(with_charge(parameters, 0.3e-15), REF, BAND, locked_vctrl)
    for error in (-2e-9, -50e-12, 0.0, 20e-12, 50e-12, 2e-9):
        assert loop._charge_correction(error) == pytest.approx(0.3e-15, rel=1e-6)


@pytest.mark.parametrize("extra2_c", [2e-15, -2e-15])
def test_extra_pump2_charge_moves_the_ring_and_not_the_offset(parameters, locked_vctrl, extra2_c):
    # Charge onto vbp each cycle slows the ring by K_p extra2_c / (gm_r T) on average, which vctrl
    # takes back, so the held phase stays and vctrl moves the other way
    base = held_error(parameters, locked_vctrl)
    charged = with_charge(parameters, extra2_c=extra2_c)
    assert held_error(charged, locked_vctrl) == pytest.approx(base, abs=1e-12)
    loop = Loop(charged, REF, BAND, locked_vctrl)
    gm_r = loop.bias.rest(locked_vctrl)[1]
    expected = -loop.k_p() * extra2_c / (gm_r * PERIOD) / loop.k_v()
    final = []
    for trial in (parameters, charged):
        probe, first = locked_loop(trial, REF, BAND, locked_vctrl)
        for edge in edges(300, first):
            probe.advance(edge)
            probe.reference_edge(edge)
        final.append(probe.vctrl_v)
    assert final[1] - final[0] == pytest.approx(expected, rel=0.15)


def test_pump2_correction_is_its_own(parameters, locked_vctrl):
    loop = Loop(with_charge(parameters, 0.3e-15, extra2_c=-1.2e-15), REF, BAND, locked_vctrl)
    assert loop._charge_correction(0.0, pump=1) == pytest.approx(0.3e-15, rel=1e-6)
    assert loop._charge_correction(0.0, pump=2) == pytest.approx(-1.2e-15, rel=1e-6)


# TUNING CURVES

def test_tuning_curve_follows_an_exponential_exactly():
    from hoysel.model import TuningCurve
    vctrl = [0.4, 0.55, 0.7833, 1.0167, 1.25]
    curve = TuningCurve(vctrl, [2e9 * np.exp(-2.0 * v) for v in vctrl])
    for v in (0.47, 0.9087, 1.2):
        assert curve(v) == pytest.approx(2e9 * np.exp(-2.0 * v), rel=1e-9)
        assert curve.gain(v) == pytest.approx(2.0 * 2e9 * np.exp(-2.0 * v), rel=1e-9)
    assert curve(0.3) == pytest.approx(2e9 * np.exp(-0.8), rel=1e-12)
    assert curve.gain(0.3) == 0.0 and curve.gain(1.3) == 0.0


def test_tuning_curve_bends_between_points_and_passes_through_them():
    # A straight line between 0.7833 and 1.0167 V overstated the frequency of a convex curve
    from hoysel.model import TuningCurve
    vctrl = [0.4, 0.55, 0.7833, 1.0167, 1.25]
    frequency = [1451.2e6, 1365.6e6, 1019.5e6, 609.9e6, 253.8e6]
    curve = TuningCurve(vctrl, frequency)
    for v, f in zip(vctrl, frequency):
        assert curve(v) == pytest.approx(f, rel=1e-12)
    middle = 0.9
    line = np.interp(middle, vctrl, frequency)
    assert curve(middle) != pytest.approx(line, rel=1e-4)
    assert 1.6e9 < curve.gain(middle) < 1.9e9


# GAIN RATIO

@pytest.mark.parametrize("low, high", [(0.30, 0.36), (0.50, 0.20)])
def test_gain_ratio_is_linear_in_frequency_and_flat_beyond(low, high):
    from hoysel.model import GainRatio
    ratio = GainRatio((400e6, 800e6), [(low, high)] * 8)
    assert ratio(2, 500e6) == pytest.approx(low + 0.25 * (high - low), rel=1e-12)
    assert ratio(2, 700e6) == pytest.approx(low + 0.75 * (high - low), rel=1e-12)
    assert ratio(2, 250e6) == low and ratio(2, 1.2e9) == high


def test_gain_ratio_of_a_band_with_one_point_is_flat():
    from hoysel.model import GainRatio
    ratio = GainRatio((400e6, 800e6), [(None, 0.41)] + [(0.30, 0.36)] * 7)
    assert ratio(0, 300e6) == ratio(0, 600e6) == ratio(0, 1e9) == 0.41


def test_band_without_a_point_takes_its_nearest_band():
    # Band 5 lies as near band 4 as band 6 and takes the faster one
    from hoysel.model import GainRatio
    table = [(0.20, 0.25), (0.21, 0.26), (0.22, None), (0.23, None), (0.24, None), (None, None),
             (0.26, None), (None, None)]
    ratio = GainRatio((400e6, 800e6), table)
    assert ratio(5, 400e6) == 0.24
    assert ratio(7, 400e6) == 0.26
    assert ratio(2, 800e6) == 0.22


def test_loop_takes_the_band_ratio_at_its_own_frequency(parameters):
    # Band 3 of the example runs at 600 MHz between its 400 and 800 MHz points
    vctrl = operating_vctrl(parameters, BAND, 600e6)
    loop = Loop(parameters, REF, BAND, vctrl)
    assert loop.k_p() == pytest.approx(0.33 * loop.k_v(), rel=1e-9)
    for target, expected in ((400e6, 0.30), (800e6, 0.36)):
        level = operating_vctrl(parameters, BAND, target)
        assert loop.k_p(level) == pytest.approx(expected * loop.k_v(level), rel=1e-9)
