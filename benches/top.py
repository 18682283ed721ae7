#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hoysel import spice  # noqa: E402
from hoysel import top  # noqa: E402
from hoysel.flow_reports import wait_for_flow  # noqa: E402
from hoysel.measure import MeasurementError, crossings, hold_phase, phase_errors, strictly_increasing  # noqa: E402
from model import cpu_minutes  # noqa: E402
import power  # noqa: E402
from power import CELL_LIBRARY, CELL_VERILOG, GATES  # noqa: E402

# SEQUENCE, IN REFERENCE EDGES FROM THE FIRST
REF_NS = 1e3 / loop.REF_MHZ
RESET_EDGE = 0          # rst_n rises half a cycle after this edge
WRITE_EDGE = 3          # first edge after the reset synchroniser's two, samples the CTRL write
ENABLE = 0x01
ADDR_CTRL, ADDR_STATUS = 0, 1
BIAS_CYCLES, PRESET_CYCLES, SETTLE_CYCLES = 8, 16, 4
SEARCH_EDGE = WRITE_EDGE + 1 + BIAS_CYCLES + PRESET_CYCLES   # the edge that releases the divider
PRESET_TAIL = 3         # reference cycles before the divider's release that the PRESET figures average
FB_PERIODS = 4          # feedback periods compared with the ring in the first search count
COUNT_EDGES = 10        # four feedback periods of a ring down to 400 MHz, from any phase
BENCH_EDGES = SEARCH_EDGE + SETTLE_CYCLES + COUNT_EDGES

# LOGIC MODEL
# The flops' clock-to-q is 300 ps, near the kit's dfrtp_1 at a light load, in place of the kit
# models' unit delay of 1 ns, which took a tenth of the reference period on every flop.
CLOCK_TO_Q = "#0.3"
BRIDGE_EDGE_PS = 100
EVENTS = "logic_events.txt"

# Icarus can't step back when ngspice rejects a time step after a flop's delayed output, and the
# shim then reports how far Icarus is ahead. It stays within one step, so such lines are allowed
# and their size is checked.
REVERSAL = r"time reversal \(.*\) in Icarus Shim VPI"
REVERSAL_TIMES = r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI"

# SIMULATOR SETTINGS
# 25 ps is 50 steps a cycle of an 800 MHz ring. The lock run (make top) takes 15 ps by default,
# because the loop bench's 10 ps would take it past an hour of CPU.
SIM_OPTIONS = "method=trap reltol=1e-3"
MAX_STEP_PS = 25
START_VCTRL_V = 0.40    # the clamp floor, the preset bench's own start


class TopError(RuntimeError):
    """A top-cell run that can't give its figures."""


def log(message):
    print(message, file=sys.stderr, flush=True)


# LOGIC THROUGH D_COSIM

def logic_bits():
    return top.rtl_ports(top.RTL.read_text())


def cosim_verilog(bits):
    """Wrapper that gives pll_ctrl one input vector and one output vector, in the SPICE port
    order, and writes every change of the outputs to EVENTS."""
    inputs = [bit for bit in bits if bit[1] == "input"]
    outputs = [bit for bit in bits if bit[1] == "output"]
    position = {bit[0]: (f"inputs[{index}]" if bit[1] == "input" else f"outputs[{index}]")
                for group in (inputs, outputs) for index, bit in enumerate(group)}
    connections = {}
    for name, _, verilog in bits:
        connections.setdefault(verilog.split("[")[0], []).append(position[name])
    pins = [f".{port}({wires[0]})" if len(wires) == 1 else f".{port}({{{', '.join(wires)}}})"
            for port, wires in connections.items()]
    return "\n".join([
        "`timescale 1ps/1ps",
        f"module pll_ctrl_cosim (input [0:{len(inputs) - 1}] inputs, output [0:{len(outputs) - 1}] outputs);",
        "  pll_ctrl control (" + ", ".join(pins) + ");",
        "",
        "  integer events;",
        f'  initial events = $fopen("{EVENTS}");',
        "  always @(outputs) begin",
        '    $fdisplay(events, "%0t %b", $time, outputs);',
        "    $fflush(events);",
        "  end",
        "endmodule",
        "",
    ])


def build_logic(folder, source):
    """Compiles the wrapper around the gate netlist (source "gates") or the RTL into
    folder/pll_ctrl.vvp, and returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pll_ctrl_cosim.v").write_text(cosim_verilog(logic_bits()))
    if source == "gates":
        pdk = os.environ.get("PDK_ROOT")
        models = [Path(pdk) / CELL_VERILOG / name for name in ("primitives.v", "sky130_fd_sc_hd.v")] if pdk else []
        if not GATES.is_file():
            raise TopError(f"the routed gate netlist {GATES.relative_to(ROOT)} is missing; run make flow")
        if not models or not all(path.is_file() for path in models):
            raise TopError("the kit's standard-cell Verilog models are missing (PDK_ROOT)")
        files = [str(GATES), *map(str, models)]
        flags = ["-DFUNCTIONAL", f"-DUNIT_DELAY={CLOCK_TO_Q}"]
    elif source == "rtl":
        files, flags = [str(top.RTL)], []
    else:
        raise TopError(f"unknown logic source {source}")
    command = ["iverilog", "-g2012", *flags, "-s", "pll_ctrl_cosim", "-o", "pll_ctrl.vvp", "pll_ctrl_cosim.v", *files]
    with open(folder / "iverilog.log", "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise TopError(f"iverilog failed (see {folder / 'iverilog.log'})")
    return usage.ru_utime + usage.ru_stime


def logic_subcircuit(bits, vvp, vdd):
    """pll_ctrl as bridges around the co-simulation. Each output leaves through a kit buffer on
    transistors, as a flop's output cell would, so the core never sees a bridge's ideal edge."""
    inputs = [name for name, direction, _ in bits if direction == "input"]
    outputs = [name for name, direction, _ in bits if direction == "output"]
    lines = [".subckt pll_ctrl " + " ".join(name for name, _, _ in bits) + " vdd vss",
             f"aadc [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] logic_adc",
             f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('q_' + name for name in outputs)}] logic_cosim",
             f"adac [{' '.join('q_' + name for name in outputs)}] [{' '.join('b_' + name for name in outputs)}] logic_dac"]
    lines += [f"xout_{name} b_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in outputs]
    lines += [".ends pll_ctrl", "",
              f".model logic_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
              f'.model logic_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
              f".model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4f}"
              f" t_rise={BRIDGE_EDGE_PS}p t_fall={BRIDGE_EDGE_PS}p", ""]
    return "\n".join(lines)


def gate_cells(library):
    """pll_ctrl as the routed gate netlist on the kit's transistor-level cells, wrapped into the
    top's port order. No event file is written, so no stage is named."""
    if not GATES.is_file():
        raise TopError(f"the routed gate netlist {GATES.relative_to(ROOT)} is missing; run make flow")
    ports = power.subcircuit_ports(library.read_text())
    subcircuit, gate_bits, _, _ = power.gate_subcircuit(GATES.read_text(), ports)
    return subcircuit + top.gate_wrapper(logic_bits(), gate_bits)


# STIMULUS

def edge_ns(edge):
    return loop.REF_START_NS + edge * REF_NS


def steps(changes, vdd):
    """PWL of a logic level that changes at each (ns, bit), with the reference's edge time."""
    points, level = [(0.0, vdd * changes[0][1])], changes[0][1]
    for at, bit in changes[1:]:
        points += [(at, vdd * level), (at + loop.EDGE_NS, vdd * bit)]
        level = bit
    return loop.pwl(points)


def bus_waves():
    """The register bus as (top port, changes), data changing on falling reference edges. CTRL
    is written with enable across edge WRITE_EDGE, and the address then moves to STATUS, so
    that reg_rdata carries the lock flag and the state code."""
    before, after = edge_ns(WRITE_EDGE - 1) + REF_NS / 2, edge_ns(WRITE_EDGE) + REF_NS / 2
    waves = [("reg_write", [(0, 0), (before, 1), (after, 0)])]
    for bit in range(2):
        waves.append((f"reg_addr{bit}", [(0, (ADDR_CTRL >> bit) & 1), (after, (ADDR_STATUS >> bit) & 1)]))
    for bit in range(8):
        waves.append((f"reg_wdata{bit}", [(0, 0), (before, (ENABLE >> bit) & 1), (after, 0)]))
    return waves


def top_deck(context, cells_file, logic_file, library, edges, max_step_ps):
    vdd = context.vdd
    stop = edge_ns(edges) + REF_NS / 2
    top_ports, _ = top.subcircuit(top.TOP.read_text(), "hoysel")
    nodes = {port: port for port in top_ports}
    nodes["vss"] = "0"
    clock = loop.clock_pwl(edge_ns(np.arange(edges + 1)), vdd)
    drivers = []
    for port, changes in bus_waves():
        drivers += [f"vsrc_{port} src_{port} 0 {steps(changes, vdd)}",
                    f"xdrive_{port} src_{port} 0 0 vdd vdd {port} sky130_fd_sc_hd__buf_2"]
    core = "xtop.xcore"
    saved = ["v(ref)", "v(xtop.clk_fb)", f"v({core}.vctrl)", f"v({core}.vbn)", f"v({core}.p0)", f"v({core}.n0)",
             "v(xtop.pd)", "v(xtop.vctrl_preset0)", "v(xtop.vctrl_preset1)", "v(xtop.div_rst_n)",
             "v(xtop.pump_enable)", "v(xtop.band0)", "v(xtop.band1)", "v(xtop.band2)", "v(clk_out)"]
    common = loop.common(context, cells_file).replace(f".option {loop.SIM_OPTIONS}", f".option {SIM_OPTIONS}")
    return "Hoysel top bench: pll_core and pll_ctrl from reset\n" + common + f"""
.include {library}
.include {top.TOP}
.include {logic_file}

* REFERENCE, RESET AND REGISTER BUS
vsrc ref_in 0 {clock}
xdrv ref_in ref vdd ref_driver
vrstsrc rst_in 0 {loop.rise_pwl(edge_ns(RESET_EDGE) + REF_NS / 2, vdd)}
xrstdrv rst_in rst_n vdd ref_driver
{chr(10).join(drivers)}

* TOP CELL
xtop {' '.join(nodes[port] for port in top_ports)} hoysel
cload clk_out 0 50f
.ic v({core}.vctrl)={START_VCTRL_V}
.save {' '.join(saved)}
.tran 10p {stop:.3f}n 0 {max_step_ps}p

.control
run
wrdata top.dat {' '.join(saved)}
.endc
.end
"""


def bias_deck(context, cells_file, vctrl_v):
    return f"""Hoysel top bench: bias generator alone
.include {context.header}
.include {cells_file}
.option {SIM_OPTIONS}
vdd vdd 0 {context.vdd}
vctrl vctrl 0 {vctrl_v:.5f}
xbias vctrl 0 vbn vbp vdd 0 bias_gen
.control
op
let vbn_alone = v(vbn)
print vbn_alone
.endc
.end
"""


# FIGURES

COLUMNS = ["ref", "fb", "vctrl", "vbn", "p0", "n0", "pd", "preset0", "preset1", "div_rst_n",
           "pump_enable", "band0", "band1", "band2", "clk_out"]


def waves(data):
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1:
        raise TopError("the top deck's waveform is malformed")
    columns = strictly_increasing(*data.T)
    return dict(zip(["t"] + COLUMNS, columns))


def level_at(wave, t, at):
    return float(np.interp(at, t, wave))


def window_average(t, wave, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to average over the window")
    return float(np.trapezoid(wave[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def ring_mhz(t, ring, begin, end, least=4):
    rises = crossings(t, ring, 0.0)
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < least:
        raise MeasurementError(f"the ring rose {rises.size} times between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    return (rises.size - 1) / (rises[-1] - rises[0]) / 1e6


def bench_figures(w, vdd):
    """Figures of the short deck and the vctrl level at which the bias generator alone is run."""
    t, half = w["t"], vdd / 2
    ref = crossings(t, w["ref"], half)
    # The lock run resets the divider again in CLOSE, so the first release and preset count.
    releases = crossings(t, w["div_rst_n"], half)
    presets = crossings(t, w["preset0"], half)
    if releases.size == 0 or presets.size == 0:
        raise MeasurementError(f"the divider was released {releases.size} times and the middle preset "
                               f"selected {presets.size} times")
    release, preset = releases[0], presets[0]
    if ref.size < BENCH_EDGES or abs(release - ref[SEARCH_EDGE]) > REF_NS / 2:
        raise MeasurementError(f"the divider was released at {release * 1e9:.2f} ns, not after reference edge {SEARCH_EDGE}")

    # End of PRESET
    tail = (ref[SEARCH_EDGE - PRESET_TAIL], ref[SEARCH_EDGE])
    band = sum(int(level_at(w[f"band{bit}"], t, tail[1]) > half) << bit for bit in range(3))
    selects = [int(level_at(w[f"preset{bit}"], t, tail[1]) > half) for bit in range(2)]
    if band != 4 or selects != [1, 0]:
        raise MeasurementError(f"band {band} and preset select {selects} at the core's pins at the end of PRESET, "
                               "not band 4 and the middle preset")
    vctrl = window_average(t, w["vctrl"], *tail)
    vbn = window_average(t, w["vbn"], *tail)
    ring = ring_mhz(t, w["p0"] - w["n0"], *tail)

    # First search count
    count_start = ref[SEARCH_EDGE + SETTLE_CYCLES]
    fb = crossings(t, w["fb"], half)
    fb = fb[fb > count_start]
    if fb.size < FB_PERIODS + 1:
        raise MeasurementError(f"{fb.size} feedback rises at the logic's input in the first search count")
    span = fb[:FB_PERIODS + 1]
    fb_mhz = FB_PERIODS / (span[-1] - span[0]) / 1e6
    ring_rises = crossings(t, w["p0"] - w["n0"], 0.0)
    counted = np.count_nonzero((ring_rises >= span[0]) & (ring_rises < span[-1]))
    ring_in_count = ring_mhz(t, w["p0"] - w["n0"], span[0], span[-1])

    figures = [
        ("preset_start_ns", round(float(preset - ref[0]) * 1e9, 2)),
        ("divider_release_ns", round(float(release - ref[0]) * 1e9, 2)),
        ("preset_band", band),
        ("preset_select", selects[0] + 2 * selects[1]),
        ("preset_vctrl_v", round(vctrl, 4)),
        ("preset_vbn_v", round(vbn, 4)),
        ("preset_ring_mhz", round(float(ring), 2)),
        ("search_fb_mhz", round(float(fb_mhz), 3)),
        ("search_ring_mhz", round(float(ring_in_count), 2)),
        ("search_ring_rises", int(counted)),
        ("fb_ratio_error_pct", round(float(8 * fb_mhz / ring_in_count - 1) * 100, 4)),
    ]
    return figures, vctrl, vbn


# RUNS

def prepare(context, source):
    log("stage: cells and logic")
    cells_file = context.folder.resolve() / "top_cells.spice"
    cells_file.write_text(loop.netlist(context.netlist, ()))
    pdk = os.environ.get("PDK_ROOT")
    library = Path(pdk) / CELL_LIBRARY if pdk else None
    if library is None or not library.is_file():
        raise TopError("the kit's standard-cell SPICE library is missing (PDK_ROOT)")
    logic_folder = context.folder.resolve() / "logic"
    logic_folder.mkdir(parents=True, exist_ok=True)
    if source == "cells":
        logic_file = logic_folder / "pll_ctrl_cells.spice"
        logic_file.write_text(gate_cells(library))
    else:
        build_logic(logic_folder, source)
        logic_file = logic_folder / "pll_ctrl_cosim.spice"
        logic_file.write_text(logic_subcircuit(logic_bits(), logic_folder / "pll_ctrl.vvp", context.vdd))
    return cells_file, logic_file, library


def stage_of(levels, previous):
    """The sequencer step that the logic's outputs show (SPICE name: "0" or "1"), with the
    status register on reg_rdata."""
    def bit(name):
        return levels.get(name) == "1"

    band = sum(int(bit(f"band{index}")) << index for index in range(3))
    select = int(bit("vctrl_preset0")) + 2 * int(bit("vctrl_preset1"))
    if bit("pd"):
        return "off"
    if bit("reg_rdata0"):
        return "locked"
    if bit("pump_enable"):
        return f"locking in band {band}"
    # CLOSE keeps the search's preset with the divider in reset, and the divider leaves reset half
    # a cycle before the PFD, so both read as close after a search.
    after_search = bool(previous) and previous.startswith(("search", "recount", "close"))
    if bit("div_rst_n") and select in (2, 3):
        return f"recount in band {band} from the {'fast' if select == 2 else 'slow'} edge"
    if bit("div_rst_n") and select == 1:
        return f"search window in band {band}"
    if bit("div_rst_n") or (select == 1 and after_search):
        return "close"
    if select == 1:
        return "preset"
    return "bias"


def read_events(text, outputs):
    """(ns, output levels by SPICE name) for each whole line of the logic's event file."""
    events = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or not words[0].isdigit() or len(words[1]) != len(outputs):
            raise TopError(f"logic event line {line!r} is not a time and {len(outputs)} bits")
        events.append((int(words[0]) / 1e3, dict(zip(outputs, words[1]))))
    return events


def name_stages(events, seen):
    """Appends to seen the (ns, stage) of each stage entered, from events in time order. Only
    the last event at each time counts, because one edge moves several outputs one by one."""
    for index, (at_ns, levels) in enumerate(events):
        if index + 1 < len(events) and events[index + 1][0] == at_ns:
            continue
        stage = stage_of(levels, seen[-1][1] if seen else None)
        if not seen or stage != seen[-1][1]:
            seen.append((at_ns, stage))
            log(f"stage: {stage} at {at_ns:.1f} ns")


def stage_watcher(outputs, seen):
    """A thread body that names each stage as the logic enters it, from the event file. Events
    at the latest time are held back until a later one or a quiet poll shows that the time is
    complete."""
    def watch(events, stop):
        offset, pending, held = 0, "", []
        while True:
            done = stop.is_set()
            if events.exists():
                with open(events) as handle:
                    handle.seek(offset)
                    pending += handle.read()
                    offset = handle.tell()
                *lines, pending = pending.split("\n")
                fresh = read_events("\n".join(lines), outputs)
                held += fresh
                if done or not fresh:
                    ready = held
                else:
                    ready = [event for event in held if event[0] < held[-1][0]]
                name_stages(ready, seen)
                held = held[len(ready):]
            if done:
                return
            time.sleep(1.0)
    return watch


def reversals(text, max_step_ps):
    """Count and largest size (ps) of the shim's time reversals in an ngspice log. A reversal
    within one step is allowed, and a larger one fails the run."""
    found = [(float(ahead) - float(back)) * 1e12 for ahead, back in re.findall(REVERSAL_TIMES, text)]
    if len(found) != len(re.findall(REVERSAL, text)):
        raise TopError("a time reversal line of the co-simulation can't be read")
    largest = max(found, default=0.0)
    if largest > max_step_ps:
        raise TopError(f"the co-simulation ran {largest:.1f} ps ahead of ngspice, more than one {max_step_ps} ps step")
    return len(found), largest


def run_top(context, name, edges, max_step_ps, source):
    """The top deck from reset over edges reference cycles: its run, the cells file and the
    stages as (ns, name)."""
    cells_file, logic_file, library = prepare(context, source)
    deck = top_deck(context, cells_file, logic_file, library, edges, max_step_ps)
    folder = context.folder / name
    # d_cosim opens its event file in ngspice's own folder.
    events = folder / EVENTS
    events.unlink(missing_ok=True)
    outputs = [bit[0] for bit in logic_bits() if bit[1] == "output"]
    seen, stop = [], threading.Event()
    watcher = threading.Thread(target=stage_watcher(outputs, seen), args=(events, stop), daemon=True)
    watcher.start()
    try:
        run = spice.run(folder, name, deck, allowed=(REVERSAL,), outputs=("top.dat",))
    finally:
        stop.set()
        watcher.join()
    return run, cells_file, seen, reversals(run.log, max_step_ps)


def bias_alone(context, cells_file, vctrl, vbn):
    log(f"stage: bias generator alone at vctrl {vctrl:.4f} V")
    alone = spice.run(context.folder / "bias_alone", "bias_alone", bias_deck(context, cells_file, vctrl))
    vbn_alone = alone.value("vbn_alone")
    return [("bias_alone_vbn_v", round(vbn_alone, 4)), ("vbn_error_mv", round((vbn - vbn_alone) * 1e3, 2) + 0.0)]


def lock_figures(w, seen, vdd):
    """Cycles to lock from the enable write, the band the loop closed in and the hold phase
    error over the last HOLD_CYCLES reference cycles, or how far the run got."""
    t, half = w["t"], vdd / 2
    ref = crossings(t, w["ref"], half)
    figures = [("reference_cycles_run", int(ref.size))]
    locking = [stage for _, stage in seen if stage.startswith("locking")]
    if locking:
        figures.append(("searched_band", int(locking[-1].split()[-1])))
    locked = [at for at, stage in seen if stage == "locked"]
    if not locked:
        raise TopError(f"not locked after {ref.size} reference cycles, last stage {seen[-1][1] if seen else 'none'}")

    # The count runs from the edge that samples the enable write to the edge that raised the flag.
    write_s, locked_s = edge_ns(WRITE_EDGE) * 1e-9, locked[0] * 1e-9
    cycles = int(np.count_nonzero((ref > write_s + REF_NS * 0.5e-9) & (ref <= locked_s)))
    held = ref[ref > locked_s][:-1]
    if held.size < loop.HOLD_CYCLES:
        raise TopError(f"{held.size} reference cycles after the lock flag, {loop.HOLD_CYCLES} needed")
    fb = crossings(t, w["fb"], half)
    errors = phase_errors(held[-loop.HOLD_CYCLES:], fb, REF_NS * 1e-9)
    figures += [("locked", 1), ("cycles_to_lock", cycles),
                ("hold_phase_ps", round(hold_phase(errors, loop.HOLD_CYCLES) * 1e12, 2))]
    return figures


def bench(context, source, lock):
    edges = int(os.environ.get("HOYSEL_TOP_CYCLES", "350")) if lock else BENCH_EDGES
    max_step = int(os.environ.get("HOYSEL_TOP_MAX_STEP_PS", "15")) if lock else MAX_STEP_PS
    origin = "routed gate netlist" if source == "gates" else "RTL"
    log(f"stage: top deck from reset, {edges} reference cycles, {max_step} ps steps at most, logic from the {origin}")
    run, cells_file, seen, (count, largest) = run_top(context, "top", edges, max_step, source)
    w = waves(run.data("top.dat"))
    figures, vctrl, vbn = bench_figures(w, context.vdd)
    figures += bias_alone(context, cells_file, vctrl, vbn)
    figures += [("cosim_reversals", count), ("cosim_reversal_max_ps", round(largest, 2)),
                ("top_deck_cpu_min", round(run.cpu_seconds / 60, 2))]
    if lock:
        try:
            figures += lock_figures(w, seen, context.vdd)
        except (TopError, MeasurementError) as error:
            log(f"top: {error}")
            figures.append(("locked", 0))
    return figures


# BENCH

def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--lock"]):
        log("usage: top.py [--lock]")
        return 1
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        log(f"top: run under the sign-off tool: {', '.join(missing)} not set")
        return 1
    context = loop.LoopContext(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                               folder=Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                               corner=os.environ.get("SIGNOFF_CORNER", "tt"),
                               temp=float(os.environ.get("SIGNOFF_TEMP", "25")))
    context.folder.mkdir(parents=True, exist_ok=True)
    source = os.environ.get("HOYSEL_TOP_LOGIC", "gates")
    if source == "gates":
        wait_for_flow()
    figures = bench(context, source, arguments == ["--lock"] or os.environ.get("HOYSEL_TOP_LOCK") == "1")
    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TopError, top.JoinError, loop.LoopError, spice.SpiceError, MeasurementError, OSError, ValueError) as error:
        log(f"top bench failed: {error}")
        sys.exit(1)
