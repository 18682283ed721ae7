"""The dynamics bench's band search, on made-up ring frequencies (no simulator runs)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dynamics  # noqa: E402


@pytest.mark.parametrize("frequencies_mhz, expected", [
    ([1200, 1100, 1000, 900, 820, 790, 700, 600], 4),   # slowest band still at or above 800 MHz
    ([1200, 1100, 1000, 900, 800, 790, 700, 600], 4),   # exactly the target is kept
    ([1600, 1500, 1400, 1300, 1200, 1100, 1000, 900], 7),
    ([790, 700, 650, 600, 550, 500, 450, 400], 0),       # too slow everywhere: band 0 stays
])
def test_searched_code_keeps_each_bit_while_the_ring_counts_the_target(monkeypatch, frequencies_mhz, expected):
    timed = []

    def middle_frequency(blocks, code, level):
        timed.append(code)
        return frequencies_mhz[code] * 1e6

    monkeypatch.setattr(dynamics, "middle_frequency", middle_frequency)
    assert dynamics.searched_code(None, 0.9) == expected
    # three trials, as the logic's successive approximation makes
    assert len(timed) == 3 and timed[0] == 4


def test_searched_code_agrees_with_the_model_search():
    from hoysel import figures
    from hoysel.parameters import Parameters
    from hoysel.model import Loop

    parameters = Parameters.load(Path(__file__).parent / "cases" / "model_parameters.json")
    middle = parameters.preset_v[0]

    def middle_frequency(blocks, code, level):
        return Loop(parameters, 100e6, code, level).f_band(level)

    original = dynamics.middle_frequency
    dynamics.middle_frequency = middle_frequency
    try:
        for target in (800e6,):
            assert dynamics.searched_code(None, middle) == figures.searched_band(parameters, target)
    finally:
        dynamics.middle_frequency = original
