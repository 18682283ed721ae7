import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_core_instance_follows_the_port_list(tmp_path):
    core = tmp_path / "pll_core.spice"
    core.write_text(".subckt pll_core ref pd rst_n hold band0 band1 band2 preset0 preset1\n"
                    "+ div_rst_n clk_out fb wide outside vdd vss\n.ends pll_core\n")
    ports = loop.core_ports(core)
    instance, ties = loop.core_instance(ports)
    assert instance == ("xcore ref pd rst_n hold band0 band1 band2 preset0 preset1 div_rst_n clk_out "
                        "fb wide outside vdd 0 pll_core")
    assert "vtie_preset0 preset0 0 0" in ties and "vtie_preset1 preset1 0 0" in ties


def test_unknown_port_fails():
    with pytest.raises(loop.LoopError, match="spare"):
        loop.core_instance(["ref", "spare", "vdd", "vss"])


def test_reference_steps_delay_edges_from_their_cycles():
    steps = loop.DECKS[0][1]
    edges = loop.reference_edges(steps)
    gaps = np.diff(edges)
    first, second = (loop.CLOSE_EDGE + 1 + cycle for _, cycle in steps)
    assert edges.size == loop.CLOSE_EDGE + 2 + loop.CYCLES
    assert gaps[first - 1] == pytest.approx(10.2)
    assert gaps[second - 1] == pytest.approx(11.5)
    assert np.allclose(np.delete(gaps, [first - 1, second - 1]), 10.0)
    assert np.allclose(loop.reference_edges(())[:first], edges[:first])
    assert loop.delay_at(steps, loop.STEP_CYCLE - 1) == 0.0
    assert loop.delay_at(steps, second - loop.CLOSE_EDGE - 1) == pytest.approx(1.7e-9)


def test_each_step_gets_its_own_window_before_the_decks_end():
    cycles = [cycle for _, _, cycle in loop.STEPS]
    assert [name for name, _, _ in loop.STEPS] == ["small", "large"]
    assert cycles == [loop.STEP_CYCLE, loop.STEP_CYCLE + loop.STEP_CYCLES]
    assert cycles[-1] + loop.STEP_CYCLES == loop.CYCLES
    assert [name for name, _, _ in loop.DECKS] == ["stepped", "twin"]


def test_nearest_pairing_keeps_an_early_feedback_edge_in_its_cycle():
    ref = np.array([10e-9, 20e-9, 30e-9])
    fb = ref - 1e-9
    assert np.allclose(loop.nearest_errors(ref, fb), -1e-9)


# BAND SEARCH WITH A RING TOO SLOW TO TIME

def fake_open_loop(bands):
    def run(context, cells_file, name, points, settle_ns=0.0, slow_bound=False, first_fb=None):
        results = []
        if first_fb is not None:
            first_fb += [(15.2, 16.3, 36.3)] * len(points)
        for code, level in points:
            frequency = bands[code]
            if frequency is not None:
                frequency *= 1 - 1.5 * (level - context.vdd / 2)
            elif not slow_bound:
                raise loop.LoopError(f"{name}: point {(code, level)} gave no output frequency")
            results.append(frequency)
        return results, 1.0
    return run


def search(monkeypatch, tmp_path, bands):
    monkeypatch.setattr(loop, "open_loop", fake_open_loop(bands))
    context = loop.LoopContext(header="header.spice", netlist="cells.spice", folder=tmp_path,
                               vdd=1.71, corner="ss_hot")
    return loop.fit_start(context, tmp_path / "cells.spice")


def test_untimed_band_reads_as_below_the_target(monkeypatch, tmp_path):
    bands = {0: 1095.0, 1: 808.0, 2: 612.0, 3: 504.0, 4: None, 5: None, 6: None, 7: None}
    code, level, measured, _, _ = search(monkeypatch, tmp_path, bands)
    assert code == 1
    assert measured[4] is None and measured[1] == pytest.approx(808.0)
    assert 1.71 / 2 < level < 1.71 / 2 + 0.02


def test_untimed_band_that_may_be_nearer_fails(monkeypatch, tmp_path):
    bands = {0: 1200.0, 1: None, 2: None, 3: None, 4: None, 5: None, 6: None, 7: None}
    with pytest.raises(loop.LoopError, match="band 1: too slow to time, and it may be nearer"):
        search(monkeypatch, tmp_path, bands)


def test_every_band_untimed_fails(monkeypatch, tmp_path):
    with pytest.raises(loop.LoopError, match="band 0: too slow to time at the preset"):
        search(monkeypatch, tmp_path, {code: None for code in range(8)})


def test_untimed_point_is_read_only_from_its_own_measure(monkeypatch, tmp_path):
    text = ("Error: measure  period_0  trig(TARG) : out of interval\n"
            "period_1 = 7.5e-09\n"
            "Error: measure  period_2  trig(TRIG) : out of interval\n")
    monkeypatch.setattr(loop.spice, "run", lambda folder, name, deck, allowed=(): FakeLog(text, 1.0))
    context = loop.LoopContext(header="header.spice", netlist="cells.spice", folder=tmp_path,
                               vdd=1.8, corner="tt")
    results, _ = loop.open_loop(context, tmp_path / "cells.spice", "band.sp", [(4, 0.9), (1, 0.9), (7, 0.9)],
                                slow_bound=True)
    assert results[0] is None and results[1] == pytest.approx(800.0) and results[2] is None
    with pytest.raises(loop.LoopError, match="gave no output frequency"):
        loop.open_loop(context, tmp_path / "cells.spice", "band.sp", [(4, 0.9), (1, 0.9)])


# STEP RESPONSES AND AGREEMENT

def test_step_response_takes_the_twin_off():
    cycle = loop.STEP_CYCLE + loop.STEP_CYCLES
    tail = np.linspace(40e-12, 10e-12, loop.CYCLES - cycle)
    response = -1500e-12 * np.exp(-np.arange(loop.CYCLES - cycle) / 5)
    twin = np.concatenate([np.full(cycle, 30e-12), tail])
    stepped = twin.copy()
    stepped[cycle:] += response
    assert np.allclose(loop.step_response(stepped, twin, cycle), response[:loop.STEP_CYCLES], atol=1e-18)


def test_step_response_of_a_short_trajectory_fails():
    with pytest.raises(loop.LoopError, match="ends before cycle"):
        loop.step_response(np.zeros(loop.CYCLES - 3), np.zeros(loop.CYCLES), loop.CYCLES - loop.STEP_CYCLES)


def test_step_agreement_known_answers():
    transistor = np.array([-200e-12, -100e-12, -50e-12, 0.0])
    scale = np.sqrt(np.mean(transistor ** 2))
    rms, peak = loop.step_agreement(transistor, transistor * 0.5, 200e-12)
    assert rms == pytest.approx(50.0)
    assert peak == pytest.approx(50.0)
    rms, peak = loop.step_agreement(transistor, -transistor, 200e-12)
    assert rms == pytest.approx(200.0)
    assert peak == pytest.approx(200.0)
    model = transistor + np.array([0.0, 0.0, 0.0, 20e-12])
    rms, peak = loop.step_agreement(transistor, model, 200e-12)
    assert rms == pytest.approx(np.sqrt(20e-12 ** 2 / 4) / scale * 100)
    assert peak == pytest.approx(10.0)


@pytest.mark.parametrize("model", [np.zeros(3), np.array([np.nan, 0.0, 0.0, 0.0]), np.array([])])
def test_step_agreement_with_a_garbled_model_fails(model):
    with pytest.raises(loop.LoopError):
        loop.step_agreement(np.array([-200e-12, -100e-12, -50e-12, 0.0]), model, 200e-12)


def test_step_agreement_against_no_response_fails():
    with pytest.raises(loop.LoopError, match="empty or not finite"):
        loop.step_agreement(np.zeros(4), np.zeros(4), 200e-12)


def test_acquisition_difference_known_answer():
    transistor = np.zeros(loop.ACQUISITION_CYCLES + 10)
    model = transistor.copy()
    model[:4] = [100e-12, -100e-12, 100e-12, -100e-12]
    model[loop.ACQUISITION_CYCLES:] = 1e-9          # beyond the acquisition, not counted
    assert loop.acquisition_difference(transistor, model) == pytest.approx(
        100e-12 * np.sqrt(4 / loop.ACQUISITION_CYCLES))
    assert loop.acquisition_difference(model, transistor) == pytest.approx(
        loop.acquisition_difference(transistor, model))


def test_acquisition_difference_of_a_short_trajectory_fails():
    with pytest.raises(loop.LoopError, match="fewer than"):
        loop.acquisition_difference(np.zeros(10), np.zeros(loop.ACQUISITION_CYCLES))


FIT = {"band_code": 2, "start_vctrl_v": 0.9, "timed_vctrl_v": 0.91, "timed_mhz": 799.0}


def fake_run(name, steps, errors):
    return loop.LoopRun(name=name, steps=steps, seconds=0.0, stop_ns=0.0, cycles=np.arange(errors.size),
                        ref_edges=np.array([]), fb_edges=np.array([]), divider_release_s=0.0,
                        pfd_release_s=0.0, errors=errors, vctrl=errors, vbp=errors, hold_s=0.0, out_mhz=0.0,
                        analog_mw=0.0, vctrl_locked_v=0.0)


def stepped_trajectory(tail, scales):
    """A trajectory with both steps, each decaying and the small one still present in the
    large one's window, scaled by step."""
    errors = tail.copy()
    for (_, size, cycle), scale in zip(loop.STEPS, scales):
        errors[cycle:] -= scale * size * np.exp(-np.arange(loop.CYCLES - cycle) / 6)
    return errors


def test_comparison_takes_each_step_in_its_own_window(monkeypatch):
    tail = np.linspace(60e-12, 0.0, loop.CYCLES)
    shapes = {"stepped": (stepped_trajectory(tail, (1.0, 1.0)), stepped_trajectory(tail - 30e-12, (0.9, 1.0))),
              "twin": (tail, tail - 30e-12)}         # a standing offset the twin takes off
    runs = [fake_run(name, steps, shapes[name][0]) for name, steps, _ in loop.DECKS]
    monkeypatch.setattr(loop, "model_errors", lambda run, *arguments: shapes[run.name][1])
    monkeypatch.setattr(loop, "anchored", lambda parameters, *arguments: parameters)
    figures, _ = loop.compare_with_model(runs, None, FIT)
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)
    assert [name for name, _ in figures[:4]] == ["step_error_pct"] * 2 + ["step_peak_pct"] * 2
    assert values["step_error_pct"][0] == pytest.approx(10.0, abs=0.01)

    # The small step's residue in the large window is 10% of what the model misses there
    small, large = (size * np.exp(-np.arange(loop.STEP_CYCLES) / 6) for _, size, _ in loop.STEPS)
    residue = np.exp(-loop.STEP_CYCLES / 6) * small
    transistor = -(large + residue)
    expected = np.sqrt(np.mean((0.1 * residue) ** 2)) / np.sqrt(np.mean(transistor ** 2)) * 100
    assert values["step_error_pct"][1] == pytest.approx(expected, abs=0.01)
    assert values["acquisition_rms_ps"] == [pytest.approx(30.0, abs=0.01)]


def test_comparison_without_the_twin_fails():
    runs = [fake_run(name, steps, np.zeros(100)) for name, steps, _ in loop.DECKS if steps]
    with pytest.raises(loop.LoopError, match="twin"):
        loop.compare_with_model(runs, None, FIT)


def test_trajectory_file_carries_the_reference_delay(tmp_path):
    steps = loop.DECKS[0][1]
    run = fake_run("stepped", steps, np.zeros(loop.CYCLES))
    loop.write_trajectory(run, tmp_path / "lock.csv", np.zeros(loop.CYCLES))
    rows = (tmp_path / "lock.csv").read_text().splitlines()
    delays = [row.split(",")[5] for row in rows[1:]]
    assert rows[0].endswith("step_ps,model_phase_error_ps")
    assert len(delays) == loop.CYCLES
    assert set(delays[:loop.STEP_CYCLE]) == {"0"}
    assert delays[loop.STEP_CYCLE] == "200" and delays[-1] == "1700"


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="wrote no waveform"):
        loop.read_run(tmp_path / "loop.dat", 1.8, "small", 200e-12)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0\n1e-9 0.5 oops\n")
    with pytest.raises(loop.LoopError, match="malformed"):
        loop.read_run(garbled, 1.8, "small", 200e-12)


def test_replay_without_its_fit_fails(tmp_path):
    with pytest.raises(OSError):
        loop.replay(tmp_path)


# PUMP 1 CHARGE FROM THE PFD'S PULSES

model_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(model_spec)
model_spec.loader.exec_module(model_bench)

from blocks.base import WINDOW_MARGIN  # noqa: E402
from blocks.pumps import PFD_CHARGE_ERRORS_NS  # noqa: E402
from hoysel.parameters import BANDS  # noqa: E402


class FakeLog:
    def __init__(self, log, cpu_seconds):
        self.log = log
        self.cpu_seconds = cpu_seconds


class FakeRun:
    def __init__(self, values):
        self.values = values

    def value(self, name):
        if name not in self.values:
            raise model_bench.spice.SpiceError(f"no value for {name}")
        return self.values[name]


def charge_blocks(values, decks):
    blocks = object.__new__(model_bench.Blocks)
    blocks.vdd = 1.8
    blocks.pump_vctrl = [0.55, 1.25]
    blocks.pfd_charge_deck = lambda: ("deck", 4e-9)

    def run(requested):
        decks.extend(requested)
        return [FakeRun(values)]
    blocks.run = run
    return blocks


def test_pump_charge_takes_the_rest_current_off_each_window():
    errors = PFD_CHARGE_ERRORS_NS
    values = {}
    for pump, scale in ((1, 1.0), (2, 4.0)):
        for point, rest in enumerate((30e-9, -10e-9)):
            for index, error in enumerate(errors):
                values[f"rest{pump}_e{index}_{point}"] = rest * scale
                values[f"q{pump}_e{index}_{point}"] = scale * (-20e-6 * error * 1e-9 + rest * 4e-9
                                                               + 0.5e-15 * (point + 1))
    decks = []
    blocks = charge_blocks(values, decks)
    blocks.pfd_charge()
    assert [name for name, _ in decks] == ["pump_charge"]
    fields = blocks.pfd_charge_fields()
    assert fields["pump1_rest_a"] == pytest.approx([30e-9, -10e-9])
    for pump, scale in ((1, 1.0), (2, 4.0)):
        for point, row in enumerate(fields[f"pump{pump}_charge_c"]):
            expected = [scale * (-20e-6 * error * 1e-9 + 0.5e-15 * (point + 1)) for error in errors]
            assert row == pytest.approx(expected, abs=1e-21)
    assert fields["pump_charge_error_s"] == pytest.approx([error * 1e-9 for error in errors])


def test_pump_charge_with_a_missing_value_fails():
    blocks = charge_blocks({"rest1_e0_0": 1e-9}, [])
    with pytest.raises(model_bench.spice.SpiceError):
        blocks.pfd_charge()


def test_pump_charge_deck_delays_feedback_by_the_error():
    blocks = object.__new__(model_bench.Blocks)
    blocks.vdd = 1.8
    blocks.pump_vctrl = [0.55, 1.25]
    blocks.context = loop.LoopContext(header="header.spice", netlist="cells.spice", folder=Path("."), vdd=1.8,
                                      corner="tt")
    text = "\n".join((ROOT / "blocks" / f"{cell}.spice").read_text() for cell in ("pfd", "charge_pump", "bias_gen"))
    blocks.ports = model_bench.subcircuit_ports(text)
    deck, window = blocks.pfd_charge_deck()
    assert window == pytest.approx(4e-9)
    starts = {}
    for side in ("ref", "fb"):
        for index in range(len(PFD_CHARGE_ERRORS_NS)):
            line = next(line for line in deck.splitlines() if line.startswith(f"v{side}_e{index} "))
            starts[(side, index)] = float(line.split("pulse(")[1].split()[2].rstrip("n"))
    for index, error in enumerate(PFD_CHARGE_ERRORS_NS):
        assert starts[("fb", index)] - starts[("ref", index)] == pytest.approx(error)
    for pump in (1, 2):
        assert deck.count(f"meas tran q{pump}_e") == len(PFD_CHARGE_ERRORS_NS) * 2
    assert "xcp1_e1 up_e1 upb_e1 dn_e1 dnb_e1 out1_e1" in deck
    assert "xcp2_3_e1 up_e1 upb_e1 dn_e1 dnb_e1 out2_e1" in deck


def test_anchor_sets_the_band_frequency_at_the_timed_point():
    from hoysel.parameters import Parameters
    from hoysel.model import Loop
    parameters = Parameters.load(ROOT / "tests" / "cases" / "model_parameters.json")
    moved = loop.anchored(parameters, 3, 0.8, 812e6)
    assert Loop(moved, 100e6, 3, 0.8).f_band() == pytest.approx(812e6, rel=1e-9)
    before, after = Loop(parameters, 100e6, 3, 0.7).f_band(), Loop(moved, 100e6, 3, 0.7).f_band()
    assert after / before == pytest.approx(812e6 / Loop(parameters, 100e6, 3, 0.8).f_band(), rel=1e-9)
    assert moved.tuning_hz[2] == parameters.tuning_hz[2]
    with pytest.raises(loop.LoopError, match="anchor"):
        loop.anchored(parameters, 3, float("nan"), 812e6)


def test_untimed_band_log_passes_only_with_its_own_measure_tolerated():
    from hoysel import spice
    text = ("Error: measure  period_0  trig(TARG) : out of interval\n"
            " meas tran period_0 trig ring val=0 rise=3 td=0.0n targ ring val=0 rise=9 td=0.0n failed!\n")
    assert spice.error_lines(text, (loop.UNTIMED.format(index=r"\d+"), loop.UNTIMED_ECHO)) == []
    assert len(spice.error_lines(text, ())) == 2
    other = text + "Error: measure  level_0  trig(TARG) : out of interval\n"
    assert len(spice.error_lines(other, (loop.UNTIMED.format(index=r"\d+"), loop.UNTIMED_ECHO))) == 1


# TUNING CURVE OF THE FITTED BAND ONLY

def band_blocks(curve):
    blocks = object.__new__(model_bench.Blocks)
    blocks.vdd = 1.8
    blocks.low, blocks.high = WINDOW_MARGIN, 1.8 - WINDOW_MARGIN
    blocks.tuning_vctrl = [0.4, 0.55, 0.7833, 1.0167, 1.25]
    blocks.timed = []

    def run_rings(tag, conditions):
        for condition in conditions:
            blocks.timed.append((tag, condition.band))
            condition.result = {"hz": curve(condition.vctrl)}
    blocks.run_rings = run_rings
    return blocks


def test_band_tuning_times_only_the_fitted_band():
    blocks = band_blocks(lambda vctrl: 1.6e9 - 1e9 * vctrl)
    blocks.band_tuning(3, 0.9)
    assert sorted(set(blocks.timed)) == [("pilot", 3), ("tune", 3)]
    assert len(blocks.timed) == 2 * len(blocks.tuning_vctrl)
    assert len(blocks.tuning_hz) == BANDS
    assert all(row == blocks.tuning_hz[3] for row in blocks.tuning_hz)
    assert blocks.op_band == 3
    assert blocks.op_vctrl == pytest.approx(0.8, abs=0.01)


def test_band_tuning_without_a_crossing_keeps_the_start_level():
    blocks = band_blocks(lambda vctrl: 3e9 - 1e9 * vctrl)
    blocks.band_tuning(0, 0.95)
    assert blocks.op_band == 0 and blocks.op_vctrl == 0.95


# RING MODEL OF THE SETTLING RUN

def ring_model_parameters():
    from hoysel.parameters import Parameters
    return Parameters.load(ROOT / "tb" / "model_tt.json")


def vbn_of(vctrl):
    """A made-up static map of the bias generator: vbn falls as vctrl rises."""
    return 1.2 - 0.5 * vctrl


BIAS_MAP = [(round(0.35 + 0.01 * step, 2), vbn_of(0.35 + 0.01 * step)) for step in range(100)]


def test_ring_model_core_replaces_the_ring_and_its_dividers_only():
    core = loop.ring_model_core(ring_model_parameters(), 0, {"vbn": 5e-13, "vbp": 1.5e-13}, 1.8, 0.8, BIAS_MAP)
    instances = [line.split()[0].lower() for line in core.splitlines() if line[:1].lower() == "x"]
    assert not [name for name in instances if name.startswith(loop.RING_MODEL_REMOVED)]
    for kept in ("xpfd", "xcp1", "xcp2_0", "xcp2_3", "xcap", "xpreset", "xbias"):
        assert kept in instances
    assert "cring_vbn vbn vss 5e-13" in core and "cring_vbp vbp vss 1.5e-13" in core
    assert core.strip().splitlines()[-1].lower().startswith(".ends")


@pytest.mark.parametrize("latency", [0.0, 4.0, 6.5])
def test_ring_model_latency_outside_its_range_fails(latency):
    with pytest.raises(loop.LoopError):
        loop.ring_model_core(ring_model_parameters(), 0, {"vbn": 5e-13, "vbp": 1.5e-13}, 1.8, latency, BIAS_MAP)


@pytest.mark.parametrize("bias_map", [
    [(0.35 + 0.01 * step, 0.7) for step in range(100)],                      # vbn flat
    [(0.35 + 0.01 * step, vbn_of(1.7 - 0.01 * step)) for step in range(100)],  # vbn rising with vctrl
    [(0.35 + 0.01 * step, vbn_of(0.35 + 0.01 * step)) for step in range(40)],  # short of the model's curves
    [(0.9, 0.75)],
    [(0.35 + 0.01 * step, float("nan")) for step in range(100)],
])
def test_ring_model_refuses_a_bias_map_it_cannot_invert(bias_map):
    with pytest.raises(loop.LoopError):
        loop.ring_model_core(ring_model_parameters(), 0, {"vbn": 5e-13, "vbp": 1.5e-13}, 1.8, 0.8, bias_map)


@pytest.mark.parametrize("vctrl, control", [(0.9, 0.9), (0.9, 0.95), (1.0, 0.85)])
def test_ring_model_runs_at_the_band_frequency_from_its_latency(tmp_path, vctrl, control):
    """Known answer: with vbn held at the map's level for control and vbp at rest there, the
    feedback rises latency cycles of f_band(control) after the divider's release and every eight
    cycles after that, whatever vctrl is."""
    from hoysel.model import Loop
    parameters, latency = ring_model_parameters(), 0.8
    probe = Loop(parameters, 100e6, 0, control)
    f_band, rest = probe.f_band(control), probe.bias.rest(control)[0]
    core = loop.ring_model_core(parameters, 0, {"vbn": 5e-13, "vbp": 1.5e-13}, 1.8, latency, BIAS_MAP)
    body = [line for line in core.splitlines()
            if line.split()[:1] and line.split()[0].lower() in ("bring", "cpsi", "rpsi", "bfb", "bucontrol")]
    assert len(body) == 5
    deck = "\n".join(["ring model known answer", "vss vss 0 0", f"vctl vctrl 0 {vctrl}",
                      f"vbiasn vbn 0 {vbn_of(control):.9f}",
                      f"vbias vbp 0 {control + rest:.9f}", "vdiv div_rst_n 0 pwl(0 0 2n 0 2.1n 1.8)",
                      "rfb fb 0 1meg"] + body + [
        ".ic v(psi)=0", ".tran 10p 60n 0 10p", ".control", "run",
        "meas tran first when v(fb)=0.9 rise=1", "meas tran fifth when v(fb)=0.9 rise=5", ".endc", ".end", ""])
    (tmp_path / "known.sp").write_text(deck)
    import subprocess
    log = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = dict(re.findall(r"^(first|fifth)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert set(values) == {"first", "fifth"}, log[-2000:]
    first, fifth = float(values["first"]), float(values["fifth"])
    assert first == pytest.approx(2.05e-9 + latency / f_band, abs=3e-12)
    assert (fifth - first) / 4 == pytest.approx(8 / f_band, rel=2e-4)


# TEN CYCLES FROM LOCK

REF_PERIOD_S = 1e-6 / loop.REF_MHZ
LEAD_S = loop.IN_LOCK_LEAD_NS * 1e-9


def drifting(start_s, ratio):
    """The phase error of an open ring whose period is ratio longer than eight ring cycles
    should be, with the PFD held off, from one start."""
    return start_s + ratio * REF_PERIOD_S * np.arange(loop.IN_LOCK_CYCLES)


def correcting(start_s, time_constant=3.0, drift_s=0.0):
    """A loop that pulls the error back with some overshoot, on a ring drifting drift_s a cycle."""
    cycles = np.arange(loop.IN_LOCK_CYCLES)
    return start_s * np.exp(-cycles / time_constant) * np.cos(cycles / time_constant) + drift_s * cycles


def test_open_ring_drift_fails_from_both_starts():
    for ratio in (1e-3, -1e-3):
        passed, reason = loop.in_lock_verdict({"late": drifting(LEAD_S, ratio), "early": drifting(-LEAD_S, ratio)})
        assert not passed
        assert "not corrected" in reason
    passed, reason = loop.in_lock_verdict({"late": drifting(LEAD_S, 1e-3), "early": drifting(-LEAD_S, 1e-3)})
    assert "late start from 80.0 to 170.0 ps, not corrected" in reason
    assert "early start from -80.0 to 10.0 ps, corrected" in reason


def test_open_ring_on_frequency_fails():
    # Both decks of the tt ten cycles with the PFD held in reset, in ps. Each wanders a little
    # towards zero, which a check of the last error against the first alone passed.
    late = [79.8, 80.0, 80.0, 80.0, 79.9, 79.8, 79.7, 79.6, 79.5, 79.4]
    early = [-80.0, -79.7, -79.6, -79.6, -79.7, -79.7, -79.8, -79.8, -79.9, -79.9]
    passed, reason = loop.in_lock_verdict({"late": np.array(late) * 1e-12, "early": np.array(early) * 1e-12})
    assert not passed
    assert reason.count("not corrected") == 2


def test_shift_common_to_both_starts_fails():
    rng = np.random.default_rng(5)
    for _ in range(200):
        shared = np.cumsum(rng.normal(0.0, 15e-12, loop.IN_LOCK_CYCLES))
        shared -= shared[0]
        assert not loop.in_lock_verdict({"late": LEAD_S + shared, "early": -LEAD_S + shared})[0]


def test_loop_that_corrects_from_both_starts_passes():
    for drift in (0.0, 3e-12, -3e-12):
        passed, reason = loop.in_lock_verdict({"late": correcting(LEAD_S, drift_s=drift),
                                               "early": correcting(-LEAD_S, drift_s=drift)})
        assert passed, reason
    assert reason.count("corrected") == 2


def test_half_the_start_is_the_most_that_may_be_left():
    late = correcting(LEAD_S)
    early = np.linspace(-LEAD_S, loop.IN_LOCK_KEPT * LEAD_S, loop.IN_LOCK_CYCLES)
    assert loop.in_lock_verdict({"late": late, "early": early})[0]
    early[-1] = -loop.IN_LOCK_KEPT * LEAD_S
    assert loop.in_lock_verdict({"late": late, "early": early})[0]
    for left in (0.55, -0.55, 1.1):
        early[-1] = left * LEAD_S
        passed, reason = loop.in_lock_verdict({"late": late, "early": early})
        assert not passed and f"early start from -80.0 to {left * 80:.1f} ps, not corrected" in reason


def test_one_start_corrected_and_the_other_not_fails():
    passed, reason = loop.in_lock_verdict({"late": correcting(LEAD_S), "early": drifting(-LEAD_S, -5e-4)})
    assert not passed
    assert "late start" in reason and "early start from -80.0 to -125.0 ps, not corrected" in reason
    passed, _ = loop.in_lock_verdict({"late": drifting(LEAD_S, 0.0), "early": correcting(-LEAD_S)})
    assert not passed


def test_starts_on_the_wrong_side_fail():
    late, early = correcting(LEAD_S), correcting(-LEAD_S)
    passed, reason = loop.in_lock_verdict({"late": early, "early": late})
    assert not passed and "late start from -80.0" in reason and "not 40 ps or more late" in reason
    passed, reason = loop.in_lock_verdict({"late": correcting(0.3 * LEAD_S), "early": early})
    assert not passed and "not 40 ps or more late" in reason


def test_late_start_puts_the_reference_before_the_feedback_edge():
    starts = dict(loop.IN_LOCK_STARTS)
    assert starts == {"late": 1, "early": -1}
    assert loop.in_lock_first_ns(40.0, starts["late"]) == pytest.approx(40.0 - loop.IN_LOCK_LEAD_NS)
    assert loop.in_lock_first_ns(40.0, starts["early"]) == pytest.approx(40.0 + loop.IN_LOCK_LEAD_NS)


@pytest.mark.parametrize("late", [
    correcting(LEAD_S)[:-1],                                   # a cycle short
    np.append(correcting(LEAD_S), 0.0),                        # a cycle long
    np.where(np.arange(loop.IN_LOCK_CYCLES) == 4, np.nan, correcting(LEAD_S)),
    correcting(LEAD_S) * 1e12,                                 # in ps, not s
    np.vstack([correcting(LEAD_S)] * 2),
    ["80p"] * loop.IN_LOCK_CYCLES,
    None,
    [],
])
def test_short_or_garbled_trajectory_fails(late):
    passed, reason = loop.in_lock_verdict({"late": late, "early": correcting(-LEAD_S)})
    assert not passed
    assert reason.startswith("late start:")


@pytest.mark.parametrize("trajectories", [
    {"late": correcting(LEAD_S)},
    {"late": correcting(LEAD_S), "early": correcting(-LEAD_S), "middle": correcting(LEAD_S)},
    [correcting(LEAD_S), correcting(-LEAD_S)],
    None,
])
def test_missing_start_fails(trajectories):
    passed, reason = loop.in_lock_verdict(trajectories)
    assert not passed and "late and early starts" in reason


def test_unreadable_ten_cycle_waveform_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no readable waveform"):
        loop.in_lock_cycles(tmp_path / "loop.dat", 1.8, "late")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0\n1e-9 0.5 oops\n")
    with pytest.raises(loop.LoopError, match="no readable waveform"):
        loop.in_lock_cycles(garbled, 1.8, "late")
