#!/usr/bin/env python3
import functools
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoysel import spice  # noqa: E402
from hoysel.measure import MeasurementError, crossings, strictly_increasing  # noqa: E402
from hoysel.phase_noise import (  # noqa: E402
    NoiseSource, edge_shifts, fit_isf, hajimiri_lee, kick_phases, kick_response, log_interpolate,
    switched_noise)

TARGET_HZ = 800e6
REF_HZ = 100e6
WINDOW_MARGIN_V = 0.55
SEARCH_STEP_V = 0.05

# RING TRANSIENT
STEPS_PER_CYCLE = 200
SEARCH_STEPS_PER_CYCLE = 50
SEARCH_CYCLES = 20
SETTLE_CYCLES = 10
KICK_SPACING_CYCLES = 3
KICK_SETTLE_CYCLES = 1.5
KICK_COUNT = 24                 # kicks of KICK_CHARGE_C, spread evenly over the cycle
KICK_CHARGE_C = 1e-15
KICK_WIDTH_CYCLES = 0.02
HARMONICS = 8

# DEVICE NOISE
CELL_POINTS = 16                # frozen points over one cycle
STAGES = 5
OUTPUTS = tuple(f"p{stage}" for stage in range(STAGES)) + tuple(f"n{stage}" for stage in range(STAGES))
FROZEN_NODES = OUTPUTS + ("vbn", "vbp")
FROZEN_COLUMNS = tuple(range(5, 5 + len(FROZEN_NODES)))  # FROZEN_NODES in the ring waveform
FED_NODES = ("p0", "n0", "p1", "n1")  # stage 0 and the stage it drives
OFFSETS_HZ = tuple(sorted({round(10 ** (4 + step / 4), 1) for step in range(15)} | {5e7}))
NOISE_SWEEP = "dec 10 1e3 1e10"

# PUMPS IN LOCK
# Both pulses of each pump last about the PFD's reset delay in lock, 200 ps in each reference
# cycle. Pump 2's cells all switch with pump 1.
PUMP_ON_S = 200e-12
PUMP2_CELLS = 4

# BIAS SLOPES
SLOPE_STEP_V = 0.01             # each bias node, both ways
SLOPE_CYCLES = 30
SLOPE_SETTLE_CYCLES = 10


class BenchError(RuntimeError):
    """A simulation or a measurement of the noise bench that failed."""


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# NGSPICE

def run_deck(folder, name, deck, outputs=()):
    run = spice.run(folder, name, deck, outputs=outputs)
    log(f"{name}: {run.seconds:.1f} s")
    return run.log


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, {count} expected")
    return data


def band_sources(band, vdd):
    return "\n".join(f"vb{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3))


def common(header, netlist):
    return f"""* header and cells
.include {header}
.include {netlist}
.option method=trap reltol=1e-4
"""


# CELLS BY PORT NAME

def _logical_lines(path, seen):
    # Continuation lines joined, and included files read in place
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        include = re.match(r"^\s*\.include\s+\"?([^\s\"]+)", line, re.I)
        if include:
            lines += _logical_lines(path.parent / include.group(1), seen)
        else:
            lines.append(line)
    return lines


@functools.lru_cache(maxsize=None)
def subcircuit_ports(netlist):
    """Ports of each subcircuit of the netlist, by lower-case cell name."""
    ports = {}
    for line in _logical_lines(netlist, set()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def instance(netlist, name, cell, nets):
    """An instance line of cell with each port connected by name, so that a netlist whose ports
    come in another order (an extracted one) is wired the same."""
    ports = subcircuit_ports(str(netlist)).get(cell)
    if ports is None:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    unknown = [port for port in ports if port not in nets]
    if unknown or len(ports) != len(nets):
        raise BenchError(f"{name}: ports of {cell} are {' '.join(ports)}, nets given for {' '.join(nets)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def ring_lines(netlist):
    """The vco with the loads that pll_core puts on its outputs."""
    ring = {"vbn": "vbn", "vbp": "vbp", "band0": "band0", "band1": "band1", "band2": "band2", "vdd": "vdd",
            "vss": "0"}
    ring |= {f"outp{stage}": f"p{stage}" for stage in range(STAGES)}
    ring |= {f"outn{stage}": f"n{stage}" for stage in range(STAGES)}
    lines = [instance(netlist, "xvco", "vco", ring), "", "* LOADS AS IN PLL_CORE",
             instance(netlist, "xout", "out_buffer", {"inp": "p0", "inn": "n0", "out": "clk_out", "vbn": "vbn",
                                                      "vdd": "vdd", "vss": "0"}),
             "cload clk_out 0 50f"]
    for stage in range(1, STAGES):
        output = "clk_div" if stage == 2 else f"open{stage}"
        lines.append(instance(netlist, f"xd2s{stage}", "d2s", {"inp": f"p{stage}", "inn": f"n{stage}",
                                                                "out": output, "vbn": "vbn", "vdd": "vdd",
                                                                "vss": "0"}))
    lines += ["cw_div clk_div 0 5f", "cw_open1 open1 0 2f", "cw_open3 open3 0 2f", "cw_open4 open4 0 2f"]
    return "\n".join(lines)


def bias_lines(netlist, vctrl="vctrl"):
    return instance(netlist, "xbias", "bias_gen", {"vctrl": vctrl, "pd": "pd", "vbn": "vbn", "vbp": "vbp",
                                                   "vdd": "vdd", "vss": "0"})


def pump_line(netlist, name, out, up="0", upb="vdd", dn="0", dnb="vdd", hold="0"):
    return instance(netlist, name, "charge_pump", {"up": up, "upb": upb, "dn": dn, "dnb": dnb, "out": out,
                                                   "vctrl": "vctrl", "vbn": "vbn", "hold": hold, "vdd": "vdd",
                                                   "vss": "0"})


# RING WITH ITS LOADS

def started_ring_control(vdd, body):
    """The ring's start condition and the control block around body, closing the deck."""
    return f"""
.ic v(p0)={vdd - 0.05:.3f} v(n0)={vdd - 0.45:.3f}
.option klu
.control
set wr_singlescale
{body}
.endc
.end
"""


def ring_deck(title, header, netlist, vdd, runs, kicks=()):
    """Ring as in pll_core with a kick source on p0, one tran for each run.

    A run is (name, stop, step, kick scale, band, vctrl).
    """
    pwl = ["0 0"]
    for time, charge, width in kicks:
        peak = 2 * charge / width
        pwl += [f"{time - width / 2:.6e} 0", f"{time:.6e} {{kick * {peak:.6e}}}", f"{time + width / 2:.6e} 0"]
    singles = " ".join(f"v({node})" for node in FROZEN_NODES)
    control = []
    for name, stop, step, scale, band, vctrl in runs:
        control += [f"alterparam kick = {scale}", f"alterparam level = {vctrl:.5f}"]
        control += [f"alterparam b{bit} = {vdd * ((band >> bit) & 1)}" for bit in range(3)]
        control += ["reset", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                    f"wrdata {name}.dat v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3) v(p4)-v(n4) {singles}",
                    "destroy all"]
    body = "\n".join(control)
    cap = instance(netlist, "xcap", "loop_cap", {"vctrl": "vctrl", "band0": "band0", "band1": "band1",
                                                 "band2": "band2", "vdd": "vdd", "vss": "0"})
    return common(header, netlist) + f"""* {title}
.param kick = 0 level = {vdd / 2} b0 = 0 b1 = 0 b2 = 0
vdd vdd 0 {vdd}
vpd pd 0 0
vctl vcs 0 {{level}}
rctl vcs vctrl 1k
vb0 band0 0 {{b0}}
vb1 band1 0 {{b1}}
vb2 band2 0 {{b2}}
{cap}
{bias_lines(netlist)}
{ring_lines(netlist)}

* KICKS INTO P0
ikick 0 p0 pwl({' '.join(pwl)})
{started_ring_control(vdd, body)}"""


@dataclass
class Waveform:
    time: np.ndarray
    columns: np.ndarray

    def edges(self):
        series = []
        for stage in range(5):
            for rising in (True, False):
                series.append(crossings(self.time, self.columns[:, stage], 0.0, rising))
        return series

    def rises(self):
        return crossings(self.time, self.columns[:, 0], 0.0)


def load_waveform(path):
    data = read_columns(path, 6 + len(FROZEN_NODES))
    time, *columns = strictly_increasing(data[:, 0], *data[:, 1:].T)
    return Waveform(time, np.column_stack(columns))


def ring_frequency(folder, header, netlist, vdd, band, vctrl, name):
    """Ring frequency at one band and vctrl, from a short run at the search step."""
    period = 1 / TARGET_HZ
    stop = SEARCH_CYCLES * period
    step = period / SEARCH_STEPS_PER_CYCLE
    run_deck(folder, name, ring_deck("search", header, netlist, vdd, [(name, stop, step, 0, band, vctrl)]),
             [f"{name}.dat"])
    rises = load_waveform(folder / f"{name}.dat").rises()
    late = rises[rises > stop / 2]
    if late.size < 3:
        raise BenchError(f"band {band} at {vctrl:.3f} V: the ring did not oscillate")
    return (late.size - 1) / (late[-1] - late[0])


def find_point(folder, header, netlist, vdd):
    """Band and vctrl of the 800 MHz point.

    The band is found at the middle of the window by successive approximation, as the control
    logic finds it, and vctrl by a secant on log frequency.
    """
    middle = vdd / 2
    measured = {}

    def at_middle(band):
        if band not in measured:
            measured[band] = ring_frequency(folder, header, netlist, vdd, band, middle, f"search_band{band}")
        return measured[band]

    band = 0
    for bit in (4, 2, 1):
        if at_middle(band | bit) >= TARGET_HZ:
            band |= bit
    if band < 7 and abs(math.log(at_middle(band + 1) / TARGET_HZ)) < abs(math.log(at_middle(band) / TARGET_HZ)):
        band += 1

    levels = (middle - SEARCH_STEP_V, middle + SEARCH_STEP_V)
    low, high = (ring_frequency(folder, header, netlist, vdd, band, level, f"search_level{index}")
                 for index, level in enumerate(levels))
    if low <= high:
        raise BenchError(f"band {band}: the ring does not slow as vctrl rises")
    slope = (math.log(high) - math.log(low)) / (levels[1] - levels[0])
    vctrl = levels[0] + (math.log(TARGET_HZ) - math.log(low)) / slope
    if not WINDOW_MARGIN_V <= vctrl <= vdd - WINDOW_MARGIN_V:
        raise BenchError(f"band {band}: 800 MHz needs vctrl = {vctrl:.3f} V, outside the window")
    return band, vctrl


# IMPULSE SENSITIVITY

@dataclass
class KickRun:
    phases: np.ndarray
    charges_c: np.ndarray
    shifts_s: np.ndarray
    residual_s: float
    period_s: float
    swing_v: float
    cycle: np.ndarray        # FROZEN_COLUMNS at CELL_POINTS phases of a settled cycle


def kick_plan(rises, period):
    """Kicks at KICK_COUNT phases over the cycle."""
    plan = []
    for index, phase in enumerate((np.arange(KICK_COUNT) + 0.5) / KICK_COUNT):
        cycle = 1 + index * KICK_SPACING_CYCLES
        plan.append((rises[-1] + (cycle + phase) * period, KICK_CHARGE_C, KICK_WIDTH_CYCLES * period))
    return plan


def cycle_points(wave, first_kick, period):
    # Mean of the last settled cycles before the first kick, at each frozen phase
    rises = wave.rises()
    settled = rises[(rises >= first_kick - 4 * period) & (rises < first_kick)]
    if settled.size < 3:
        raise BenchError("too few settled cycles before the first kick")
    points = np.zeros((CELL_POINTS, len(FROZEN_COLUMNS)))
    for start, end in zip(settled, settled[1:]):
        at = start + (end - start) * np.arange(CELL_POINTS) / CELL_POINTS
        for column, index in enumerate(FROZEN_COLUMNS):
            points[:, column] += np.interp(at, wave.time, wave.columns[:, index])
    return points / (settled.size - 1)


def kick_ring(folder, header, netlist, vdd, band, vctrl):
    period = 1 / TARGET_HZ
    step = period / STEPS_PER_CYCLE

    # PILOT
    # The pilot is the same deck up to the first kick, so its edges place every kick.
    pilot_stop = SETTLE_CYCLES * period
    run_deck(folder, "isf_pilot", ring_deck("pilot", header, netlist, vdd,
                                            [("isf_pilot", pilot_stop, step, 0, band, vctrl)]), ["isf_pilot.dat"])
    rises = load_waveform(folder / "isf_pilot.dat").rises()
    rises = rises[rises > pilot_stop / 2]
    if rises.size < 3:
        raise BenchError("the ring did not oscillate in the pilot run")
    period = float(np.mean(np.diff(rises)))
    plan = kick_plan(rises, period)
    stop = plan[-1][0] + (KICK_SPACING_CYCLES + 0.5) * period

    # RUNS WITHOUT AND WITH KICKS
    # Both runs carry the same source, so they share every breakpoint and their time steps
    # differ only where the kicks act.
    # The two run side by side, because the kicked transient is the longest run of the model bench.
    runs = [("isf_quiet", stop, step, 0, band, vctrl), ("isf_kicked", stop, step, 1, band, vctrl)]
    decks = [(f"{run[0]}_run", ring_deck("impulse sensitivity", header, netlist, vdd, [run], plan),
              [f"{run[0]}.dat"]) for run in runs]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, folder, name, deck, outputs) for name, deck, outputs in decks]
        for job in jobs:
            job.result()
    quiet = load_waveform(folder / "isf_quiet.dat")
    kicked = load_waveform(folder / "isf_kicked.dat")
    kick_times = np.array([time for time, _, _ in plan])
    try:
        times, delays = edge_shifts(quiet.edges(), kicked.edges())
        response = kick_response(times, delays, kick_times, KICK_SETTLE_CYCLES * period,
                                 KICK_WIDTH_CYCLES * period)
        phases = kick_phases(kick_times, kicked.rises())
    except MeasurementError as error:
        raise BenchError(f"impulse sensitivity: {error}") from None

    late = quiet.time > kick_times[0] - 4 * period
    swing = float(np.ptp(quiet.columns[late, 5]))
    return KickRun(phases, np.array([charge for _, charge, _ in plan]), response.shift_s,
                   response.residual_s, period, swing, cycle_points(quiet, kick_times[0], period))


def sensitivity(kicks, q_max):
    """ISF fitted to the kicks."""
    try:
        isf, _ = fit_isf(kicks.phases, kicks.shifts_s, kicks.charges_c, kicks.period_s, q_max, HARMONICS)
    except MeasurementError as error:
        raise BenchError(f"impulse sensitivity: {error}") from None
    return isf


# FROZEN STAGE

def cell_deck(header, netlist, vdd, band, cycle, frequency):
    runs = []
    for index, levels in enumerate(cycle):
        runs += [f"alterparam {name}_level = {level:.5f}" for name, level in zip(FROZEN_NODES, levels)]
        runs += ["alterparam mode = 0", "reset", "op", f"echo FEED {index} $&i(vfeed_p0) $&i(vfeed_n0)",
                 "destroy all"]
        for mode, sign, output in (("differential", -1, "v(p0,n0)"), ("common", 1, "v(common)")):
            runs += [f"alterparam mode = {sign}", "reset", f"noise {output} iin {NOISE_SWEEP}",
                     "setplot noise1", f"wrdata cell_{mode}_{index}.dat inoise_spectrum", "destroy all"]
        runs += ["alterparam mode = 0", "reset", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                 "let yr = real(1 / v(p0))", "let yi = imag(1 / v(p0))",
                 f"echo CELL {index} $&yr $&yi", "destroy all"]
    body = "\n".join(runs)
    levels = " ".join(f"{name}_level = {vdd / 2}" for name in FROZEN_NODES)
    held = "\n".join(f"vhold_{node} {node} 0 {{{node}_level}}" for node in FROZEN_NODES if node not in FED_NODES)
    fed = "\n".join(f"vfeed_{node} feed_{node} 0 {{{node}_level}}\nlfeed_{node} feed_{node} {node} 1e6"
                     for node in FED_NODES)
    return common(header, netlist) + f"""* frozen ring stage
.param {levels} mode = 1
vdd vdd 0 {vdd}
{band_sources(band, vdd)}

* BIAS AND OTHER STAGES HELD
* Stage 0 is the one that drives p0 and n0, and its inputs are outputs of stage 4. The bias and
* the outputs of stages 2 to 4 are held by ideal sources at the cycle's levels, so that the
* bias generator's noise and that of the stages held stay out of stage 0's.
{held}

* STAGES 0 AND 1 HELD AT DC ONLY
* A held input alone leaves the outputs where the DC balance puts them, far from the cycle's
* levels, so the outputs of stage 0 and of the stage it drives are fed their levels through
* large inductors, which are noiseless and open at the offsets and the ring frequency.
{fed}

* RING AND ITS LOADS
* The whole vco is used rather than one delay cell, so that an extracted vco, which holds no
* subcircuit of its own, serves as well as the schematic.
{ring_lines(netlist)}

* INJECTION AND SENSING
* One source drives both outputs through noiseless mirrors, in phase (mode 1), in
* antiphase (mode -1) or into p0 alone (mode 0).
iin 0 inject dc 0 ac 1
vinject inject 0 0
fp 0 p0 vinject 1
fn 0 n0 vinject {{mode}}
ecommon common 0 poly(2) p0 0 n0 0 0 0.5 0.5

.control
set wr_singlescale
{body}
.endc
.end
"""


def cell_noise(folder, header, netlist, vdd, band, cycle, frequency):
    """Noise current of the frozen stage in antiphase and in phase at each point, the p0
    capacitance, and the mean feed current over its largest.

    The feeds carry the cycle's capacitive current, which averages to zero over a cycle when
    the frozen points are true to the ring.
    """
    outputs = [f"cell_{mode}_{index}.dat" for index in range(len(cycle)) for mode in ("differential", "common")]
    text = run_deck(folder, "cell", cell_deck(header, netlist, vdd, band, cycle, frequency), outputs)
    capacitance, feeds = [], []
    spectra = {"differential": [], "common": []}
    for index in range(len(cycle)):
        match = re.search(rf"^CELL {index} (\S+) (\S+)\s*$", text, re.M)
        feed = re.search(rf"^FEED {index} (\S+) (\S+)\s*$", text, re.M)
        if not match or not feed:
            raise BenchError(f"frozen stage point {index} gave no admittance or no feed current")
        capacitance.append(float(match.group(2)) / (2 * np.pi * frequency))
        feeds.append((float(feed.group(1)), float(feed.group(2))))
        for mode, rows in spectra.items():
            data = read_columns(folder / f"cell_{mode}_{index}.dat", 2)
            rows.append(data[:, 1] ** 2)
    if min(capacitance) <= 0:
        raise BenchError("the frozen stage's output is not capacitive at the ring frequency")
    feeds = np.array(feeds)
    balance = float(np.max(np.abs(np.mean(feeds, axis=0))) / np.max(np.abs(feeds)))
    return (data[:, 0], np.array(spectra["differential"]), np.array(spectra["common"]),
            float(np.mean(capacitance)), balance)


# BIAS SLOPES

def slope_deck(header, netlist, vdd, band, runs, stop, step):
    """The ring with vbn and vbp driven by sources, one tran for each run (name, vbn, vbp)."""
    control = []
    for name, level_n, level_p in runs:
        control += [f"alterparam vbn_level = {level_n:.6f}", f"alterparam vbp_level = {level_p:.6f}", "reset",
                    f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.dat v(p0)-v(n0)", "destroy all"]
    body = "\n".join(control)
    return common(header, netlist) + f"""* ring with both bias nodes driven
.param vbn_level = {vdd / 2} vbp_level = {vdd / 2}
vdd vdd 0 {vdd}
{band_sources(band, vdd)}
vbn vbn 0 {{vbn_level}}
vbp vbp 0 {{vbp_level}}
{ring_lines(netlist)}
{started_ring_control(vdd, body)}"""


@dataclass
class Slopes:
    vbn_hz_per_v: float      # df/dvbn at fixed vbp
    vbp_hz_per_v: float      # df/dvbp at fixed vbn


def bias_slopes(folder, header, netlist, vdd, band, levels, period):
    """Partial slopes of the ring frequency in vbn and vbp, by central differences about the
    cycle's mean levels, each node stepped with the other held."""
    level_n, level_p = levels
    runs = [("slope_vbn_up", level_n + SLOPE_STEP_V, level_p), ("slope_vbn_down", level_n - SLOPE_STEP_V, level_p),
            ("slope_vbp_up", level_n, level_p + SLOPE_STEP_V), ("slope_vbp_down", level_n, level_p - SLOPE_STEP_V)]
    step = period / SEARCH_STEPS_PER_CYCLE
    stop = SLOPE_CYCLES * period
    run_deck(folder, "slopes", slope_deck(header, netlist, vdd, band, runs, stop, step),
             [f"{name}.dat" for name, _, _ in runs])
    hz = {}
    for name, _, _ in runs:
        data = read_columns(folder / f"{name}.dat", 2)
        time, ring = strictly_increasing(data[:, 0], data[:, 1])
        rises = crossings(time, ring, 0.0)
        rises = rises[rises > SLOPE_SETTLE_CYCLES * period]
        if rises.size < (SLOPE_CYCLES - SLOPE_SETTLE_CYCLES) // 2:
            raise BenchError(f"{name}: the ring with its bias held gave {rises.size} settled cycles")
        hz[name] = (rises.size - 1) / (rises[-1] - rises[0])
    slopes = {node: (hz[f"slope_{node}_up"] - hz[f"slope_{node}_down"]) / (2 * SLOPE_STEP_V)
              for node in ("vbn", "vbp")}
    if not slopes["vbn"] > 0 or not slopes["vbp"] < 0:
        raise BenchError(f"the ring must speed up as vbn rises and slow as vbp rises: df/dvbn "
                         f"{slopes['vbn']:.4g} Hz/V, df/dvbp {slopes['vbp']:.4g} Hz/V")
    return Slopes(slopes["vbn"], slopes["vbp"])


# PUMP 1 AND THE BIAS NODES

def pump_deck(header, netlist, vdd, vctrl, cells=(("xcp1", "pump 1"),), level=None, output="pump_noise.dat"):
    """Pump cells with both halves on, their outputs joined and held at level (vctrl unless
    given), the bias from vctrl. The noise is that of the current into the held node, all cells
    together. cells names each instance and says whose it is."""
    level = vctrl if level is None else level
    pumps = "\n".join(pump_line(netlist, name, "out", up="up", upb="upb", dn="dn", dnb="dnb") for name, _ in cells)
    return common(header, netlist) + f"""* {cells[0][1]} in lock
vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 {vctrl:.5f}
{bias_lines(netlist)}

* BOTH HALVES OF EVERY CELL ON, OUTPUT HELD
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
{pumps}
vout held 0 dc {level:.5f} ac 1
vsense out held 0
hsense sense 0 vsense 1

.control
set wr_singlescale
noise v(sense) vout {NOISE_SWEEP}
setplot noise1
wrdata {output} onoise_spectrum
.endc
.end
"""


def pump2_deck(header, netlist, vdd, vctrl, vbp):
    """Pump 2's cells, held at vbp's level in lock."""
    cells = tuple((f"xcp2_{index}", "pump 2") for index in range(PUMP2_CELLS))
    return pump_deck(header, netlist, vdd, vctrl, cells, vbp, "pump2_noise.dat")


BIAS_OUTPUTS = (("frequency", "v(frequency)"), ("vbn", "v(vbn)"), ("vbp", "v(vbp)"))


def frequency_output(slope_vbn, slope_vbp):
    """Controlled source whose voltage is the ring's frequency deviation in Hz, df/dvbn v(vbn) +
    df/dvbp v(vbp), so that noise common to both nodes adds with its sign. It is noiseless."""
    slopes = (slope_vbn, slope_vbp)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value != 0 for value in slopes):
        raise BenchError(f"bias slopes must be finite and non-zero, not {slopes}")
    return f"efrequency frequency 0 poly(2) vbn 0 vbp 0 0 {slope_vbn:.9e} {slope_vbp:.9e}"


def bias_noise_control(source):
    """Control lines of the three noise runs of BIAS_OUTPUTS, with source as the input."""
    lines = []
    for name, output in BIAS_OUTPUTS:
        lines += ["reset", f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata {name}_noise.dat onoise_spectrum", "destroy all"]
    return "\n".join(lines)


def read_bias_noise(folder):
    """Frequency and the densities of BIAS_OUTPUTS (Hz^2/Hz, then V^2/Hz), on one frequency axis."""
    spectra = {}
    for name, _ in BIAS_OUTPUTS:
        data = read_columns(Path(folder) / f"{name}_noise.dat", 2)
        spectra[name] = data
    axis = spectra["frequency"][:, 0]
    for name, data in spectra.items():
        if data.shape != spectra["frequency"].shape or not np.allclose(data[:, 0], axis, rtol=1e-9):
            raise BenchError(f"{name}_noise.dat is not on the frequency axis of the others")
        if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] <= 0):
            raise BenchError(f"{name}_noise.dat holds a density that is not a positive number")
    return axis, {name: data[:, 1] ** 2 for name, data in spectra.items()}


def bias_deck(header, netlist, vdd, band, vctrl, slopes):
    pumps = "\n".join(pump_line(netlist, f"xcp2_{index}", "vbp") for index in range(PUMP2_CELLS))
    return common(header, netlist) + f"""* bias nodes with vctrl held
vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 dc {vctrl:.5f} ac 1
{band_sources(band, vdd)}
{bias_lines(netlist)}
{ring_lines(netlist)}

* PUMPS AT REST
{pump_line(netlist, "xcp1", "vctrl")}
{pumps}

* FREQUENCY-EQUIVALENT OUTPUT
{frequency_output(slopes.vbn_hz_per_v, slopes.vbp_hz_per_v)}

.control
set wr_singlescale
{bias_noise_control("vctrl")}
.endc
.end
"""


def pump_and_bias_noise(folder, header, netlist, vdd, band, vctrl, vbp, slopes):
    """Pump 1's and pump 2's noise with both halves on (frequency, A^2/Hz each) and the bias
    nodes' noise as read_bias_noise gives it."""
    run_deck(folder, "pump", pump_deck(header, netlist, vdd, vctrl), ["pump_noise.dat"])
    pump = read_columns(folder / "pump_noise.dat", 2)
    run_deck(folder, "pump2", pump2_deck(header, netlist, vdd, vctrl, vbp), ["pump2_noise.dat"])
    pump2 = read_columns(folder / "pump2_noise.dat", 2)
    if pump2.shape != pump.shape or not np.allclose(pump2[:, 0], pump[:, 0], rtol=1e-9):
        raise BenchError("pump2_noise.dat is not on the frequency axis of pump_noise.dat")
    run_deck(folder, "bias", bias_deck(header, netlist, vdd, band, vctrl, slopes),
             [f"{name}_noise.dat" for name, _ in BIAS_OUTPUTS])
    bias_hz, bias = read_bias_noise(folder)
    return pump[:, 0], pump[:, 1] ** 2, pump2[:, 1] ** 2, bias_hz, bias


# ESTIMATE

@dataclass
class Estimate:
    offsets_hz: tuple
    vco_dbc_hz: np.ndarray
    pump_a2_hz: np.ndarray
    pump2_a2_hz: np.ndarray
    bias_hz2_hz: np.ndarray      # frequency noise from both bias nodes, correlated parts with their sign
    vbn_v2_hz: np.ndarray
    vbp_v2_hz: np.ndarray
    slopes: Slopes
    isf_rms: float
    isf_dc: float
    corner_hz: object
    q_max_c: float
    node_cap_f: float
    ring_hz: float
    residual_s: float
    pump_duty: float
    feed_balance: float

    def fields(self):
        return {
            "noise_offset_hz": [float(value) for value in self.offsets_hz],
            "vco_phase_noise_dbc_hz": [float(value) for value in self.vco_dbc_hz],
            "pump_noise_a2_hz": [float(value) for value in self.pump_a2_hz],
            "pump2_noise_a2_hz": [float(value) for value in self.pump2_a2_hz],
            "bias_noise_hz2_hz": [float(value) for value in self.bias_hz2_hz],
        }

    def coherence(self):
        """Real part of the cross-spectrum of vbn and vbp over the root of their product, at each
        offset, from the frequency-equivalent noise and the two node noises alone."""
        slope_n, slope_p = self.slopes.vbn_hz_per_v, self.slopes.vbp_hz_per_v
        apart = slope_n ** 2 * self.vbn_v2_hz + slope_p ** 2 * self.vbp_v2_hz
        cross = (self.bias_hz2_hz - apart) / (2 * slope_n * slope_p)
        return cross / np.sqrt(self.vbn_v2_hz * self.vbp_v2_hz)


def estimate(context):
    folder = Path(context["folder"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = context["header"], context["netlist"]
    vdd, band, vctrl = float(context["vdd"]), int(context["band"]), float(context["vctrl_v"])
    ref_hz = float(context["ref_hz"])
    offsets = np.array(OFFSETS_HZ)

    kicks = kick_ring(folder, header, netlist, vdd, band, vctrl)
    ring_hz = 1 / kicks.period_s
    frequency_hz, differential, common_mode, node_cap, balance = cell_noise(
        folder, header, netlist, vdd, band, kicks.cycle, ring_hz)
    q_max = node_cap * kicks.swing_v
    isf = sensitivity(kicks, q_max)
    bias_levels = np.mean(kicks.cycle[:, [FROZEN_NODES.index("vbn"), FROZEN_NODES.index("vbp")]], axis=0)
    slopes = bias_slopes(folder, header, netlist, vdd, band, bias_levels, kicks.period_s)

    # The n output of a stage repeats its p output half a cycle later, so its ISF is the
    # p output's shifted by half a cycle.
    patterns = {"differential": lambda phase: isf(phase) - isf(np.asarray(phase) + 0.5),
                "common": lambda phase: isf(phase) + isf(np.asarray(phase) + 0.5)}
    dense = np.logspace(3, 9, 121)
    try:
        ring, wide = [], []
        for mode, spectra in (("differential", differential), ("common", common_mode)):
            white = np.array([log_interpolate(frequency_hz, spectrum, [ring_hz])[0] for spectrum in spectra])
            for offsets_used, out in ((offsets, ring), (dense, wide)):
                baseband = np.array([log_interpolate(frequency_hz, spectrum, offsets_used) for spectrum in spectra])
                out.append(NoiseSource(patterns[mode], STAGES, white, baseband))
        phase_noise = hajimiri_lee(offsets, q_max, ring)
        corner = hajimiri_lee(dense, q_max, wide).corner_hz(dense)

        pump_hz, pump_on, pump2_on, bias_hz, bias = pump_and_bias_noise(folder, header, netlist, vdd, band, vctrl,
                                                                        bias_levels[1], slopes)
        duty = PUMP_ON_S * ref_hz
        white_band = (pump_hz >= 1e6) & (pump_hz <= 1e9)
        pump = switched_noise(log_interpolate(pump_hz, pump_on, offsets), float(np.min(pump_on[white_band])), duty)
        pump2 = switched_noise(log_interpolate(pump_hz, pump2_on, offsets), float(np.min(pump2_on[white_band])),
                               duty)
        bias_nodes = {name: log_interpolate(bias_hz, density, offsets) for name, density in bias.items()}
    except MeasurementError as error:
        raise BenchError(str(error)) from None

    result = Estimate(OFFSETS_HZ, phase_noise.dbc_hz, pump, pump2, bias_nodes["frequency"], bias_nodes["vbn"],
                      bias_nodes["vbp"], slopes, isf.rms, isf.dc, corner, q_max, node_cap,
                      ring_hz, kicks.residual_s, duty, balance)
    (folder / "noise.json").write_text(json.dumps(result.fields(), indent=1) + "\n")
    return result


def measure(context):
    return estimate(context).fields()


def estimate_figures(result):
    """Printed figures of an estimate, all of them estimates."""
    def at(offset_hz, values, log_values=False):
        x = np.log10(result.offsets_hz)
        if log_values:
            return float(np.exp(np.interp(math.log10(offset_hz), x, np.log(values))))
        return float(np.interp(math.log10(offset_hz), x, values))

    return [
        ("vco_pn_10khz_dbc_hz", at(1e4, result.vco_dbc_hz)),
        ("vco_pn_1mhz_dbc_hz", at(1e6, result.vco_dbc_hz)),
        ("vco_pn_10mhz_dbc_hz", at(1e7, result.vco_dbc_hz)),
        ("isf_rms", result.isf_rms),
        ("isf_dc", result.isf_dc),
        ("pn_corner_hz", result.corner_hz if result.corner_hz is not None else math.nan),
        ("ring_mhz", result.ring_hz / 1e6),
        ("q_max_fc", result.q_max_c * 1e15),
        ("node_cap_ff", result.node_cap_f * 1e15),
        ("kick_residual_ps", result.residual_s * 1e12),
        ("feed_balance_pct", 100 * result.feed_balance),
        ("pump_noise_1mhz_a2_hz", at(1e6, result.pump_a2_hz, True)),
        ("pump2_noise_1mhz_a2_hz", at(1e6, result.pump2_a2_hz, True)),
        ("bias_noise_1mhz_hz2_hz", at(1e6, result.bias_hz2_hz, True)),
        ("vbn_noise_1mhz_v2_hz", at(1e6, result.vbn_v2_hz, True)),
        ("vbp_noise_1mhz_v2_hz", at(1e6, result.vbp_v2_hz, True)),
        ("bias_coherence_10khz", at(1e4, result.coherence())),
        ("bias_coherence_1mhz", at(1e6, result.coherence())),
        ("slope_vbn_mhz_per_v", result.slopes.vbn_hz_per_v / 1e6),
        ("slope_vbp_mhz_per_v", result.slopes.vbp_hz_per_v / 1e6),
    ]


# STANDALONE BENCH

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        log(f"run under the sign-off tool: {error}")
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    search = folder / "search"
    search.mkdir(exist_ok=True)
    try:
        band, vctrl = find_point(search, header, netlist, vdd)
        log(f"800 MHz point: band {band}, vctrl {vctrl:.4f} V")
        searched = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = estimate({"header": header, "netlist": netlist, "folder": str(folder), "vdd": vdd,
                           "corner": os.environ.get("SIGNOFF_CORNER", ""), "band": band,
                           "vctrl_v": vctrl, "ref_hz": REF_HZ})
    except (BenchError, spice.SpiceError, MeasurementError, OSError) as error:
        log(str(error))
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = estimate_figures(result) + [
        ("noise_band", band),
        ("noise_vctrl_v", vctrl),
        ("search_cpu_s", searched.ru_utime + searched.ru_stime),
        ("noise_cpu_s", usage.ru_utime + usage.ru_stime - searched.ru_utime - searched.ru_stime),
    ]
    if result.corner_hz is None:
        log("flicker stays under the white noise down to 1 kHz: no 1/f^3 corner in the sweep")
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            log(f"figure {name} is not a number")
            return 1
    print("# These are estimates. ngspice has no periodic noise analysis, so the phase noise is device noise"
          " from .noise at frozen points of the cycle, weighted by the ISF of a kicked transient.")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
