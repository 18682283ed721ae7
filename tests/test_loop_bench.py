import importlib.util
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


def test_reference_step_delays_edges_from_the_step_cycle():
    edges = loop.reference_edges(1.5e-9)
    first = loop.CLOSE_EDGE + 1 + loop.STEP_CYCLE
    assert np.allclose(np.diff(edges)[:first - 1], 10.0)
    assert edges[first] - edges[first - 1] == pytest.approx(11.5)


def test_nearest_pairing_keeps_an_early_feedback_edge_in_its_cycle():
    ref = np.array([10e-9, 20e-9, 30e-9])
    fb = ref - 1e-9
    assert np.allclose(loop.nearest_errors(ref, fb), -1e-9)


# BAND SEARCH WITH A RING TOO SLOW TO TIME

def fake_open_loop(bands):
    def run(context, cells_file, name, points, settle_ns=0.0, slow_bound=False):
        results = []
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
    code, level, measured, _ = search(monkeypatch, tmp_path, bands)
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
    monkeypatch.setattr(loop, "run_ngspice", lambda folder, name, deck, tolerated=None: (text, 1.0))
    context = loop.LoopContext(header="header.spice", netlist="cells.spice", folder=tmp_path,
                               vdd=1.8, corner="tt")
    results, _ = loop.open_loop(context, tmp_path / "cells.spice", "band.sp", [(4, 0.9), (1, 0.9), (7, 0.9)],
                                slow_bound=True)
    assert results[0] is None and results[1] == pytest.approx(800.0) and results[2] is None
    with pytest.raises(loop.LoopError, match="gave no output frequency"):
        loop.open_loop(context, tmp_path / "cells.spice", "band.sp", [(4, 0.9), (1, 0.9)])
