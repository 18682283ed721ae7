#!/usr/bin/env python3

import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoysel.measure import (  # noqa: E402
    MeasurementError, crossings, hold_phase, phase_errors, settling_cycle, strictly_increasing,
    wrapped_errors)

BLOCKS = ["pfd", "charge_pump", "loop_cap", "bias_gen", "vco", "d2s", "tspc_div8", "out_buffer", "preset"]
REF_MHZ = 100.0
TARGET_MHZ = 8 * REF_MHZ
CYCLES = int(os.environ.get("HOYSEL_LOOP_CYCLES", "80"))
HOLD_CYCLES = 20
FIT_NS = 20.0
ANCHOR_NS = 6.0
# The open ring creeps up by about 0.3% over its first 50 ns at ss_hot, so the level fit times
# it only after this settling time.
SETTLE_NS = 30.0
DIV_RELEASE_NS = 2.0
INITIAL_PHASE_NS = 1.0
FIT_STEP_V = 0.05
WINDOW_V = 0.55
REF_DRIVER_NS = 0.05

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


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
        fail(f"cells missing from the netlist: {', '.join(missing)}")
    parts = [body for name, body in cells.items() if name not in behavioural]
    for name in behavioural:
        parts.append((ROOT / "benches" / "behavioural" / f"{name}.spice").read_text())
    parts.append((ROOT / "blocks" / "pll_core.spice").read_text())
    return "\n".join(parts)


def run_ngspice(folder, deck_name, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck_name).write_text(deck)
    log = folder / (deck_name + ".log")
    start = time.time()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    elapsed = time.time() - start
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|fatal)", text, re.M | re.I):
        fail(f"ngspice failed on {deck_name}, see {log}")
    return text, elapsed


def common(header, cells_file, vdd):
    return f"""* header and cells
.include {header}
.include {cells_file}
.option method=trap reltol=1e-4

* SUPPLY AND REFERENCE DRIVER
vdd vdd 0 {vdd}
.subckt ref_driver in out vdd
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ref_driver
"""


def open_loop(folder, name, header, cells_file, vdd, points, anchor=False, settle_ns=0.0):
    """Output frequency and first feedback edge of the open loop at each (code, vctrl) point.

    The PFD is held in reset, so the pumps rest and vctrl stays where loop_cap holds it,
    as in the band search of the control logic.
    """
    period = 1e3 / REF_MHZ
    steps = []
    for index, (code, level) in enumerate(points):
        steps += [f"alterparam code = {code}", f"alterparam level = {level:.4f}", "reset", "run",
                  "let ring = v(xcore.p0) - v(xcore.n0)",
                  f"meas tran period_{index} trig ring val=0 rise=3 td={settle_ns}n"
                  f" targ ring val=0 rise=9 td={settle_ns}n"]
        if anchor:
            steps.append(f"meas tran first_fb_{index} when v(fb)={vdd / 2} rise=1 td={ANCHOR_NS}n")
    control = "\n".join(steps) + "\n"
    deck = common(header, cells_file, vdd) + f"""
.param code=0 level={vdd / 2}
vb0 band0 0 {{vdd * (code - 2 * floor(code / 2))}}
vb1 band1 0 {{vdd * (floor(code / 2) - 2 * floor(code / 4))}}
vb2 band2 0 {{vdd * floor(code / 4)}}
vpd pd 0 0
vrst rst_n 0 0
vhold hold 0 0
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vdiv div_rst_n 0 pwl(0 0 {DIV_RELEASE_NS}n 0 {DIV_RELEASE_NS + 0.1}n {vdd})
vsrc ref_in 0 pulse(0 {vdd} 100n 80p 80p {period / 2 - 0.08}n {period}n)
xdrv ref_in ref vdd ref_driver
xcore ref pd rst_n hold band0 band1 band2 preset0 preset1 div_rst_n clk_out fb wide outside vdd 0 pll_core
cload clk_out 0 50f
.ic v(xcore.vctrl)={{level}} v(xcore.p0)={vdd} v(xcore.n0)={{level}}
.save v(xcore.p0) v(xcore.n0) v(fb)
.tran 10p {FIT_NS + settle_ns + (ANCHOR_NS if anchor else 0)}n

.control
{control}.endc
.end
"""
    text, elapsed = run_ngspice(folder, name, deck)
    results = []
    for index in range(len(points)):
        period_match = re.search(rf"^period_{index}\s*=\s*([-+0-9.eE]+)", text, re.M)
        edge_match = re.search(rf"^first_fb_{index}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not period_match or (anchor and not edge_match):
            fail(f"{name}: point {points[index]} gave no output frequency or no feedback edge")
        results.append((6 / float(period_match.group(1)) / 1e6,
                         float(edge_match.group(1)) if anchor else None))
    return results, elapsed


def closed_loop(folder, header, cells_file, vdd, start_level, code, first_ref_ns):
    period = 1e3 / REF_MHZ
    stop = first_ref_ns + CYCLES * period + 2
    enable_ns = first_ref_ns - 0.5
    bits = [vdd * ((code >> bit) & 1) for bit in range(3)]
    deck = common(header, cells_file, vdd) + f"""
* LOOP FROM THE PRESET
vb0 band0 0 {bits[0]}
vb1 band1 0 {bits[1]}
vb2 band2 0 {bits[2]}
vpd pd 0 0
vrst rst_n 0 pwl(0 0 {enable_ns:.4f}n 0 {enable_ns + 0.1:.4f}n {vdd})
vhold hold 0 0
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vdiv div_rst_n 0 pwl(0 0 {DIV_RELEASE_NS}n 0 {DIV_RELEASE_NS + 0.1}n {vdd})
vsrc ref_in 0 pulse(0 {vdd} {first_ref_ns - REF_DRIVER_NS:.4f}n 80p 80p {period / 2 - 0.08}n {period}n)
xdrv ref_in ref vdd ref_driver
xcore ref pd rst_n hold band0 band1 band2 preset0 preset1 div_rst_n clk_out fb wide outside vdd 0 pll_core
cload clk_out 0 50f
.ic v(xcore.vctrl)={start_level:.4f} v(xcore.p0)={vdd} v(xcore.n0)={start_level:.4f}
.save v(ref) v(fb) v(xcore.vctrl) v(xcore.vbp) v(clk_out) i(vdd)
.tran 10p {stop:.3f}n

.control
run
wrdata loop.dat v(ref) v(fb) v(xcore.vctrl) v(xcore.vbp) v(clk_out) i(vdd)
.endc
.end
"""
    text, elapsed = run_ngspice(folder, "loop.sp", deck)
    data_file = folder / "loop.dat"
    if not data_file.exists():
        fail("the loop run wrote no waveform")
    data = np.loadtxt(data_file)
    if data.ndim != 2 or data.shape[1] < 12:
        fail("the loop waveform is malformed")
    return data, elapsed


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not (header and cells and folder and vdd_text):
        fail("run under the sign-off tool: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD are needed")
    folder = Path(folder)
    vdd = float(vdd_text)

    # Behavioural stand-ins are for debugging only. Their figures carry a prefix so that such a
    # run can never be read as the transistor figure.
    requested = os.environ.get("HOYSEL_BEHAVIOURAL", "").strip()
    behavioural = BLOCKS if requested == "all" else [name for name in requested.split(",") if name]
    unknown = [name for name in behavioural if name not in BLOCKS]
    if unknown:
        fail(f"no behavioural stand-in for {', '.join(unknown)}")
    prefix = "behavioural_" if behavioural else ""

    cells_file = folder / "loop_cells.spice"
    cells_file.write_text(netlist(cells, behavioural))
    preset = round(vdd / 2, 3)

    # BAND SEARCH AT THE PRESET
    # Successive approximation as the control logic does it: the slowest band still at or
    # above the target, then the nearer of it and the next slower band.
    measured = {}
    search_seconds = 0.0

    def preset_frequency(trial):
        nonlocal search_seconds
        if trial not in measured:
            (result,), seconds = open_loop(folder, f"band_{trial}.sp", header, cells_file, vdd,
                                           [(trial, preset)])
            measured[trial] = result
            search_seconds += seconds
        return measured[trial][0]

    code = 0
    for bit in (4, 2, 1):
        if preset_frequency(code | bit) >= TARGET_MHZ:
            code |= bit
    if code < 7 and abs(preset_frequency(code + 1) - TARGET_MHZ) < abs(preset_frequency(code) - TARGET_MHZ):
        code += 1
    preset_frequency(code)

    # PRESET LEVEL FOR 800 MHZ IN THAT BAND
    # A secant from two levels around the preset, then one more step from the level it gives,
    # so that the loop starts within a fraction of a percent of 800 MHz.
    levels = [preset - FIT_STEP_V, preset + FIT_STEP_V]
    fit, fit_seconds = open_loop(folder, "level_fit.sp", header, cells_file, vdd,
                                 [(code, level) for level in levels], settle_ns=SETTLE_NS)
    (f_low, _), (f_high, _) = fit
    if f_low <= f_high:
        fail(f"band {code}: frequency does not fall as vctrl rises ({f_low:.1f}, {f_high:.1f} MHz)")
    slope = (f_high - f_low) / (levels[1] - levels[0])
    guess = levels[0] + (TARGET_MHZ - f_low) / slope
    guess = min(max(guess, WINDOW_V), vdd - WINDOW_V)
    ((f_guess, edge),), seconds = open_loop(folder, "level_check.sp", header, cells_file, vdd,
                                           [(code, guess)], anchor=True, settle_ns=SETTLE_NS)
    fit_seconds += seconds
    start_level = min(max(guess + (TARGET_MHZ - f_guess) / slope, WINDOW_V), vdd - WINDOW_V)
    first_ref_ns = edge * 1e9 - INITIAL_PHASE_NS

    # CLOSED LOOP
    data, loop_seconds = closed_loop(folder, header, cells_file, vdd, start_level, code, first_ref_ns)
    t, ref, fb, vctrl, vbp, clk_out, supply = strictly_increasing(
        data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9], data[:, 11])
    period = 1e-6 / REF_MHZ
    try:
        ref_edges = crossings(t, ref, vdd / 2)
        fb_edges = crossings(t, fb, vdd / 2)
        out_edges = crossings(t, clk_out, vdd / 2)
        if ref_edges.size < HOLD_CYCLES + 2:
            raise MeasurementError("too few reference edges")
        window = ref_edges[-HOLD_CYCLES:]
        in_window = fb_edges[(fb_edges > window[0] - period / 2) & (fb_edges < window[-1] + period / 2)]
        if in_window.size != HOLD_CYCLES:
            raise MeasurementError(f"{in_window.size} feedback edges against {HOLD_CYCLES} reference edges in the hold window")
        held = hold_phase(phase_errors(window, fb_edges, period), HOLD_CYCLES)
        wrapped = wrapped_errors(ref_edges, fb_edges, period)
        out_late = out_edges[out_edges > window[0]]
        out_mhz = (out_late.size - 1) / (out_late[-1] - out_late[0]) / 1e6
    except MeasurementError as error:
        fail(str(error))

    settled = settling_cycle(wrapped, 150e-12)
    with open(folder / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "vctrl_v", "vbp_v"])
        for index, edge in enumerate(ref_edges):
            row = np.searchsorted(t, edge)
            writer.writerow([index, f"{edge * 1e9:.4f}", f"{wrapped[index] * 1e12:.2f}",
                             f"{vctrl[min(row, t.size - 1)]:.5f}", f"{vbp[min(row, t.size - 1)]:.5f}"])

    last = t > window[0]
    # The supply source's current is negative while it delivers power. The reference driver of
    # the bench is on the same supply and is counted too, a few microwatts.
    in_hold = (t >= window[0]) & (t <= window[-1])
    span = t[in_hold][-1] - t[in_hold][0]
    analog_mw = -np.trapezoid(supply[in_hold], t[in_hold]) / span * vdd * 1e3
    print(f"{prefix}hold_phase_ps = {held * 1e12:.3f}")
    print(f"{prefix}initial_phase_ps = {wrapped[0] * 1e12:.1f}")
    print(f"{prefix}settle_cycles = {settled if settled is not None else -1}")
    print(f"{prefix}band_code = {code}")
    print(f"{prefix}out_mhz = {out_mhz:.3f}")
    print(f"{prefix}analog_mw = {analog_mw:.3f}")
    print(f"{prefix}vctrl_locked_v = {float(np.mean(vctrl[last])):.4f}")
    print(f"{prefix}cycles_run = {ref_edges.size}")
    print(f"{prefix}deck_minutes = {loop_seconds / 60:.2f}")
    print(f"{prefix}start_vctrl_v = {start_level:.4f}")
    print(f"{prefix}fit_minutes = {(search_seconds + fit_seconds) / 60:.2f}")
    for trial in sorted(measured):
        print(f"band{trial}_preset_mhz = {measured[trial][0]:.1f}")


if __name__ == "__main__":
    main()
