"""Model figures at the hand-made example parameters of tests/cases (a test input, not a measurement)."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from hoysel import figures
from hoysel.measure import MeasurementError, jitter_from_phase_noise, transfer_bandwidth
from hoysel.measure import spur_dbc as narrowband_spur_dbc
from hoysel.model import Loop
from hoysel.parameters import Parameters

CASES = Path(__file__).parent / "cases"
BAND = 3


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(CASES / "model_parameters.json")


@pytest.fixture(scope="module")
def transfer(parameters):
    return figures.closed_loop_transfer(parameters, 100e6, BAND)


# OPERATING POINT

@pytest.mark.parametrize("target", [800e6, 500e6])
def test_operating_vctrl(parameters, target):
    vctrl = figures.operating_vctrl(parameters, BAND, target)
    assert parameters.window_v[0] < vctrl < parameters.window_v[1]
    assert Loop(parameters, 100e6, BAND).f_band(vctrl) == pytest.approx(target, rel=1e-9)


def test_operating_vctrl_needs_no_acquisition_fields(parameters):
    # A phase-step or dynamics fit holds no droop level, and the operating point reads the
    # tuning curves alone
    from hoysel.parameters import ACQUISITION_FIELDS

    bare = dataclasses.replace(parameters, **{name: None for name in ACQUISITION_FIELDS})
    assert not bare.has_acquisition
    assert figures.operating_vctrl(bare, BAND, 800e6) == figures.operating_vctrl(parameters, BAND, 800e6)


def test_operating_vctrl_outside_the_window(parameters):
    assert figures.operating_vctrl(parameters, BAND, 3e9) is None
    assert figures.operating_vctrl(parameters, BAND, 100e6) is None
    assert figures.operating_vctrl(parameters, 0, 400e6) is None


def test_band_for_prefers_the_middle(parameters):
    band = figures.band_for(parameters, 800e6)
    middle = parameters.preset_v[0]
    distance = abs(figures.operating_vctrl(parameters, band, 800e6) - middle)
    for other in range(8):
        vctrl = figures.operating_vctrl(parameters, other, 800e6)
        assert vctrl is None or abs(vctrl - middle) >= distance


def test_search_keeps_the_slowest_band_still_fast_enough(parameters):
    middle = parameters.preset_v[0]
    band = figures.searched_band(parameters, 800e6)
    loop = Loop(parameters, 100e6, band)
    assert loop.f_band(middle) >= 800e6
    if band < 7:
        loop.band = band + 1
        assert loop.f_band(middle) < 800e6
    assert figures.searched_band(parameters, 1e12) == 0
    assert figures.searched_band(parameters, 1e6) == 7


def test_continuous_estimates_scale_with_c1(parameters):
    base = figures.loop_numbers(parameters, 100e6, BAND)
    doubled = dataclasses.replace(parameters, c1_f=tuple(2 * value for value in parameters.c1_f))
    larger = figures.loop_numbers(doubled, 100e6, BAND)
    assert larger["fn_over_fref"] == pytest.approx(base["fn_over_fref"] / math.sqrt(2), rel=1e-9)
    assert larger["damping"] == pytest.approx(base["damping"] * math.sqrt(2), rel=1e-9)


def test_continuous_estimates_from_their_formula(parameters):
    numbers = figures.loop_numbers(parameters, 100e6, BAND)
    omega = math.sqrt(numbers["pump1_a"] * numbers["k_v_hz_per_v"] / (8 * numbers["c1_f"]))
    assert numbers["fn_over_fref"] == pytest.approx(omega / (2 * math.pi * 100e6), rel=1e-12)
    resistance = (numbers["k_p_hz_per_v"] * numbers["pump2_a"]
                  / (numbers["gm_r_s"] * numbers["k_v_hz_per_v"] * numbers["pump1_a"]))
    assert numbers["damping"] == pytest.approx(resistance * numbers["c1_f"] * omega / 2, rel=1e-12)
    assert numbers["k_p_hz_per_v"] == pytest.approx(parameters.kp_over_kv[BAND][1] * numbers["k_v_hz_per_v"])
    assert 0.01 < numbers["fn_over_fref"] < 0.02
    assert 1.5e9 < numbers["k_v_hz_per_v"] < 2.2e9


def test_each_reference_takes_its_own_gain_ratio(parameters):
    # Doubling the 400 MHz column doubles the damping at 50 MHz and leaves 100 MHz alone
    table = tuple((None if low is None else 2 * low, high) for low, high in parameters.kp_over_kv)
    doubled = dataclasses.replace(parameters, kp_over_kv=table)
    for ref_hz, column, scale in ((50e6, 0, 2.0), (100e6, 1, 1.0)):
        base = figures.loop_numbers(parameters, ref_hz, BAND)
        moved = figures.loop_numbers(doubled, ref_hz, BAND)
        assert base["k_p_hz_per_v"] == pytest.approx(parameters.kp_over_kv[BAND][column] * base["k_v_hz_per_v"])
        assert moved["damping"] == pytest.approx(scale * base["damping"], rel=1e-9)
        assert moved["fn_over_fref"] == pytest.approx(base["fn_over_fref"], rel=1e-12)


def test_every_band_has_an_estimate_or_none(parameters):
    estimates = figures.continuous_estimates(parameters, 50e6)
    assert sorted(estimates) == list(range(8))
    assert estimates[0] is None and estimates[7] is not None


# CLOSED-LOOP TRANSFER

def sampled_reference(parameters, ref_hz, band, frequency):
    """Linear per-cycle loop with the same gains: integral path on C1, proportional kick through vbp."""
    numbers = figures.loop_numbers(parameters, ref_hz, band)
    ring = 8 * ref_hz
    proportional = numbers["k_p_hz_per_v"] * numbers["pump2_a"] / (numbers["gm_r_s"] * ring)
    integral = numbers["k_v_hz_per_v"] * numbers["pump1_a"] / numbers["c1_f"] / (ref_hz * ring)
    z = np.exp(2j * np.pi * frequency / ref_hz)
    open_loop = (proportional + integral * z / (z - 1)) / (z - 1)
    return np.abs(open_loop / (1 + open_loop))


def test_transfer_is_a_low_pass_near_the_sampled_estimate(parameters, transfer):
    assert abs(transfer.response(0.0)[0]) == pytest.approx(1.0, abs=1e-3)
    frequency = transfer.frequency_hz
    assert transfer.magnitude[0] == pytest.approx(sampled_reference(parameters, 100e6, BAND, frequency[0]), rel=0.02)
    reference = transfer_bandwidth(frequency, sampled_reference(parameters, 100e6, BAND, frequency))
    assert transfer.bandwidth_hz == pytest.approx(reference[0], rel=0.05)
    assert transfer.peaking_db == pytest.approx(reference[1], abs=0.2)
    assert transfer.bandwidth_pct == pytest.approx(100 * transfer.bandwidth_hz / 100e6)
    assert 15 <= frequency.size <= 25
    assert frequency[0] == pytest.approx(0.5e6) and frequency[-1] == pytest.approx(25e6)


@pytest.mark.parametrize("frequency", [1e6, 4e6, 12e6])
def test_step_and_modulation_give_the_same_transfer(parameters, transfer, frequency):
    modulated = figures.modulated_transfer(parameters, 100e6, BAND, frequency)
    assert abs(modulated - transfer.response(frequency)[0]) < 0.01


def test_transfer_follows_the_pump_current(parameters, transfer):
    stronger = dataclasses.replace(
        parameters, **{name: tuple(2 * value for value in getattr(parameters, name))
                       for name in ("pump1_up_a", "pump1_dn_a", "pump2_up_a", "pump2_dn_a")})
    faster = figures.closed_loop_transfer(stronger, 100e6, BAND)
    assert faster.bandwidth_pct > 1.5 * transfer.bandwidth_pct


def test_transfer_tracks_the_reference(parameters, transfer):
    vctrl = figures.operating_vctrl(parameters, BAND, 400e6)
    assert vctrl is not None
    slow = figures.closed_loop_transfer(parameters, 50e6, BAND)
    assert 2 < slow.bandwidth_pct < 8
    assert slow.seconds < 5


def test_transfer_outside_the_window_fails(parameters):
    with pytest.raises(MeasurementError):
        figures.closed_loop_transfer(parameters, 50e6, 0)


# SPUR

def test_spur_from_a_given_ripple(parameters):
    numbers = figures.loop_numbers(parameters, 100e6, BAND)
    result = figures.spur_dbc(parameters, ripple_v=2.5e-3, band=BAND)
    assert result["spur_dbc"] == pytest.approx(narrowband_spur_dbc(2.5e-3, numbers["k_p_hz_per_v"], 100e6))


def scaled_pump2(parameters, up, dn):
    return dataclasses.replace(parameters, pump2_up_a=tuple(up * value for value in parameters.pump2_up_a),
                               pump2_dn_a=tuple(dn * value for value in parameters.pump2_dn_a))


def test_spur_grows_with_pump_mismatch_of_either_sign(parameters):
    matched = figures.spur_dbc(scaled_pump2(parameters, 1.0, 1 / 1.01), band=BAND)["spur_dbc"]
    for up, dn in ((1.1, 1.0), (1.0, 1.1)):
        mismatched = figures.spur_dbc(scaled_pump2(parameters, up, dn), band=BAND)["spur_dbc"]
        assert mismatched > matched + 6
    assert matched < -60


# SUPPLY RIPPLE

def test_ripple_jitter_follows_the_supply_sensitivity(parameters):
    base = figures.ripple_jitter_pp_ps(parameters, BAND, ripple_periods=1)
    doubled = figures.ripple_jitter_pp_ps(dataclasses.replace(parameters, supply_per_v=2 * parameters.supply_per_v),
                                          BAND, ripple_periods=1)
    assert doubled == pytest.approx(2 * base, rel=0.1)
    open_loop = 50e-3 * abs(parameters.supply_per_v) / 800e6 * 1e12
    assert base > 0.9 * open_loop
    silent = figures.ripple_jitter_pp_ps(dataclasses.replace(parameters, supply_per_v=0.0), BAND, ripple_periods=1)
    assert silent < 0.01


# JITTER

def test_jitter_shares_add_up(parameters, transfer):
    result = figures.jitter_rms_ps(parameters, BAND, transfer=transfer)
    assert sum(result["share"].values()) == pytest.approx(1.0)
    assert result["jitter_rms_ps"] ** 2 == pytest.approx(sum(value ** 2 for value in result["rms_ps"].values()))
    assert "estimate" in figures.jitter_rms_ps.__doc__


def open_transfer(transfer):
    return dataclasses.replace(transfer, impulse=np.zeros(4))


def test_unshaped_vco_jitter_is_the_plain_integral(parameters, transfer):
    quiet = dataclasses.replace(parameters, pump_noise_a2_hz=(1e-40,) * 6, pump2_noise_a2_hz=(1e-40,) * 6,
                                bias_noise_hz2_hz=(1e-40,) * 6)
    result = figures.jitter_rms_ps(quiet, BAND, transfer=open_transfer(transfer))
    expected = jitter_from_phase_noise(parameters.noise_offset_hz, parameters.vco_phase_noise_dbc_hz, 800e6)
    assert result["jitter_rms_ps"] == pytest.approx(expected * 1e12, rel=1e-3)


def test_unshaped_pump_jitter_from_its_integral(parameters, transfer):
    quiet = dataclasses.replace(parameters, vco_phase_noise_dbc_hz=(-250.0,) * 6,
                                pump_noise_a2_hz=(1e-24,) * 6, pump2_noise_a2_hz=(1e-40,) * 6,
                                bias_noise_hz2_hz=(1e-40,) * 6)
    result = figures.jitter_rms_ps(quiet, BAND, transfer=open_transfer(transfer))
    numbers = figures.loop_numbers(parameters, 100e6, BAND)
    low, high = figures.JITTER_BAND_HZ
    gain = numbers["k_v_hz_per_v"] / numbers["c1_f"]
    variance = gain ** 2 * 1e-24 / (2 * np.pi) ** 2 * (low ** -3 - high ** -3) / 3
    assert result["rms_ps"]["pump"] == pytest.approx(math.sqrt(variance) / (2 * np.pi * 800e6) * 1e12, rel=1e-3)


def test_unshaped_bias_jitter_from_its_integral(parameters, transfer):
    # White frequency noise S_f gives S_phi = S_f / f^2, whatever the loop's own gains
    quiet = dataclasses.replace(parameters, vco_phase_noise_dbc_hz=(-250.0,) * 6,
                                pump_noise_a2_hz=(1e-40,) * 6, pump2_noise_a2_hz=(1e-40,) * 6,
                                bias_noise_hz2_hz=(400.0,) * 6)
    result = figures.jitter_rms_ps(quiet, BAND, transfer=open_transfer(transfer))
    low, high = figures.JITTER_BAND_HZ
    variance = 400.0 * (1 / low - 1 / high)
    assert result["rms_ps"]["bias"] == pytest.approx(math.sqrt(variance) / (2 * np.pi * 800e6) * 1e12, rel=1e-3)
    doubled = figures.jitter_rms_ps(dataclasses.replace(quiet, bias_noise_hz2_hz=(800.0,) * 6), BAND,
                                    transfer=open_transfer(transfer))
    assert doubled["rms_ps"]["bias"] == pytest.approx(math.sqrt(2) * result["rms_ps"]["bias"], rel=1e-6)


def test_unshaped_pump2_jitter_from_its_integral(parameters, transfer):
    # With vbp's capacitance gone the node is the resistance 1/gm_r, so a white current S_i gives
    # S_f = (K_p / gm_r)^2 S_i and S_phi = S_f / f^2
    quiet = dataclasses.replace(parameters, vco_phase_noise_dbc_hz=(-250.0,) * 6, pump_noise_a2_hz=(1e-40,) * 6,
                                pump2_noise_a2_hz=(1e-22,) * 6, bias_noise_hz2_hz=(1e-40,) * 6, vbp_cap_f=1e-30)
    result = figures.jitter_rms_ps(quiet, BAND, transfer=open_transfer(transfer))
    numbers = figures.loop_numbers(quiet, 100e6, BAND)
    low, high = figures.JITTER_BAND_HZ
    variance = (numbers["k_p_hz_per_v"] / numbers["gm_r_s"]) ** 2 * 1e-22 * (1 / low - 1 / high)
    assert result["rms_ps"]["pump2"] == pytest.approx(math.sqrt(variance) / (2 * np.pi * 800e6) * 1e12, rel=1e-3)
    assert result["share"]["pump2"] == pytest.approx(1.0, rel=1e-6)


def test_vbp_capacitance_filters_pump2_noise(parameters, transfer):
    # S_phi = K_p^2 S_i / (f^2 (gm^2 + (2 pi f C)^2)), whose integral is
    # [-1 / (gm^2 f) - (2 pi C / gm^3) atan(2 pi f C / gm)] between the band's ends
    quiet = dataclasses.replace(parameters, vco_phase_noise_dbc_hz=(-250.0,) * 6, pump_noise_a2_hz=(1e-40,) * 6,
                                pump2_noise_a2_hz=(1e-22,) * 6, bias_noise_hz2_hz=(1e-40,) * 6, vbp_cap_f=2e-9)
    result = figures.jitter_rms_ps(quiet, BAND, transfer=open_transfer(transfer))
    numbers = figures.loop_numbers(quiet, 100e6, BAND)
    gm, b = numbers["gm_r_s"], 2 * np.pi * 2e-9

    def primitive(f):
        return -1 / (gm ** 2 * f) - b / gm ** 3 * math.atan(b * f / gm)

    low, high = figures.JITTER_BAND_HZ
    variance = numbers["k_p_hz_per_v"] ** 2 * 1e-22 * (primitive(high) - primitive(low))
    assert result["rms_ps"]["pump2"] == pytest.approx(math.sqrt(variance) / (2 * np.pi * 800e6) * 1e12, rel=2e-3)
    plain = figures.jitter_rms_ps(dataclasses.replace(quiet, vbp_cap_f=1e-30), BAND, transfer=open_transfer(transfer))
    assert result["rms_ps"]["pump2"] < plain["rms_ps"]["pump2"]


def test_loop_suppresses_vco_noise(parameters, transfer):
    open_result = figures.jitter_rms_ps(parameters, BAND, transfer=open_transfer(transfer))
    closed = figures.jitter_rms_ps(parameters, BAND, transfer=transfer)
    assert closed["rms_ps"]["vco"] < 0.5 * open_result["rms_ps"]["vco"]


def test_noise_profile_that_misses_the_band_fails(parameters, transfer):
    short = dataclasses.replace(parameters, noise_offset_hz=(1e5, 1e6, 1e7, 2e7, 3e7, 4e7))
    with pytest.raises(MeasurementError):
        figures.jitter_rms_ps(short, BAND, transfer=transfer)


# PLOTS

def test_plots_are_written(parameters, transfer, tmp_path):
    from hoysel import plots
    plots.plot_transfers([transfer], tmp_path / "transfer.png", "example parameters (test input)")
    plots.plot_jitter(parameters, BAND, transfer, tmp_path / "jitter.png", "example parameters (test input)")
    assert (tmp_path / "transfer.png").stat().st_size > 10000
    assert (tmp_path / "jitter.png").stat().st_size > 10000


# EVERY FIGURE

def test_every_figure_of_a_corner(parameters):
    result = figures.model_figures(parameters, spur_ripple_v=1e-3)
    lines = figures.figure_lines(result)
    names = [name for name, _ in lines]
    for name in ("bandwidth_ref50_pct", "bandwidth_ref100_pct", "peaking_ref50_db", "peaking_ref100_db",
                 "jitter_rms_ps", "spur_dbc", "spur_model_dbc", "ripple_jitter_pp_ps"):
        assert names.count(name) == 1
    assert all(np.isfinite(value) for _, value in lines)
    value = dict(lines)
    searched = value["searched_band_ref100"]
    k_p = figures.loop_numbers(parameters, 100e6, searched)["k_p_hz_per_v"]
    assert value["spur_dbc"] == pytest.approx(narrowband_spur_dbc(1e-3, k_p, 100e6), abs=0.01)
    assert value["spur_ripple_uv"] == pytest.approx(1000)
    model = figures.spur_dbc(parameters, band=searched)
    assert value["spur_model_dbc"] == pytest.approx(model["spur_dbc"], abs=0.01)
    assert searched == figures.searched_band(parameters, 800e6)
    assert value["bandwidth_ref100_pct"] == value[f"band{searched}_ref100_bandwidth_pct"]
    each = [value for name, value in lines if name.endswith("_ref100_bandwidth_pct")]
    assert value["bandwidth_ref100_every_band_lowest_pct"] == min(each)
    assert value["bandwidth_ref100_every_band_highest_pct"] == max(each)
    assert len(each) == 8 and len([name for name in names if name.endswith("_ref50_bandwidth_pct")]) == 5
    assert result["cpu_seconds"] < 60
    del result["spur_dbc"], result["spur_ripple_v"]
    left = [name for name, _ in figures.figure_lines(result)]
    assert "spur_dbc" not in left and "spur_ripple_uv" not in left and "spur_model_dbc" in left
