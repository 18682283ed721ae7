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
