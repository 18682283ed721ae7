import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def vco():
    saved = dict(os.environ)
    os.environ.update({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                       "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.8"})
    try:
        spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        os.environ.clear()
        os.environ.update(saved)
    return module


PORTS = "vbn vbp band0 band1 band2 outp0 outp1 outp2 outp3 outp4 outn0 outn1 outn2 outn3 outn4 vdd vss"

SCHEMATIC = """
.subckt delay_cell inp inn outp outn vbn vbp vdd vss
xpair_n outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 $ pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=16
xbias_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=8
.ends delay_cell
.subckt vco %s
xstage0 outn1 outp1 outp0 outn0 vbn vbp vdd vss delay_cell
xstage1 outp0 outn0 outp1
+ outn1 vbn vbp vdd vss delay_cell
.ends vco
.subckt bias_gen vctrl pd vbn vbp vdd vss
xrep_tail rep_src vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5
.ends bias_gen
""" % PORTS

EXTRACTED = """
.subckt vco %s
X2 xstage0_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=16
X6 vss vbn xstage0_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
X7 vss vbn xstage1_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=16
X9 xband0_sw1_p band0 vss vss sky130_fd_pr__nfet_01v8 w=1.57 l=0.15
X25 xstage0_tail outp4 outp0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends vco
""" % PORTS


# TAIL DEVICES

def test_schematic_tails_are_found_through_the_hierarchy(vco):
    tails = vco.tail_devices(SCHEMATIC)
    assert tails == [("xvco.xstage0.xtail", "xvco.xstage0.tail", "vss"),
                     ("xvco.xstage1.xtail", "xvco.xstage1.tail", "vss")]


def test_extracted_fingers_in_either_orientation_are_one_tail(vco):
    tails = vco.tail_devices(EXTRACTED)
    assert [device for device, _, _ in tails] == ["xvco.x2", "xvco.x7"]
    assert {tails[1][1], tails[1][2]} == {"vss", "xvco.xstage1_tail"}


def test_tail_margin_reads_the_devices_own_vdsat(vco):
    lines = vco.tail_vectors([("xvco.x2", "xvco.xstage0_tail", "vss")])
    assert lines == ["let tail_margin0 = abs(v(xvco.xstage0_tail) - v(vss))"
                     " - @m.xvco.x2.msky130_fd_pr__nfet_01v8[vdsat]"]


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("xtail tail vbn", "xtail tail vbp"),
    SCHEMATIC.replace(".subckt vco", ".subckt ring"),
    SCHEMATIC.replace("outn4 vdd vss\n", "outn4 vdd\n"),
])
def test_netlist_without_tails_fails(vco, text):
    with pytest.raises(RuntimeError):
        vco.tail_devices(text)


def test_worst_tail_margin_is_the_smallest_in_either_order(vco):
    assert vco.worst_tail_margin("TAIL 3 0.12 -0.04 0.2\n", 3, 3) == pytest.approx(-0.04)
    assert vco.worst_tail_margin("TAIL 3 0.2 0.12 -0.04\n", 3, 3) == pytest.approx(-0.04)
    assert vco.worst_tail_margin("TAIL 2 0.5\nTAIL 3 0.07 0.09\n", 3, 2) == pytest.approx(0.07)


@pytest.mark.parametrize("text", [
    "",
    "TAIL 3 0.1 0.2\n",
    "TAIL 3 0.1 tail1_3 0.2\n",
    "TAIL 3 0.1 nan 0.2\n",
    "TAIL 3 0.1 0.2 0.3\nTAIL 3 0.1 0.2 0.3\n",
])
def test_missing_or_garbled_tail_margin_fails(vco, text):
    with pytest.raises(RuntimeError):
        vco.worst_tail_margin(text, 3, 3)


# DUTY OF CLK_OUT

def write_clock(path, duty, period=1.25e-9, periods=12.4, delay=0.3e-9):
    time = np.linspace(0, periods * period, 12001)
    phase = ((time - delay) / period) % 1.0
    value = np.where(phase < duty, 1.8, 0.0)
    value[time < delay] = 0.0
    np.savetxt(path, np.column_stack([time, value]))
    return path


def test_duty_of_a_known_clock(vco, tmp_path):
    assert vco.clock_duty_pct(write_clock(tmp_path / "a.txt", 0.3), 0.0) == pytest.approx(30.0, abs=0.2)
    assert vco.clock_duty_pct(write_clock(tmp_path / "b.txt", 0.7), 0.0) == pytest.approx(70.0, abs=0.2)


def test_duty_is_read_from_the_start(vco, tmp_path):
    path = tmp_path / "c.txt"
    time = np.linspace(0, 20e-9, 20001)
    value = np.where((time % 1e-9) < np.where(time < 10e-9, 0.2e-9, 0.6e-9), 1.8, 0.0)
    np.savetxt(path, np.column_stack([time, value]))
    assert vco.clock_duty_pct(path, 10.05e-9) == pytest.approx(60.0, abs=0.3)


def test_missing_or_flat_clock_fails(vco, tmp_path):
    with pytest.raises(RuntimeError):
        vco.clock_duty_pct(tmp_path / "none.txt", 0.0)
    flat = tmp_path / "flat.txt"
    np.savetxt(flat, np.column_stack([np.linspace(0, 1e-8, 100), np.full(100, 1.8)]))
    with pytest.raises(RuntimeError):
        vco.clock_duty_pct(flat, 0.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.0\n1e-9 abc\n")
    with pytest.raises(RuntimeError):
        vco.clock_duty_pct(garbled, 0.0)
