import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from noise import (BenchError, Estimate, Slopes, bias_noise_control, frequency_output, instance,  # noqa: E402
                   read_bias_noise, ring_lines, run_deck)

from hoysel.parameters import ParameterError, Parameters  # noqa: E402
from hoysel.spice import SpiceError  # noqa: E402

CASES = Path(__file__).parent / "cases"

# Each resistor pair gives its middle node 4 k T (1 kOhm) at 27 C
BOLTZMANN = 1.380649e-23
NODE_V2_HZ = 4 * BOLTZMANN * 300.15 * 1e3

# Slopes and the proportions in which node x moves vbn and vbp, with y on vbp alone
SLOPE_VBN = 2e9
SLOPE_VBP = -0.5e9
X_TO_VBN = 1.0
X_TO_VBP = -2.0
Y_TO_VBP = 0.5


def known_deck(slope_vbn, slope_vbp, common=True):
    # Without the common source, vbn follows a third node z of the same density as x
    vbn_node = "x" if common else "z"
    return f"""* known bias noise
.temp 27
vin in 0 dc 0 ac 1
rx1 in x 2k
rx2 x 0 2k
ry1 in y 2k
ry2 y 0 2k
rz1 in z 2k
rz2 z 0 2k
evbn vbn 0 {vbn_node} 0 {X_TO_VBN}
evbp vbp 0 poly(2) x 0 y 0 0 {X_TO_VBP} {Y_TO_VBP}
{frequency_output(slope_vbn, slope_vbp)}
.control
set wr_singlescale
{bias_noise_control("vin")}
.endc
.end
"""


def run_known(folder, slope_vbn=SLOPE_VBN, slope_vbp=SLOPE_VBP, common=True):
    run_deck(folder, "known", known_deck(slope_vbn, slope_vbp, common))
    return read_bias_noise(folder)


def expected(slope_vbn, slope_vbp, common=True):
    if common:
        coherent = (slope_vbn * X_TO_VBN + slope_vbp * X_TO_VBP) ** 2
    else:
        coherent = (slope_vbn * X_TO_VBN) ** 2 + (slope_vbp * X_TO_VBP) ** 2
    return (coherent + (slope_vbp * Y_TO_VBP) ** 2) * NODE_V2_HZ


# KNOWN ANSWERS

def test_common_source_gives_the_correlated_sum(tmp_path):
    frequency, spectra = run_known(tmp_path)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e10)
    # (2e9 + 1e9)^2 + (0.25e9)^2 = 9.0625e18 times the node density
    assert np.allclose(spectra["frequency"], 9.0625e18 * NODE_V2_HZ, rtol=1e-4)
    assert np.allclose(spectra["frequency"], expected(SLOPE_VBN, SLOPE_VBP), rtol=1e-4)
    assert np.allclose(spectra["vbn"], X_TO_VBN ** 2 * NODE_V2_HZ, rtol=1e-4)
    assert np.allclose(spectra["vbp"], (X_TO_VBP ** 2 + Y_TO_VBP ** 2) * NODE_V2_HZ, rtol=1e-4)


def test_swapped_slopes_change_the_sum_as_expected(tmp_path):
    _, right = run_known(tmp_path / "right")
    _, swapped = run_known(tmp_path / "swapped", SLOPE_VBP, SLOPE_VBN)
    # (-0.5e9 - 4e9)^2 + (1e9)^2 = 21.25e18 against 9.0625e18
    assert np.allclose(swapped["frequency"], expected(SLOPE_VBP, SLOPE_VBN), rtol=1e-4)
    assert np.allclose(swapped["frequency"] / right["frequency"], 21.25 / 9.0625, rtol=1e-4)


def test_sign_of_a_slope_matters(tmp_path):
    _, right = run_known(tmp_path / "right")
    _, flipped = run_known(tmp_path / "flipped", SLOPE_VBN, -SLOPE_VBP)
    # (2e9 - 1e9)^2 + (0.25e9)^2 = 1.0625e18
    assert np.allclose(flipped["frequency"] / right["frequency"], 1.0625 / 9.0625, rtol=1e-4)


def test_dropping_the_correlation_changes_the_sum_as_expected(tmp_path):
    _, right = run_known(tmp_path / "right")
    _, apart = run_known(tmp_path / "apart", common=False)
    # 4e18 + 1e18 + 0.0625e18 = 5.0625e18 against 9.0625e18
    assert np.allclose(apart["frequency"], expected(SLOPE_VBN, SLOPE_VBP, common=False), rtol=1e-4)
    assert np.allclose(apart["frequency"] / right["frequency"], 5.0625 / 9.0625, rtol=1e-4)


def estimate_of(spectra, slopes):
    offsets = np.array([1e4, 1e6])
    return Estimate(offsets, np.zeros(2), np.zeros(2), np.zeros(2), np.full(2, spectra["frequency"][0]),
                    np.full(2, spectra["vbn"][0]), np.full(2, spectra["vbp"][0]), slopes,
                    0.3, 0.0, None, 40e-15, 50e-15, 800e6, 0.0, 0.02, 0.005)


def test_coherence_of_the_common_source(tmp_path):
    _, common = run_known(tmp_path / "common")
    slopes = Slopes(SLOPE_VBN, SLOPE_VBP)
    # x moves vbn by 1 and vbp by -2, y moves vbp by 0.5: -2 / sqrt(4.25)
    assert estimate_of(common, slopes).coherence() == pytest.approx(np.full(2, -2 / math.sqrt(4.25)), rel=1e-3)
    _, apart = run_known(tmp_path / "apart", common=False)
    assert estimate_of(apart, slopes).coherence() == pytest.approx(np.zeros(2), abs=1e-3)


# GARBLED OR MISSING INPUT

def test_slopes_that_are_not_numbers_fail():
    for slopes in ((math.nan, SLOPE_VBP), (SLOPE_VBN, math.inf), (0.0, SLOPE_VBP), (SLOPE_VBN, "1e9")):
        with pytest.raises(BenchError):
            frequency_output(*slopes)


def spectra_edited(tmp_path, name, edit):
    """A known run whose spectrum file name has its lines passed through edit."""
    run_known(tmp_path)
    path = tmp_path / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")


def replaced(index, text):
    def edit(lines):
        lines[index] = lines[index].split()[0] + text
        return lines
    return edit


def test_missing_or_garbled_spectra_fail(tmp_path):
    run_known(tmp_path)
    (tmp_path / "vbn_noise.dat").unlink()
    with pytest.raises(BenchError):
        read_bias_noise(tmp_path)

    for name, edit in (("frequency_noise.dat", replaced(5, " garbled")), ("vbp_noise.dat", lambda lines: lines[:-3]),
                       ("vbn_noise.dat", replaced(2, " nan"))):
        spectra_edited(tmp_path, name, edit)
        with pytest.raises(BenchError):
            read_bias_noise(tmp_path)


def test_a_deck_that_fails_raises(tmp_path):
    deck = known_deck(SLOPE_VBN, SLOPE_VBP).replace("rx2 x 0 2k", "rx2 x 0 nokit_resistor")
    with pytest.raises(SpiceError):
        run_deck(tmp_path, "broken", deck)


def test_parameters_without_the_bias_noise_fail():
    data = Parameters.load(CASES / "model_parameters.json").to_dict()
    del data["bias_noise_hz2_hz"]
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)
    data = Parameters.load(CASES / "model_parameters.json").to_dict()
    data["bias_noise_hz2_hz"] = data["bias_noise_hz2_hz"][:-1]
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)
    data["bias_noise_hz2_hz"] = [-1.0] * len(data["noise_offset_hz"])
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


# CELLS BY PORT NAME

def test_flat_vco_is_wired_by_port_name():
    netlist = CASES / "flat_vco_ports.spice"
    line = ring_lines(str(netlist)).splitlines()[0].split()
    assert line[0] == "xvco" and line[-1] == "vco"
    # The file lists vss, vdd, the outputs from stage 4 down, then the bias and band ports
    assert line[1:-1] == ["0", "vdd", "n4", "p4", "n3", "p3", "n2", "p2", "n1", "p1", "n0", "p0",
                          "vbp", "vbn", "band2", "band1", "band0"]
    with pytest.raises(BenchError):
        instance(str(netlist), "xcell", "delay_cell", {"inp": "a"})
    with pytest.raises(BenchError):
        instance(str(netlist), "xvco", "vco", {"vbn": "vbn"})


def test_settled_estimate_fields_hold_the_bias_noise():
    slopes = Slopes(SLOPE_VBN, SLOPE_VBP)
    spectra = {"frequency": [1e3], "vbn": [1e-15], "vbp": [1e-15]}
    fields = estimate_of(spectra, slopes).fields()
    assert fields["bias_noise_hz2_hz"] == [1e3, 1e3]
    assert "vbp_noise_v2_hz" not in fields
