import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("top_bench", ROOT / "benches" / "top.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from hoysel.measure import MeasurementError  # noqa: E402

VDD = 1.8
RING_HZ = 450e6
OUTPUTS = [name for name, direction, _ in bench.logic_bits() if direction == "output"]


def step(t, at_ns, high=VDD):
    return np.where(t >= at_ns * 1e-9, high, 0.0)


def waveforms(divide=8, selects=(1, 0), band=4, release=True):
    """A top deck's columns: a 100 MHz reference, the middle preset from edge 12, the divider
    released on edge SEARCH_EDGE and a ring at RING_HZ whose feedback is divided by divide."""
    t = np.arange(0.0, bench.edge_ns(bench.BENCH_EDGES) * 1e-9, 5e-12)
    phase = (t * 1e9 - bench.edge_ns(0)) % bench.REF_NS
    ring = 0.3 * np.sin(2 * np.pi * RING_HZ * t)
    release_ns = bench.edge_ns(bench.SEARCH_EDGE) + 0.3 if release else 1e9
    fb_phase = np.sin(2 * np.pi * RING_HZ / divide * (t - release_ns * 1e-9) - 0.1)
    w = {"t": t,
         "ref": np.where((t * 1e9 >= bench.edge_ns(0)) & (phase < bench.REF_NS / 2), VDD, 0.0),
         "fb": np.where((t >= release_ns * 1e-9) & (fb_phase > 0), VDD, 0.0),
         "vctrl": np.full(t.size, 0.9), "vbn": np.full(t.size, 0.88),
         "p0": 0.9 + ring, "n0": 0.9 - ring,
         "pd": np.zeros(t.size), "div_rst_n": step(t, release_ns),
         "pump_enable": np.zeros(t.size), "clk_out": np.zeros(t.size)}
    for bit in range(2):
        w[f"preset{bit}"] = step(t, bench.edge_ns(12) + 0.3, VDD * selects[bit])
    for bit in range(3):
        w[f"band{bit}"] = np.full(t.size, VDD * ((band >> bit) & 1))
    return w


def test_known_ring_and_feedback():
    figures, vctrl, vbn = bench.bench_figures(waveforms(), VDD)
    values = dict(figures)
    assert values["preset_ring_mhz"] == pytest.approx(450, rel=1e-3)
    assert values["search_fb_mhz"] == pytest.approx(56.25, rel=1e-3)
    assert abs(values["fb_ratio_error_pct"]) < 0.05
    assert values["search_ring_rises"] == 32
    assert (vctrl, vbn) == (pytest.approx(0.9), pytest.approx(0.88))
    assert values["preset_band"] == 4 and values["preset_select"] == 1


def test_second_divider_release_is_left_to_the_lock_run():
    w = waveforms()
    again = (w["t"] > 395e-9) & (w["t"] < 396e-9)
    w["div_rst_n"] = np.where(again, 0.0, w["div_rst_n"])
    values = dict(bench.bench_figures(w, VDD)[0])
    assert values["divider_release_ns"] == pytest.approx(bench.edge_ns(bench.SEARCH_EDGE) + 0.3 - bench.edge_ns(0), abs=0.01)


def test_divider_by_nine_reads_eleven_percent_low():
    values = dict(bench.bench_figures(waveforms(divide=9), VDD)[0])
    assert values["fb_ratio_error_pct"] == pytest.approx(-100 / 9, abs=0.05)


@pytest.mark.parametrize("arguments", [
    {"selects": (0, 1)},      # preset selects swapped: the fast edge
    {"band": 1},              # band code reversed
    {"release": False},       # divider never released
])
def test_wrong_core_pins_fail(arguments):
    with pytest.raises(MeasurementError):
        bench.bench_figures(waveforms(**arguments), VDD)


def test_stages_from_the_outputs():
    def levels(**high):
        return {name: "1" if name in high else "0" for name in OUTPUTS}

    assert bench.stage_of(levels(pd=1), None) == "off"
    assert bench.stage_of(levels(), "off") == "bias"
    assert bench.stage_of(levels(vctrl_preset0=1, band2=1), "bias") == "preset"
    assert bench.stage_of(levels(vctrl_preset0=1, band2=1, div_rst_n=1), "preset") == "search window in band 4"
    assert bench.stage_of(levels(vctrl_preset1=1, div_rst_n=1), None) == "recount in band 0 from the fast edge"
    assert bench.stage_of(levels(vctrl_preset0=1, vctrl_preset1=1, div_rst_n=1, band0=1, band1=1, band2=1), None) \
        == "recount in band 7 from the slow edge"
    assert bench.stage_of(levels(vctrl_preset0=1, band1=1), "search window in band 2") == "close"
    assert bench.stage_of(levels(band1=1, div_rst_n=1), "close") == "close"
    assert bench.stage_of(levels(band1=1, div_rst_n=1, pump_enable=1), "close") == "locking in band 2"
    assert bench.stage_of(levels(vctrl_preset0=1, band2=1), "locking in band 2") == "preset"
    assert bench.stage_of(levels(band1=1, div_rst_n=1, pump_enable=1, reg_rdata0=1), None) == "locked"


def test_event_lines_are_read_in_port_order():
    bits = "0" * 9 + "1" + "0" * (len(OUTPUTS) - 10)
    events = bench.read_events(f"45400 {bits}\n", OUTPUTS)
    assert events[0][0] == pytest.approx(45.4)
    assert [name for name, level in events[0][1].items() if level == "1"] == [OUTPUTS[9]]
    assert OUTPUTS[9] == "pd"


@pytest.mark.parametrize("text", ["45400 0101\n", "x 0\n", "45400\n"])
def test_garbled_event_line_fails(text):
    with pytest.raises(bench.TopError):
        bench.read_events(text, OUTPUTS)


def test_time_reversals_within_one_step_pass_and_larger_fail():
    line = "Error: time reversal ({:.6e}->{:.6e}) in Icarus Shim VPI!\n"
    text = line.format(125.412e-9, 125.4087e-9) + line.format(200.0e-9, 199.99e-9)
    count, largest = bench.reversals(text, 25)
    assert count == 2 and largest == pytest.approx(10.0, abs=0.01)
    with pytest.raises(bench.TopError):
        bench.reversals(line.format(200.0e-9, 199.95e-9), 25)
    with pytest.raises(bench.TopError):
        bench.reversals("Error: time reversal (soon->later) in Icarus Shim VPI!\n", 25)


def lock_waves(offset_ps, locked_ns):
    t = np.arange(0.0, 3000e-9, 5e-12)
    phase = (t * 1e9 - bench.edge_ns(0)) % bench.REF_NS
    shifted = (t * 1e9 - bench.edge_ns(0) - offset_ps * 1e-3) % bench.REF_NS
    w = {"t": t, "ref": np.where(phase < bench.REF_NS / 2, VDD, 0.0),
         "fb": np.where(shifted < bench.REF_NS / 2, VDD, 0.0)}
    seen = [(45.4, "bias"), (1700.4, "locking in band 0"), (locked_ns, "locked")]
    return w, seen


@pytest.mark.parametrize("offset_ps", [40, -70])
def test_lock_figures_known_offset(offset_ps):
    w, seen = lock_waves(offset_ps, 2400.3)
    values = dict(bench.lock_figures(w, seen, VDD))
    assert values["hold_phase_ps"] == pytest.approx(abs(offset_ps), abs=6)
    assert values["searched_band"] == 0 and values["locked"] == 1
    # edges 4 (the first after the write) to 239 (at 2395 ns)
    assert values["cycles_to_lock"] == 236


def test_lock_figures_fail_without_lock_or_hold_cycles():
    w, seen = lock_waves(40, 2400.3)
    with pytest.raises(bench.TopError):
        bench.lock_figures(w, seen[:2], VDD)
    with pytest.raises(bench.TopError):
        bench.lock_figures(w, seen[:2] + [(2900.3, "locked")], VDD)


def test_stages_count_only_the_last_event_of_each_time():
    def levels(**high):
        return {name: "1" if name in high else "0" for name in OUTPUTS}

    events = [(1725.4, levels(vctrl_preset0=1)), (1735.4, levels(vctrl_preset0=1, div_rst_n=1)),
              (1735.4, levels(div_rst_n=1)), (1740.4, levels(div_rst_n=1, pump_enable=1))]
    seen = [(1365.4, "search window in band 0")]
    bench.name_stages(events, seen)
    assert [stage for _, stage in seen] == ["search window in band 0", "close", "locking in band 0"]
