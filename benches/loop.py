#!/usr/bin/env python3

import csv
import dataclasses
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoysel import spice  # noqa: E402
from hoysel.measure import (  # noqa: E402
    MeasurementError, crossings, hold_phase, phase_errors, settling_cycle, strictly_increasing)

BLOCKS = ["pfd", "charge_pump", "loop_cap", "bias_gen", "vco", "d2s", "tspc_div8", "out_buffer", "preset"]
REF_MHZ = 100.0
TARGET_MHZ = 8 * REF_MHZ
HOLD_CYCLES = 20
STEP_CYCLE = int(os.environ.get("HOYSEL_LOOP_STEP_CYCLE", "40"))  # the first step
STEP_CYCLES = 20                # cycles that each step's response covers
FIT_NS = 20.0
# The open ring creeps up by about 0.3% over its first 50 ns at ss_hot, so the level fit times
# it only after this settling time.
SETTLE_NS = 30.0
UNTIMED_MHZ = 10 / FIT_NS * 1e3  # a ring without nine rises in the window runs below this
UNTIMED = r"measure\s+period_{index}\s+trig\((?:TRIG|TARG)\)\s*:\s*out of interval"
UNTIMED_ECHO = r"^\s*meas tran period_\d+ .* failed!"  # ngspice's second line for the same measure
DIV_RELEASE_NS = 2.0
FIT_STEP_V = 0.05
WINDOW_V = 0.55

# PHASE STEPS
# The reference is delayed, so the feedback edge comes first and the PFD gives a DN pulse as
# long as the step. Pump 2 stays linear for DN pulses up to about 0.7 ns. One deck carries both
# steps, each followed by STEP_CYCLES cycles, and a twin deck runs without a step. Each response
# is the stepped trajectory less the twin's, so the acquisition's tail, which has not died by the
# first step, drops out of the comparison.
STEPS = [("small", 200e-12, STEP_CYCLE), ("large", 1500e-12, STEP_CYCLE + STEP_CYCLES)]
CYCLES = STEP_CYCLE + len(STEPS) * STEP_CYCLES
DECKS = [("stepped", tuple((size, cycle) for _, size, cycle in STEPS), "lock.csv"),
         ("twin", (), "twin.csv")]
ACQUISITION_CYCLES = 50         # cycles from the PFD's release that the acquisition figure covers

# CLOSING SEQUENCE
REF_START_NS = 5.0
CLOSE_EDGE = 1                  # reference edge that releases the divider
CLOCK_TO_Q_NS = 0.1
EDGE_NS = 0.08

# SIMULATOR SETTINGS
# reltol 1e-3 kept the held phase error within 0.6 ps and both step trajectories within 0.9 ps
# of reltol 1e-4 at tt, and took about a quarter less time, although the shared machine's load
# moves the time as much. The 10 ps maximum step stays: at 25 ps the ring ran differently
# enough to move the locked vctrl by 0.44 mV and the held error by 19 ps.
SIM_OPTIONS = "method=trap reltol=1e-3"
TRAN_STEP_PS = 10
MAX_STEP_PS = 10

# BENCH NODES FOR THE CORE'S PORTS
PORT_NODES = {
    "ref": "ref", "pd": "pd", "rst_n": "rst_n", "hold": "hold",
    "band0": "band0", "band1": "band1", "band2": "band2",
    "preset0": "preset0", "preset1": "preset1",
    "div_rst_n": "div_rst_n", "clk_out": "clk_out", "fb": "fb",
    "wide": "wide", "outside": "outside",
    "vdd": "vdd", "vss": "0",
}
TIED_LOW = ["pd", "hold", "preset0", "preset1"]


class LoopError(RuntimeError):
    """A loop run that can't give its figures."""


@dataclass
class LoopContext:
    header: str
    netlist: str
    folder: Path
    vdd: float
    corner: str
    temp: float = 25.0
    behavioural: tuple = ()
    div_release_ns: float = math.nan  # the checked level's divider release (CLOSE_EDGE) and
    first_fb_ns: float = math.nan     # first feedback rise after it, from the fit


@dataclass
class LoopRun:
    name: str
    steps: tuple                # (size, cycle) of each reference delay, in the order applied
    seconds: float              # CPU time of the simulator
    stop_ns: float
    cycles: np.ndarray          # reference edges from cycle 0, the first after the PFD's release
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    divider_release_s: float
    pfd_release_s: float
    errors: np.ndarray          # phase error at each cycle, nearest feedback edge
    vctrl: np.ndarray
    vbp: np.ndarray
    hold_s: float
    out_mhz: float
    analog_mw: float
    vctrl_locked_v: float


def subcircuits(text):
    """Map of subcircuit name to its text, for a netlist of top-level subcircuits."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def netlist(signoff_netlist, behavioural):
    text = Path(signoff_netlist).read_text()
    cells = subcircuits(text)
    missing = [name for name in BLOCKS if name not in cells and name not in behavioural]
    if missing:
        raise LoopError(f"cells missing from the netlist: {', '.join(missing)}")
    parts = [body for name, body in cells.items() if name not in behavioural]
    for name in behavioural:
        parts.append((ROOT / "benches" / "behavioural" / f"{name}.spice").read_text())
    parts.append((ROOT / "blocks" / "pll_core.spice").read_text())
    return "\n".join(parts)


# CORE INSTANCE

def core_ports(path=ROOT / "blocks" / "pll_core.spice"):
    """Port names of pll_core in order, continuation lines joined."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "pll_core":
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word.lower() for word in words[2:] if "=" not in word]
    raise LoopError(f"{path} has no .subckt pll_core line")


def core_instance(ports):
    """Instance line of pll_core and the sources that hold its unused inputs low."""
    unknown = [port for port in ports if port not in PORT_NODES]
    if unknown:
        raise LoopError(f"pll_core port(s) the loop bench doesn't know: {', '.join(unknown)}")
    nodes = [PORT_NODES[port] for port in ports]
    ties = [f"vtie_{port} {PORT_NODES[port]} 0 0" for port in TIED_LOW if port in ports]
    return "xcore " + " ".join(nodes) + " pll_core", "\n".join(ties)


def common(context, cells_file):
    vdd = context.vdd
    return f"""* header and cells
.include {context.header}
.include {cells_file}
.option {SIM_OPTIONS}

* SUPPLY AND DRIVERS
vdd vdd 0 {vdd}
.subckt ref_driver in out vdd
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ref_driver
"""


def open_loop(context, cells_file, name, points, settle_ns=0.0, slow_bound=False, first_fb=None):
    """Output frequency of the open loop at each (code, vctrl) point.

    The PFD is held in reset, so the pumps rest and vctrl stays where loop_cap holds it,
    as in the band search of the control logic. With slow_bound, a ring too slow to give its
    nine rises inside the window reads as None, a frequency below UNTIMED_MHZ. first_fb, a
    list, if given, collects for each point the divider's release, its first feedback rise and
    the first feedback rise after IN_LOCK_FROM_NS (ns), with the divider released as the
    closed-loop decks release it (CLOSE_EDGE).
    """
    vdd = context.vdd
    period = 1e3 / REF_MHZ
    instance, ties = core_instance(core_ports())
    close_ns = divider_close_ns()
    steps = []
    for index, (code, level) in enumerate(points):
        steps += [f"alterparam code = {code}", f"alterparam level = {level:.4f}", "reset", "run",
                  "let ring = v(xcore.p0) - v(xcore.n0)",
                  f"meas tran period_{index} trig ring val=0 rise=3 td={settle_ns}n"
                  f" targ ring val=0 rise=9 td={settle_ns}n"]
        if first_fb is not None:
            steps += [f"meas tran div_release_{index} when v(div_rst_n)={vdd / 2:.4f} rise=1",
                      f"meas tran fb_first_{index} when v(fb)={vdd / 2:.4f} rise=1 td={close_ns:.4f}n",
                      f"meas tran fb_settled_{index} when v(fb)={vdd / 2:.4f} rise=1 td={IN_LOCK_FROM_NS}n"]
    control = "\n".join(steps) + "\n"
    if first_fb is None:
        divider = f"vdiv div_rst_n 0 pwl(0 0 {DIV_RELEASE_NS}n 0 {DIV_RELEASE_NS + 0.1}n {vdd})"
    else:
        divider = (f"vdivsrc div_in 0 {rise_pwl(close_ns, vdd)}\n"
                   "xdivdrv div_in div_rst_n vdd ref_driver")
    deck = common(context, cells_file) + f"""
.param code=0 level={vdd / 2}
vb0 band0 0 {{vdd * (code - 2 * floor(code / 2))}}
vb1 band1 0 {{vdd * (floor(code / 2) - 2 * floor(code / 4))}}
vb2 band2 0 {{vdd * floor(code / 4)}}
{ties}
vrst rst_n 0 0
{divider}
vsrc ref_in 0 pulse(0 {vdd} 100n 80p 80p {period / 2 - 0.08}n {period}n)
xdrv ref_in ref vdd ref_driver
{instance}
cload clk_out 0 50f
.ic v(xcore.vctrl)={{level}} v(xcore.p0)={vdd} v(xcore.n0)={{level}}
.save v(xcore.p0) v(xcore.n0) v(fb) v(div_rst_n)
.tran 10p {FIT_NS + settle_ns}n

.control
{control}.endc
.end
"""
    stem = Path(name).stem
    allowed = (UNTIMED.format(index=r"\d+"), UNTIMED_ECHO) if slow_bound else ()
    run = spice.run(context.folder / stem, stem, deck, allowed)
    text, elapsed = run.log, run.cpu_seconds
    results = []
    for index in range(len(points)):
        match = re.search(rf"^period_{index}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if match:
            results.append(6 / float(match.group(1)) / 1e6)
        elif slow_bound and re.search(UNTIMED.format(index=index), text):
            results.append(None)
        else:
            raise LoopError(f"{name}: point {points[index]} gave no output frequency")
        if first_fb is not None:
            times = [re.search(rf"^{what}_{index}\s*=\s*([-+0-9.eE]+)", text, re.M)
                     for what in ("div_release", "fb_first", "fb_settled")]
            if not all(times):
                raise LoopError(f"{name}: point {points[index]} gave no divider release or feedback edge")
            first_fb.append(tuple(float(match.group(1)) * 1e9 for match in times))
    return results, elapsed


# CLOSED LOOP

def nearest_errors(ref_edges, fb_edges):
    """Feedback minus reference time, each reference edge paired with its nearest feedback edge.

    Unlike wrapped_errors this keeps the pairing when the feedback edge comes first, so that
    the transistor and model trajectories line up cycle by cycle.
    """
    position = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(position - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(position, 0, fb_edges.size - 1)]
    return np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before) - ref_edges


def reference_edges(steps):
    """Rising edges of the reference source (ns), each (size, cycle) step delaying every edge
    from its cycle on."""
    period = 1e3 / REF_MHZ
    first_cycle = CLOSE_EDGE + 1
    count = first_cycle + CYCLES + 1
    edges = REF_START_NS + period * np.arange(count)
    for size, cycle in steps:
        edges[first_cycle + cycle:] += size * 1e9
    return edges


def delay_at(steps, cycle):
    """Total reference delay at a cycle, in seconds."""
    return sum(size for size, start in steps if cycle >= start)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in points) + ")"


def clock_pwl(edges, vdd):
    """A reference clock rising at each edge (ns), high for half a period."""
    half = 1e3 / REF_MHZ / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE_NS, vdd), (edge + half, vdd), (edge + half + EDGE_NS, 0.0)]
    return pwl(points)


def rise_pwl(at_ns, vdd):
    return pwl([(0, 0), (at_ns, 0), (at_ns + EDGE_NS, vdd)])


def divider_close_ns():
    """The divider's release source, a clock-to-q after reference edge CLOSE_EDGE."""
    return REF_START_NS + CLOSE_EDGE * 1e3 / REF_MHZ + CLOCK_TO_Q_NS


def closed_loop_deck(context, cells_file, start_level, code, steps, ring_model=False):
    """The closed loop from the preset, on the transistor core or, with ring_model, on the core
    whose ring and dividers are the fitted ring model (ring_model_core)."""
    vdd = context.vdd
    period = 1e3 / REF_MHZ
    edges = reference_edges(steps)
    close_ns = divider_close_ns()
    enable_ns = edges[CLOSE_EDGE] + period / 2 + CLOCK_TO_Q_NS
    stop = edges[-1] + period / 2
    bits = [vdd * ((code >> bit) & 1) for bit in range(3)]
    instance, ties = core_instance(core_ports())
    max_step = RING_MODEL_MAX_STEP_PS if ring_model else MAX_STEP_PS
    tran = f".tran {TRAN_STEP_PS}p {stop:.3f}n" + (f" 0 {max_step}p" if max_step else "")
    if ring_model:
        initial = f".ic v(xcore.vctrl)={start_level:.4f} v(xcore.psi)=0"
    else:
        initial = f".ic v(xcore.vctrl)={start_level:.4f} v(xcore.p0)={vdd} v(xcore.n0)={start_level:.4f}"
    deck = common(context, cells_file) + f"""
* LOOP FROM THE PRESET
vb0 band0 0 {bits[0]}
vb1 band1 0 {bits[1]}
vb2 band2 0 {bits[2]}
{ties}

* REFERENCE AND RELEASES
* The logic's release flops are stood in for by sources that switch a clock-to-q after the
* reference source's edges, through the same inverters as the reference: the divider on a
* rising edge and the PFD on the falling edge after it.
vsrc ref_in 0 {clock_pwl(edges, vdd)}
xdrv ref_in ref vdd ref_driver
vdivsrc div_in 0 {rise_pwl(close_ns, vdd)}
xdivdrv div_in div_rst_n vdd ref_driver
vrstsrc rst_in 0 {rise_pwl(enable_ns, vdd)}
xrstdrv rst_in rst_n vdd ref_driver

{instance}
cload clk_out 0 50f
{initial}
.save v(ref) v(fb) v(xcore.vctrl) v(xcore.vbp) v(clk_out) i(vdd) v(div_rst_n) v(rst_n)
{tran}

.control
run
wrdata loop.dat v(ref) v(fb) v(xcore.vctrl) v(xcore.vbp) v(clk_out) i(vdd) v(div_rst_n) v(rst_n)
.endc
.end
"""
    return deck, stop


def closed_loop(context, cells_file, start_level, code, name, steps, ring_model=False):
    folder = context.folder / f"run_{name}"
    deck, stop = closed_loop_deck(context, cells_file, start_level, code, steps, ring_model)
    run = spice.run(folder / "loop", "loop", deck)
    return read_run(folder / "loop" / "loop.dat", context.vdd, name, steps, run.cpu_seconds, stop, ring_model)


def read_run(data_file, vdd, name, steps, seconds=0.0, stop_ns=0.0, ring_model=False):
    if not Path(data_file).exists():
        raise LoopError(f"run {name} wrote no waveform")
    try:
        data = np.loadtxt(data_file, ndmin=2)
    except ValueError as error:
        raise LoopError(f"the waveform of run {name} is malformed: {error}") from None
    if data.ndim != 2 or data.shape[1] < 16:
        raise LoopError(f"the waveform of run {name} is malformed")
    return analyse(data, vdd, name, steps, seconds, stop_ns, ring_model)


def analyse(data, vdd, name, steps, seconds, stop_ns, ring_model=False):
    """A closed-loop run's trajectory and hold figure. A run on the ring model has no clk_out,
    so its output frequency is eight times the feedback's over the hold window, and its power
    leaves out the ring and the dividers."""
    t, ref, fb, vctrl, vbp, clk_out, supply, divider, reset = strictly_increasing(
        *(data[:, column] for column in (0, 1, 3, 5, 7, 9, 11, 13, 15)))
    period = 1e-6 / REF_MHZ
    try:
        ref_edges = crossings(t, ref, vdd / 2)
        fb_edges = crossings(t, fb, vdd / 2)
        out_edges = None if ring_model else crossings(t, clk_out, vdd / 2)
        divider_release = crossings(t, divider, vdd / 2)
        pfd_release = crossings(t, reset, vdd / 2)
        if divider_release.size != 1 or pfd_release.size != 1:
            raise MeasurementError("the divider or the PFD was not released exactly once")
        fb_edges = fb_edges[fb_edges > divider_release[0]]
        cycles = ref_edges[ref_edges > pfd_release[0]]
        if cycles.size < CYCLES:
            raise MeasurementError(f"{cycles.size} reference cycles, {CYCLES} needed")
        cycles = cycles[:CYCLES]
        window = cycles[STEP_CYCLE - HOLD_CYCLES:STEP_CYCLE]
        in_window = fb_edges[(fb_edges > window[0] - period / 2) & (fb_edges < window[-1] + period / 2)]
        if in_window.size != HOLD_CYCLES:
            raise MeasurementError(f"{in_window.size} feedback edges against {HOLD_CYCLES} reference edges in the hold window")
        held = hold_phase(phase_errors(window, fb_edges, period), HOLD_CYCLES)
        phase_errors(cycles[STEP_CYCLE:], fb_edges, period)
        errors = nearest_errors(cycles, fb_edges)
        if ring_model:
            out_mhz = 8 * (in_window.size - 1) / (in_window[-1] - in_window[0]) / 1e6
        else:
            out_held = out_edges[(out_edges > window[0]) & (out_edges < window[-1])]
            out_mhz = (out_held.size - 1) / (out_held[-1] - out_held[0]) / 1e6
    except MeasurementError as error:
        raise LoopError(f"run {name}: {error}") from None

    rows = np.minimum(np.searchsorted(t, cycles), t.size - 1)
    # The supply source's current is negative while it delivers power. The bench's drivers are
    # on the same supply and are counted too, a few microwatts.
    in_hold = (t >= window[0]) & (t <= window[-1])
    span = t[in_hold][-1] - t[in_hold][0]
    analog_mw = -np.trapezoid(supply[in_hold], t[in_hold]) / span * vdd * 1e3
    return LoopRun(name=name, steps=tuple(steps), seconds=seconds, stop_ns=stop_ns, cycles=cycles,
                   ref_edges=ref_edges, fb_edges=fb_edges, divider_release_s=float(divider_release[0]),
                   pfd_release_s=float(pfd_release[0]), errors=errors, vctrl=vctrl[rows], vbp=vbp[rows],
                   hold_s=held, out_mhz=out_mhz, analog_mw=analog_mw,
                   vctrl_locked_v=float(np.mean(vctrl[in_hold])))


def write_trajectory(run, path, model=None):
    columns = ["cycle", "time_ns", "phase_error_ps", "vctrl_v", "vbp_v", "step_ps"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns + (["model_phase_error_ps"] if model is not None else []))
        for index, edge in enumerate(run.cycles):
            step = delay_at(run.steps, index)
            row = [index, f"{edge * 1e9:.4f}", f"{run.errors[index] * 1e12:.2f}",
                   f"{run.vctrl[index]:.5f}", f"{run.vbp[index]:.5f}", f"{step * 1e12:.0f}"]
            writer.writerow(row + ([f"{model[index] * 1e12:.2f}"] if model is not None else []))


# MODEL COMPARISON

def step_response(stepped, twin, cycle):
    """Phase error of a stepped trajectory less that of its twin without a step, over the
    STEP_CYCLES cycles from a step's cycle."""
    end = cycle + STEP_CYCLES
    stepped, twin = np.asarray(stepped, dtype=float), np.asarray(twin, dtype=float)
    if stepped.size < end or twin.size < end:
        raise LoopError(f"a trajectory ends before cycle {end}")
    return stepped[cycle:end] - twin[cycle:end]


def step_agreement(transistor, model, step_s):
    """RMS difference of the model's and the transistors' step responses over the transistors'
    RMS response, and their largest difference over the step, both in percent."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise LoopError("the model's and the transistors' step responses differ in length")
    scale = np.sqrt(np.mean(transistor ** 2))
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)) or scale == 0 or step_s <= 0:
        raise LoopError("a step response is empty or not finite")
    difference = transistor - model
    rms = float(np.sqrt(np.mean(difference ** 2)) / scale) * 100
    peak = float(np.max(np.abs(difference))) / step_s * 100
    return rms, peak


def acquisition_difference(transistor, model, cycles=ACQUISITION_CYCLES):
    """RMS difference of two phase-error trajectories over their first cycles, in seconds."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size < cycles or model.size < cycles:
        raise LoopError(f"a trajectory holds fewer than {cycles} cycles")
    difference = transistor[:cycles] - model[:cycles]
    if not np.all(np.isfinite(difference)):
        raise LoopError("a trajectory is not finite over the acquisition")
    return float(np.sqrt(np.mean(difference ** 2)))


def model_errors(run, parameters, code, start_level):
    """The model's phase error at each cycle of a run, its first feedback edge after the PFD's
    release placed on the transistors' own.

    The ring runs fast for its first few nanoseconds after the .ic, by 58 ps over the first
    divider period at tt, which the model does not follow, so the model starts from the first
    feedback edge that the PFD compares.
    """
    from hoysel.model import trajectory
    compared = run.fb_edges[run.fb_edges > run.pfd_release_s]
    if compared.size == 0:
        raise LoopError(f"run {run.name}: no feedback edge after the PFD's release")
    _, model_fb, _ = trajectory(parameters, REF_MHZ * 1e6, code, start_level, run.ref_edges,
                                run.divider_release_s, run.pfd_release_s, first_fb_s=float(compared[0]))
    return nearest_errors(run.cycles, np.asarray(model_fb, dtype=float))


# BAND AND LEVEL FIT

def fit_start(context, cells_file):
    """Band code and start level for 800 MHz, the band frequencies that the search measured, the
    simulator's CPU seconds and the last timed point (vctrl, MHz)."""
    vdd = context.vdd
    preset = round(vdd / 2, 3)

    # BAND SEARCH AT THE PRESET
    # Successive approximation as the control logic does it: the slowest band still at or
    # above the target, then the nearer of it and the next slower band. Each band is timed when
    # the search first reads it, because timing bands 2 and 6 beside band 4 left one of them
    # unread.
    measured = {}
    seconds = 0.0

    def preset_frequency(trial):
        nonlocal seconds
        if trial not in measured:
            (measured[trial],), elapsed = open_loop(context, cells_file, f"band_{trial}.sp", [(trial, preset)],
                                                    slow_bound=True)
            seconds += elapsed
        return measured[trial]

    def distance(trial):
        # An untimed band is at least this far below the target
        frequency = preset_frequency(trial)
        return TARGET_MHZ - UNTIMED_MHZ if frequency is None else abs(frequency - TARGET_MHZ)

    code = 0
    for bit in (4, 2, 1):
        frequency = preset_frequency(code | bit)
        if frequency is not None and frequency >= TARGET_MHZ:
            code |= bit
    if preset_frequency(code) is None:
        raise LoopError(f"band {code}: too slow to time at the preset, below {UNTIMED_MHZ:.0f} MHz")
    if code < 7 and distance(code + 1) < distance(code):
        if preset_frequency(code + 1) is None:
            raise LoopError(f"band {code + 1}: too slow to time, and it may be nearer {TARGET_MHZ:.0f} MHz")
        code += 1

    # PRESET LEVEL FOR 800 MHZ IN THAT BAND
    # A secant from two levels around the preset, then one more step from the level it gives,
    # so that the loop starts within a fraction of a percent of 800 MHz.
    levels = [preset - FIT_STEP_V, preset + FIT_STEP_V]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(open_loop, context, cells_file, f"level_fit_{side}.sp", [(code, level)],
                               settle_ns=SETTLE_NS) for side, level in zip(("low", "high"), levels)]
        (f_low,), low_seconds = futures[0].result()
        (f_high,), high_seconds = futures[1].result()
    seconds += low_seconds + high_seconds
    if f_low <= f_high:
        raise LoopError(f"band {code}: frequency does not fall as vctrl rises ({f_low:.1f}, {f_high:.1f} MHz)")
    slope = (f_high - f_low) / (levels[1] - levels[0])
    guess = round(min(max(levels[0] + (TARGET_MHZ - f_low) / slope, WINDOW_V), vdd - WINDOW_V), 4)
    first_fb = []
    (f_guess,), elapsed = open_loop(context, cells_file, "level_check.sp", [(code, guess)],
                                    settle_ns=SETTLE_NS, first_fb=first_fb)
    seconds += elapsed
    start_level = min(max(guess + (TARGET_MHZ - f_guess) / slope, WINDOW_V), vdd - WINDOW_V)
    context.div_release_ns, context.first_fb_ns, _ = first_fb[0]
    return code, start_level, measured, seconds, (guess, f_guess)


# SETTLING RUN ON THE RING MODEL, AND TEN CYCLES ON TRANSISTORS
# The transistor loop took 58 to 65 CPU minutes a corner, so the bench runs the two runs that the
# specification allows in its place: the settling run with the ring and dividers as the model's
# ring fitted at the corner, and ten reference cycles of the transistor loop from lock.
# HOYSEL_LOOP_FULL=1 still runs the transistor loop.
RING_MODEL_REMOVED = ("xvco", "xd2s", "xdiv", "xout", "xdummy")   # pll_core instances replaced
RING_MODEL_POINTS = 81          # samples of each model curve
RING_MODEL_MAX_STEP_PS = 10     # as the transistor decks; 20 ps moved the 200 ps step's figure by 1.5 points
FB_SHARPNESS = 200              # 2% to 98% of the feedback edge in 0.025 ring cycles
RELEASE_SHARPNESS_PER_V = 40
LOAD_HZ = 10e6                  # the ring's gate load is read far below its channels' corner
BIAS_MAP_STEP_V = 0.01          # vctrl step of the bias generator's static map
BIAS_MAP_FROM_V = 0.35          # below the clamp floor (0.40 V), where the model's curves begin
IN_LOCK_CYCLES = 10
IN_LOCK_LEAD_NS = 0.08          # the reference's offset from the feedback edge it should meet
IN_LOCK_FROM_NS = 35.0          # the open ring runs up to 1% fast for about 25 ns after its start
# Each start with the sign of its first phase error. The late start places the reference before
# the feedback edge, so the feedback comes late and the error is positive.
IN_LOCK_STARTS = (("late", 1), ("early", -1))
IN_LOCK_KEPT = 0.5              # most of its first error that a start's last error may keep


def ring_model_core(parameters, code, loads, vdd, latency_cycles, bias_map, path=ROOT / "blocks" / "pll_core.spice"):
    """pll_core with its ring, converters and divider replaced by the fitted ring model.

    The PFD, pumps, loop_cap, preset and bias generator stay transistors. The ring reads its
    control from vbn, as the transistor ring does: u is the vctrl at which the bias generator's
    static map (bias_map, pairs of vctrl and vbn at the corner) gives the present vbn, so the
    generator's lag from vctrl to vbn stays on the transistor side. The ring's phase integrates
    f_band(u) - K_p seen(vbp - u - rest(u)), the model's own frequency with u for vctrl, from the
    divider's release, and the feedback rises latency_cycles (0 to 4) after the release and
    every eighth cycle after that. With vbn at its static level u is vctrl and the frequency is
    the model's. The ring's gates stay on vbn and vbp as the capacitance in loads (ring_loads).
    """
    if not 0.05 < latency_cycles < 3.95:
        raise LoopError(f"a divider latency of {latency_cycles:.2f} ring cycles is outside the ring model's 0 to 4")
    low, high = parameters.tuning_vctrl_v[0], parameters.tuning_vctrl_v[-1]
    pairs = sorted((float(vbn), float(vctrl)) for vctrl, vbn in bias_map
                   if low - 2 * BIAS_MAP_STEP_V <= float(vctrl) <= high + 2 * BIAS_MAP_STEP_V)
    if len(pairs) < 2 or not all(math.isfinite(value) for pair in pairs for value in pair):
        raise LoopError("the bias map needs two or more finite points")
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])) or any(b[1] >= a[1] for a, b in zip(pairs, pairs[1:])):
        raise LoopError("vbn must fall strictly as vctrl rises over the bias map")
    if pairs[-1][1] > low or pairs[0][1] < high:
        raise LoopError(f"the bias map spans vctrl {pairs[-1][1]:.3f} to {pairs[0][1]:.3f} V, not the model's "
                        f"{low:.3f} to {high:.3f} V")
    from hoysel.model import Loop
    loop = Loop(parameters, REF_MHZ * 1e6, code, low)
    levels = np.linspace(low, high, RING_MODEL_POINTS)
    offsets = np.linspace(*loop.offset_range, RING_MODEL_POINTS)
    if loop.equivalent is not None:
        # The table takes the curve's own bends as points. A chord across the bends 10 mV either
        # side of rest put the table 0.24 mV off at rest, 0.02% of the ring's frequency at tt.
        bends = [x for x in loop.equivalent.x if offsets[0] < x < offsets[-1]]
        offsets = np.unique(np.concatenate([offsets, bends]))

    def table(argument, xs, ys):
        pairs = ", ".join(f"{x:.6g}, {y:.9g}" for x, y in zip(xs, ys))
        return f"pwl({argument}, {pairs})"

    frequency = table("v(ucontrol)", levels, [loop.f_band(v) for v in levels])
    gain = table("v(ucontrol)", levels, [loop.k_p(v) for v in levels])
    rest = table("v(ucontrol)", levels, [loop.bias.rest(v)[0] for v in levels])
    seen = table(f"v(vbp) - v(ucontrol) - {rest}", offsets, [loop._seen(x) for x in offsets])
    control = table("v(vbn)", [vbn for vbn, _ in pairs], [vctrl for _, vctrl in pairs])
    release = f"0.5 * (1 + tanh({RELEASE_SHARPNESS_PER_V} * (v(div_rst_n) - {vdd / 2:.4f})))"
    model = [
        "* RING AND DIVIDERS: THE FITTED RING MODEL (written by benches/loop.py)",
        f"cring_vbn vbn vss {loads['vbn']:.6g}",
        f"cring_vbp vbp vss {loads['vbp']:.6g}",
        "* ucontrol is the vctrl that the bias generator's static map gives for the present vbn",
        f"bucontrol ucontrol vss v = {control}",
        "* psi counts ring cycles from the divider's release",
        f"bring vss psi i = ({frequency} - {gain} * {seen}) * {release}",
        "cpsi psi vss 1",
        "rpsi psi vss 1e15",
        f"bfb fb vss v = {vdd / 2:.4f} * (1 - tanh({FB_SHARPNESS} * sin(0.785398163397 * (v(psi) + {4 - latency_cycles:.5f}))))",
        "rclk clk_out vss 1meg",
    ]
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith(RING_MODEL_REMOVED):
            continue
        if words[:2] and words[0].lower() == ".ends":
            lines += model
        lines.append(line)
    return "\n".join(lines) + "\n"


def ring_loads(context, cells_file, code, level):
    """Capacitance of the extracted ring with its converters and divider on vbn and on vbp, at
    the level's bias, and the simulator's CPU seconds."""
    vdd = context.vdd
    bits = [vdd * ((code >> bit) & 1) for bit in range(3)]
    deck = common(context, cells_file) + f"""
* BIAS AT THE LEVEL, COPIED ONTO THE RING'S NODES
vctl vctrl 0 {level:.4f}
vb0 band0 0 {bits[0]}
vb1 band1 0 {bits[1]}
vb2 band2 0 {bits[2]}
xbias vctrl 0 bvbn bvbp vdd 0 bias_gen
evbn svbn 0 bvbn 0 1
evbp svbp 0 bvbp 0 1
vsn vbn svbn dc 0 ac 1
vsp vbp svbp dc 0 ac 0

* RING, CONVERTERS, DIVIDER AND OUTPUT BUFFER AS IN PLL_CORE
xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd 0 vco
xd2s p2 n2 clk_div vbn vdd 0 d2s
xdiv clk_div vdd fb vdd 0 tspc_div8
xout p0 n0 clk_out vbn vdd 0 out_buffer
cload clk_out 0 50f
xdummy1 p1 n1 open1 vbn vdd 0 d2s
xdummy3 p3 n3 open3 vbn vdd 0 d2s
xdummy4 p4 n4 open4 vbn vdd 0 d2s

.control
ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}
let c_vbn = abs(imag(i(vsn))) / (2 * pi * {LOAD_HZ:g})
print c_vbn
alter vsn acmag = 0
alter vsp acmag = 1
ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}
let c_vbp = abs(imag(i(vsp))) / (2 * pi * {LOAD_HZ:g})
print c_vbp
set wr_singlescale
dc vctl {BIAS_MAP_FROM_V:.3f} {vdd - WINDOW_V + 2 * BIAS_MAP_STEP_V:.3f} {BIAS_MAP_STEP_V:g}
wrdata bias_map.dat v(bvbn)
.endc
.end
"""
    run = spice.run(context.folder / "ring_loads", "ring_loads", deck, outputs=("bias_map.dat",))
    text, seconds = run.log, run.cpu_seconds
    loads = {}
    for node in ("vbn", "vbp"):
        match = re.search(rf"^c_{node}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match or not float(match.group(1)) > 0:
            raise LoopError(f"ring_loads: no capacitance on {node}")
        loads[node] = float(match.group(1))
    try:
        table = np.loadtxt(context.folder / "ring_loads" / "bias_map.dat", ndmin=2)
    except ValueError as error:
        raise LoopError(f"ring_loads: bias_map.dat: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise LoopError(f"ring_loads: bias_map.dat holds {table.shape} values, not a column of vctrl and vbn")
    loads["vbn_map"] = [(float(vctrl), float(vbn)) for vctrl, vbn in table]
    return loads, seconds


def settling_runs(context, parameters, fit, loads):
    """The two settling decks (DECKS) on the ring model fitted to parameters, side by side."""
    code, start_level = fit["band_code"], fit["start_vctrl_v"]
    anchored_parameters = anchored(parameters, code, fit["timed_vctrl_v"], fit["timed_mhz"] * 1e6)
    cells = subcircuits(Path(context.netlist).read_text())
    missing = [name for name in BLOCKS if name not in cells]
    if missing:
        raise LoopError(f"cells missing from the netlist: {', '.join(missing)}")
    # The divider's latency from its release to the first feedback rise, in ring cycles, as the
    # fit's open ring gave it at the checked level with the closed-loop decks' release
    from hoysel.model import Loop
    ring_hz = Loop(anchored_parameters, REF_MHZ * 1e6, code, fit["timed_vctrl_v"]).f_band()
    latency = (fit["first_fb_ns"] - fit["div_release_ns"]) * 1e-9 * ring_hz
    cells_file = context.folder.resolve() / "ring_model_cells.spice"
    cells_file.write_text("\n".join(cells.values()) + "\n"
                          + ring_model_core(anchored_parameters, code, loads, context.vdd, latency, loads["vbn_map"]))
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        futures = [pool.submit(closed_loop, context, cells_file, start_level, code, name, steps, True)
                   for name, steps, _ in DECKS]
        return [future.result() for future in futures]


def in_lock_verdict(trajectories):
    """Whether the ten cycles from both starts show the loop correcting: (passed, reason).

    trajectories maps each start of IN_LOCK_STARTS to its phase errors (s) at the IN_LOCK_CYCLES
    compared reference edges. A start passes when its first error lies on the start's own side of
    zero by at least half of IN_LOCK_LEAD_NS and its last error is at most IN_LOCK_KEPT of its
    first in magnitude, so the error has moved towards zero and swung past it by less than that.
    Both starts must pass. Whatever the open ring does alone moves both errors alike, and no shift
    common to both brings both within half of their starts.
    """
    names = [name for name, _ in IN_LOCK_STARTS]
    if not hasattr(trajectories, "keys") or sorted(trajectories.keys()) != sorted(names):
        return False, f"the trajectories are not those of the {' and '.join(names)} starts"
    verdicts = [start_verdict(name, sign, trajectories[name]) for name, sign in IN_LOCK_STARTS]
    return all(passed for passed, _ in verdicts), "; ".join(reason for _, reason in verdicts)


def start_verdict(name, sign, trajectory):
    least = IN_LOCK_LEAD_NS * 1e-9 / 2
    try:
        errors = np.asarray(trajectory, dtype=float)
    except (TypeError, ValueError):
        return False, f"{name} start: the trajectory is not a list of numbers"
    if errors.ndim != 1 or errors.size != IN_LOCK_CYCLES:
        return False, f"{name} start: {errors.size} phase errors, {IN_LOCK_CYCLES} needed"
    if not np.all(np.isfinite(errors)) or np.any(np.abs(errors) >= 0.5e-6 / REF_MHZ):
        return False, f"{name} start: a phase error is not finite or is over half a reference period"
    first, last = float(errors[0]), float(errors[-1])
    path = f"{name} start from {first * 1e12:.1f} to {last * 1e12:.1f} ps"
    if sign * first < least:
        return False, f"{path}, not {least * 1e12:.0f} ps or more {name}"
    if abs(last) > IN_LOCK_KEPT * abs(first):
        return False, f"{path}, not corrected to {IN_LOCK_KEPT:.0%} of its start or less"
    return True, f"{path}, corrected"


def in_lock_first_ns(settled_fb_ns, sign):
    """The first compared reference edge for a start of that sign, against the open ring's edge."""
    return settled_fb_ns - sign * IN_LOCK_LEAD_NS


def in_lock_deck(context, cells_file, code, level, first):
    """The ten-cycle deck whose first compared reference edge is at first (ns)."""
    vdd = context.vdd
    period = 1e3 / REF_MHZ
    edges = first - EDGE_NS / 2 + period * np.arange(IN_LOCK_CYCLES + 1)
    enable_ns = first - period / 2
    stop = edges[-1] + period / 2
    bits = [vdd * ((code >> bit) & 1) for bit in range(3)]
    instance, ties = core_instance(core_ports())
    deck = common(context, cells_file) + f"""
* TEN CYCLES FROM LOCK
vb0 band0 0 {bits[0]}
vb1 band1 0 {bits[1]}
vb2 band2 0 {bits[2]}
{ties}
vref ref 0 {clock_pwl(edges, vdd)}
vdivsrc div_in 0 {rise_pwl(divider_close_ns(), vdd)}
xdivdrv div_in div_rst_n vdd ref_driver
vrst rst_n 0 {rise_pwl(enable_ns, vdd)}
{instance}
cload clk_out 0 50f
.ic v(xcore.vctrl)={level:.4f} v(xcore.p0)={vdd} v(xcore.n0)={level:.4f}
.save v(ref) v(fb) v(xcore.vctrl) v(xcore.vbp) v(clk_out) i(vdd) v(div_rst_n) v(rst_n)
.tran {TRAN_STEP_PS}p {stop:.3f}n 0 {MAX_STEP_PS}p

.control
run
wrdata loop.dat v(ref) v(fb) v(xcore.vctrl) v(xcore.vbp) v(clk_out) i(vdd) v(div_rst_n) v(rst_n)
.endc
.end
"""
    return deck


def in_lock_cycles(data_file, vdd, name):
    """Phase errors (s), ring cycles in each divider period and the other figures of one start."""
    period = 1e-6 / REF_MHZ
    try:
        data = np.loadtxt(data_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"ten cycles, {name} start: no readable waveform ({error})") from None
    if data.shape[1] < 16:
        raise LoopError(f"ten cycles, {name} start: the waveform is malformed")
    try:
        t, ref, fb, vctrl, vbp, clk_out, supply, divider, reset = strictly_increasing(
            *(data[:, column] for column in (0, 1, 3, 5, 7, 9, 11, 13, 15)))
        ref_edges = crossings(t, ref, vdd / 2)
        fb_edges = crossings(t, fb, vdd / 2)
        out_edges = crossings(t, clk_out, vdd / 2)
        release = crossings(t, reset, vdd / 2)
        if release.size != 1:
            raise MeasurementError("the PFD was not released exactly once")
        cycles = ref_edges[ref_edges > release[0]][:IN_LOCK_CYCLES]
        if cycles.size < IN_LOCK_CYCLES:
            raise MeasurementError(f"{cycles.size} reference cycles, {IN_LOCK_CYCLES} needed")
        errors = phase_errors(cycles, fb_edges, period)
    except MeasurementError as error:
        raise LoopError(f"ten cycles, {name} start: {error}") from None
    compared = fb_edges[(fb_edges > cycles[0] - period / 2) & (fb_edges < cycles[-1] + period / 2)]
    counts = [int(np.count_nonzero((out_edges > a) & (out_edges <= b))) for a, b in zip(compared[:-1], compared[1:])]
    rows = np.minimum(np.searchsorted(t, cycles), t.size - 1)
    span = (t >= cycles[0]) & (t <= cycles[-1])
    analog_mw = -np.trapezoid(supply[span], t[span]) / (t[span][-1] - t[span][0]) * vdd * 1e3
    last = out_edges[(out_edges > cycles[-3]) & (out_edges < cycles[-1])]
    if last.size < 2:
        raise LoopError(f"ten cycles, {name} start: no output edges over the last two cycles")
    out_mhz = (last.size - 1) / (last[-1] - last[0]) / 1e6
    figures = [
        (f"in_lock_{name}_first_phase_ps", round(float(errors[0]) * 1e12, 2)),
        (f"in_lock_{name}_last_phase_ps", round(float(errors[-1]) * 1e12, 2)),
        (f"in_lock_{name}_largest_phase_ps", round(float(np.max(np.abs(errors))) * 1e12, 2)),
        (f"in_lock_{name}_periods_counted", len(counts)),
        (f"in_lock_{name}_vctrl_move_mv", round(float(vctrl[rows][-1] - vctrl[rows][0]) * 1e3, 3)),
        (f"in_lock_{name}_out_mhz", round(out_mhz, 3)),
        (f"in_lock_{name}_analog_mw", round(analog_mw, 3)),
    ]
    return errors, counts, figures


def in_lock_start(context, cells_file, code, level, name, first):
    folder = context.folder / f"run_in_lock_{name}"
    deck = in_lock_deck(context, cells_file, code, level, first)
    run = spice.run(folder / "loop", "loop", deck)
    errors, counts, figures = in_lock_cycles(folder / "loop" / "loop.dat", context.vdd, name)
    return errors, counts, figures, run.cpu_seconds


def in_lock_run(context, cells_file, code, level):
    """Ten reference cycles of the transistor loop from each start of IN_LOCK_STARTS, at the
    level of the fit and with the reference placed around the feedback edge that the open ring
    gives there.

    An open-loop run at the level, with the divider released as in the closed-loop decks, times
    the first feedback rise after IN_LOCK_FROM_NS, past the open ring's start. Each closed run
    repeats that start, its first compared reference edge comes IN_LOCK_LEAD_NS before that
    feedback rise (late start) or after it (early start), and the PFD is released half a
    reference period before that edge. The reference is a source on the PFD's input, so its
    crossing is known exactly. Figures (name, value), the simulator's CPU seconds and the
    trajectories as text; LoopError if a divider period holds other than eight ring cycles or
    in_lock_verdict fails.
    """
    period = 1e3 / REF_MHZ
    timed = []
    _, seconds = open_loop(context, cells_file, "in_lock_check.sp", [(code, level)],
                           settle_ns=SETTLE_NS, first_fb=timed)
    settled_fb_ns = timed[0][2]
    firsts = {name: in_lock_first_ns(settled_fb_ns, sign) for name, sign in IN_LOCK_STARTS}
    if min(firsts.values()) - period / 2 < divider_close_ns() + 0.3:
        raise LoopError(f"the feedback edge at {settled_fb_ns:.2f} ns comes before the divider's release")

    # Both starts side by side, each in its own folder
    with ThreadPoolExecutor(max_workers=len(IN_LOCK_STARTS)) as pool:
        futures = {name: pool.submit(in_lock_start, context, cells_file, code, level, name, first)
                   for name, first in firsts.items()}
        results = {name: future.result() for name, future in futures.items()}

    trajectories, figures, counts_text = {}, [], []
    count_ok = True
    for name, _ in IN_LOCK_STARTS:
        errors, counts, start_figures, start_seconds = results[name]
        trajectories[name] = errors
        figures += start_figures
        seconds += start_seconds
        count_ok = count_ok and len(counts) == IN_LOCK_CYCLES - 1 and all(count == 8 for count in counts)
        counts_text.append(f"{name} {counts}")
    corrected, reason = in_lock_verdict(trajectories)
    figures += [
        ("in_lock_count_ok", int(count_ok)),
        ("in_lock_correction_ok", int(corrected)),
        ("in_lock_cpu_min", round(seconds / 60, 2)),
    ]
    trace = "; ".join(f"{name} " + ", ".join(f"{value * 1e12:.1f}" for value in errors)
                      for name, errors in trajectories.items())
    if not count_ok:
        raise LoopError(f"ten cycles: ring cycles per divider period {', '.join(counts_text)}, not all 8")
    if not corrected:
        raise LoopError(f"ten cycles: {reason} (phase error, ps: {trace})")
    return figures, seconds, trace


# BENCH

def prepare(context):
    """The cells file and the fit of band and start level: (cells_file, fit, measured, CPU seconds)."""
    cells_file = context.folder.resolve() / "loop_cells.spice"
    cells_file.write_text(netlist(context.netlist, context.behavioural))
    code, start_level, measured, fit_seconds, timed = fit_start(context, cells_file)
    fit = {"band_code": code, "start_vctrl_v": start_level, "timed_vctrl_v": timed[0], "timed_mhz": timed[1],
           "div_release_ns": context.div_release_ns, "first_fb_ns": context.first_fb_ns}
    (context.folder / "fit.json").write_text(json.dumps(fit) + "\n")
    return cells_file, fit, measured, fit_seconds


def run_transistor_loop(context, fitted=None):
    """Fit and the two closed-loop decks on transistors.

    fitted, if given, is called with the fit once both decks are under way. Returns the figures
    as (name, value) pairs in print order, the runs in the order of DECKS and the fit.
    """
    print("stage: fit of the start level and band", file=sys.stderr, flush=True)
    cells_file, fit, measured, fit_seconds = prepare(context)
    code, start_level = fit["band_code"], fit["start_vctrl_v"]
    print(f"stage: transistor decks {', '.join(name for name, _, _ in DECKS)} from band {code}, "
          f"vctrl {start_level:.3f} V", file=sys.stderr, flush=True)

    # The decks start alike and differ from the first step on. Each is one ngspice process with
    # one thread in its own folder.
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        futures = [pool.submit(closed_loop, context, cells_file, start_level, code, name, steps)
                   for name, steps, _ in DECKS]
        if fitted is not None:
            fitted(fit)
        runs = [future.result() for future in futures]
    for run, (_, _, file_name) in zip(runs, DECKS):
        write_trajectory(run, context.folder / file_name)
    return loop_figures(runs, fit, measured, fit_seconds), runs, fit


def loop_figures(runs, fit, measured, fit_seconds, ring_model=False):
    """The closed-loop decks' figures as (name, value) pairs in print order. On the ring model
    the decks' ring power and output are the model's, so analog_mw is left out."""
    first = runs[0]
    settled = settling_cycle(first.errors[:STEP_CYCLE], 150e-12)
    figures = [("hold_phase_ps", round(run.hold_s * 1e12, 3)) for run in runs]
    for name, size, cycle in STEPS:
        figures += [(f"{name}_step_ps", round(size * 1e12)), (f"{name}_step_cycle", cycle)]
    figures += [
        ("initial_phase_ps", round(first.errors[0] * 1e12, 1)),
        ("settle_cycles", settled if settled is not None else -1),
        ("band_code", fit["band_code"]),
        ("start_vctrl_v", round(fit["start_vctrl_v"], 4)),
        ("out_mhz", round(first.out_mhz, 3)),
    ]
    if not ring_model:
        figures.append(("analog_mw", round(first.analog_mw, 3)))
    figures += [
        ("vctrl_locked_v", round(first.vctrl_locked_v, 4)),
        ("cycles_run", first.cycles.size),
    ]
    for run in runs:
        figures.append((f"{run.name}_deck_cpu_min", round(run.seconds / 60, 2)))
    for run in runs:
        figures.append((f"{run.name}_cpu_seconds_per_ns", round(run.seconds / run.stop_ns, 3)))
    figures.append(("fit_cpu_min", round(fit_seconds / 60, 2)))
    if not ring_model:
        figures.append(("transistor_cpu_min", round((fit_seconds + sum(run.seconds for run in runs)) / 60, 2)))
    for trial in sorted(measured):
        if measured[trial] is None:
            figures.append((f"band{trial}_preset_below_mhz", round(UNTIMED_MHZ)))
        else:
            figures.append((f"band{trial}_preset_mhz", round(measured[trial], 1)))
    return figures


def anchored(parameters, code, vctrl_v, hz):
    """Parameters whose band runs at hz at vctrl_v, the rest of its tuning curve scaled alike.

    The tuning curves come from a copy of the ring with the core's loads, and the core's own ring
    in the level fit differs from them by about 0.1%, which is 12 ps of phase a reference cycle
    and sets the model's acquisition more than its loop does.
    """
    from hoysel.model import Loop
    if not (math.isfinite(vctrl_v) and math.isfinite(hz) and hz > 0):
        raise LoopError(f"no timed point of band {code} to anchor the model to")
    factor = hz / Loop(parameters, REF_MHZ * 1e6, code, vctrl_v).f_band()
    rows = [list(row) for row in parameters.tuning_hz]
    rows[code] = [value * factor for value in rows[code]]
    return dataclasses.replace(parameters, tuning_hz=tuple(tuple(row) for row in rows))


def compare_with_model(runs, parameters, fit, prefix=""):
    """Figures of the model against the transistors, and the model's phase error at each cycle
    of each run.

    runs are in the order of DECKS, the stepped deck first and its twin without a step last.
    step_error_pct is the RMS difference of a step's responses over the transistors' RMS
    response and step_peak_pct the largest difference over the step, one of each for every step
    in order. acquisition_rms_ps is the RMS difference of the twin's trajectories over the first
    ACQUISITION_CYCLES cycles.
    """
    if len(runs) != len(DECKS) or runs[0].steps != DECKS[0][1] or runs[-1].steps:
        raise LoopError("the comparison needs the stepped deck and its twin without a step, in that order")
    code, start_level = fit["band_code"], fit["start_vctrl_v"]
    parameters = anchored(parameters, code, fit["timed_vctrl_v"], fit["timed_mhz"] * 1e6)
    trajectories = [model_errors(run, parameters, code, start_level) for run in runs]
    (stepped, twin), (model, model_twin) = runs, trajectories

    # The small step's response has not died when the large step comes (about +23 ps at tt), so
    # the large step's window holds that residue. The model runs the same reference edges and
    # its own twin, so the residue is in both responses.
    comparisons = []
    for _, size, cycle in STEPS:
        transistor_response = step_response(stepped.errors, twin.errors, cycle)
        model_response = step_response(model, model_twin, cycle)
        comparisons.append(step_agreement(transistor_response, model_response, size))
    acquisition = acquisition_difference(twin.errors, model_twin)
    held = slice(STEP_CYCLE - HOLD_CYCLES, STEP_CYCLE)
    figures = ([(f"{prefix}step_error_pct", round(rms, 2)) for rms, _ in comparisons]
               + [(f"{prefix}step_peak_pct", round(peak, 2)) for _, peak in comparisons]
               + [(f"{prefix}acquisition_rms_ps", round(acquisition * 1e12, 2)),
                  (f"{prefix}model_held_phase_ps", round(float(np.mean(model_twin[held])) * 1e12, 2)),
                  (f"{prefix}transistor_held_phase_ps", round(float(np.mean(twin.errors[held])) * 1e12, 2))])
    return figures, trajectories


def replay(folder):
    """The model comparison again on a loop bench run's waveforms, fit and parameter file, for
    work on the model. Its figures are the model's on that run, and say so."""
    from hoysel.parameters import Parameters

    folder = Path(folder)
    fit = json.loads((folder / "fit.json").read_text())
    parameters = Parameters.load(folder / "parameters.json")
    runs = [read_run(folder / f"run_{name}" / "loop" / "loop.dat", parameters.vdd_v, name, steps)
            for name, steps, _ in DECKS]
    figures, _ = compare_with_model(runs, parameters, fit, prefix="replay_")
    return figures


def main():
    if sys.argv[1:2] == ["--replay"]:
        if len(sys.argv) != 3:
            print("usage: loop.py --replay RUN_FOLDER", file=sys.stderr)
            return 1
        try:
            figures = replay(sys.argv[2])
        except (LoopError, spice.SpiceError, OSError, ValueError, KeyError) as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        for name, value in figures:
            print(f"{name} = {value}")
        return 0

    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not (header and cells and folder and vdd_text):
        print("loop: run under the sign-off tool: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and "
              "SIGNOFF_VDD are needed", file=sys.stderr)
        return 1

    # Behavioural stand-ins are for debugging only. Their figures carry a prefix so that such a
    # run can never be read as the transistor figure.
    requested = os.environ.get("HOYSEL_BEHAVIOURAL", "").strip()
    behavioural = tuple(BLOCKS if requested == "all" else [name for name in requested.split(",") if name])
    unknown = [name for name in behavioural if name not in BLOCKS]
    if unknown:
        print(f"loop: no behavioural stand-in for {', '.join(unknown)}", file=sys.stderr)
        return 1
    context = LoopContext(header=header, netlist=cells, folder=Path(folder), vdd=float(vdd_text),
                          corner=os.environ.get("SIGNOFF_CORNER", "tt"),
                          temp=float(os.environ.get("SIGNOFF_TEMP", "25")), behavioural=behavioural)

    lead = "behavioural_" if behavioural else ""
    try:
        figures, _, _ = run_transistor_loop(context)
    except (LoopError, spice.SpiceError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{lead}{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
