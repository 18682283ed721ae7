import json
from pathlib import Path

import pytest

from hoysel.figures import jitter_rms_ps, model_figures
from hoysel.measure import MeasurementError
from hoysel.parameters import ACQUISITION_FIELDS, NOISE_FIELDS, ParameterError, Parameters

EXAMPLE = Path(__file__).parent / "cases" / "model_parameters.json"


def example():
    data = json.loads(EXAMPLE.read_text())
    data.pop("generated_by", None)
    return data


def test_example_loads_with_its_noise():
    assert Parameters.from_dict(example()).has_noise


def test_noise_fields_may_be_left_out_together():
    data = {name: value for name, value in example().items() if name not in NOISE_FIELDS}
    parameters = Parameters.from_dict(data)
    assert not parameters.has_noise
    assert not set(NOISE_FIELDS) & set(parameters.to_dict())
    with pytest.raises(MeasurementError):
        jitter_rms_ps(parameters, 3)


def test_noise_fields_left_out_one_at_a_time_fail():
    for name in NOISE_FIELDS:
        data = example()
        del data[name]
        with pytest.raises(ParameterError):
            Parameters.from_dict(data)


def test_acquisition_fields_may_be_left_out_together():
    data = {name: value for name, value in example().items() if name not in ACQUISITION_FIELDS}
    parameters = Parameters.from_dict(data)
    assert not parameters.has_acquisition
    assert not set(ACQUISITION_FIELDS) & set(parameters.to_dict())
    with pytest.raises(ParameterError, match="acquisition"):
        model_figures(parameters)


def test_acquisition_fields_left_out_one_at_a_time_fail():
    for name in ACQUISITION_FIELDS:
        data = example()
        del data[name]
        with pytest.raises(ParameterError, match="acquisition"):
            Parameters.from_dict(data)


def test_missing_block_field_fails():
    data = example()
    del data["c1_f"]
    with pytest.raises(ParameterError, match="c1_f"):
        Parameters.from_dict(data)


def test_frequency_in_megahertz_fails():
    data = example()
    data["tuning_hz"] = [[value / 1e6 for value in row] for row in data["tuning_hz"]]
    with pytest.raises(ParameterError, match="tuning_hz"):
        Parameters.from_dict(data)


KICKS = {"kick_band": 3, "kick_vctrl_v": 0.9, "kick_pulse_s": [-0.5e-9, 0.5e-9, 1.5e-9],
         "kick_delay_s": [-120e-12, 100e-12, 180e-12]}


def test_kick_fields_come_together():
    assert not Parameters.from_dict(example()).has_kicks
    assert Parameters.from_dict(example() | KICKS).has_kicks
    data = example() | KICKS
    del data["kick_delay_s"]
    with pytest.raises(ParameterError, match="kick"):
        Parameters.from_dict(data)


def test_kicks_need_both_signs():
    data = example() | KICKS | {"kick_pulse_s": [0.2e-9, 0.5e-9, 1.5e-9]}
    with pytest.raises(ParameterError, match="kick_pulse_s"):
        Parameters.from_dict(data)


def charge(points=9):
    return {"pump_charge_error_s": [-50e-12, 0.0, 50e-12],
            "pump1_charge_c": [[1.1e-15, -0.1e-15, -1.3e-15]] * points,
            "pump1_rest_a": [1e-9] * points,
            "pump2_charge_c": [[4.4e-15, -0.4e-15, -5.2e-15]] * points}


def test_charge_fields_come_together():
    assert not Parameters.from_dict(example()).has_charge
    assert Parameters.from_dict(example() | charge()).has_charge
    data = example() | charge()
    del data["pump1_rest_a"]
    with pytest.raises(ParameterError, match="charge"):
        Parameters.from_dict(data)


def test_charge_table_of_the_wrong_shape_fails():
    with pytest.raises(ParameterError, match="pump1_charge_c"):
        Parameters.from_dict(example() | charge(points=5))


@pytest.mark.parametrize("field, value", [("pump_charge_error_s", [-50.0, 0.0, 50.0]),
                                          ("pump2_charge_c", [[4.4, -0.4, -5.2]] * 9),
                                          ("pump1_charge_c", [[1.1, -0.1, -1.3]] * 9),
                                          ("pump1_rest_a", [1.0] * 9)])
def test_charge_in_the_wrong_unit_fails(field, value):
    with pytest.raises(ParameterError, match=field):
        Parameters.from_dict(example() | charge() | {field: value})


def test_release_field_is_read_by_code():
    parameters = Parameters.from_dict(example())
    assert len(parameters.preset_release_v) == 2
    assert parameters.preset_release_v[1][0] == pytest.approx(0.76082)


def test_missing_release_field_fails():
    data = example()
    del data["preset_release_v"]
    with pytest.raises(ParameterError, match="acquisition"):
        Parameters.from_dict(data)


@pytest.mark.parametrize("value", [
    [[0.775, 0.469, 1.118]],                                   # code 0 alone
    [[0.775, 0.469], [0.76082, 0.45822]],                      # no slow edge
    [[775.0, 469.0, 1118.0], [760.82, 458.22, 1107.79]],      # millivolts
    [[0.775, 0.469, "1.118"], [0.76082, 0.45822, 1.10779]],   # text
    [[0.775, 0.469, float("nan")], [0.76082, 0.45822, 1.10779]],
    [[0.025, 0.019, 0.018], [0.0108, 0.0082, 0.0078]],        # steps in place of levels
    0.775,
])
def test_garbled_release_field_fails(value):
    with pytest.raises(ParameterError, match="preset_release_v"):
        Parameters.from_dict(example() | {"preset_release_v": value})


def test_gain_ratio_table_is_read_by_band_and_frequency():
    parameters = Parameters.from_dict(example())
    assert parameters.kp_over_kv_hz == (400e6, 800e6)
    assert parameters.kp_over_kv[0] == (None, 0.36)
    assert parameters.kp_over_kv[7] == (0.30, 0.36)


@pytest.mark.parametrize("field", ["kp_over_kv", "kp_over_kv_hz"])
def test_missing_gain_ratio_field_fails(field):
    data = example()
    del data[field]
    with pytest.raises(ParameterError, match=field):
        Parameters.from_dict(data)


ROWS = [[None, 0.36]] * 3 + [[0.30, 0.36]] * 5


@pytest.mark.parametrize("value", [
    0.36,                                                      # one ratio for every band
    ROWS[:7],                                                  # a band short
    [row + [0.4] for row in ROWS],                             # a third column
    [[None, 36.0]] * 3 + [[30.0, 36.0]] * 5,                   # percent
    [[None, "0.36"]] * 3 + [[0.30, 0.36]] * 5,                 # text
    [[None, float("nan")]] * 3 + [[0.30, 0.36]] * 5,
    [[None, -0.36]] * 3 + [[0.30, 0.36]] * 5,
    [[None, None]] * 8,                                        # nothing measured
])
def test_garbled_gain_ratio_table_fails(value):
    with pytest.raises(ParameterError, match="kp_over_kv"):
        Parameters.from_dict(example() | {"kp_over_kv": value})


@pytest.mark.parametrize("value", [[800e6, 400e6], [400.0, 800.0], [800e6], 800e6, [400e6, "800e6"]])
def test_garbled_gain_ratio_columns_fail(value):
    with pytest.raises(ParameterError, match="kp_over_kv_hz"):
        Parameters.from_dict(example() | {"kp_over_kv_hz": value})
