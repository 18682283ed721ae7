#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hoysel import spice  # noqa: E402
from hoysel.measure import MeasurementError, crossings, ripple_amplitude, strictly_increasing  # noqa: E402
from hoysel.figures import figure_lines, model_figures  # noqa: E402
from hoysel.parameters import BANDS, ParameterError, Parameters  # noqa: E402

WINDOW_MARGIN = 0.55  # control window is 0.55 V to vdd - 0.55 V
CLAMP_FLOOR = 0.40
TARGET_HZ = 800e6
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 2
MEASURED_CYCLES = 3
GUESS_SPREAD = 1.08  # how far a predicted frequency may be off, as a ratio
MAX_TRIES = 3
PILOT_STEP = 40e-12
PILOT_STOP = {0: 2.5e-9, 7: 4e-9}  # at the clamp floor, stretched as the loads' overdrive falls
TUNING_POINTS = 5
KV_STEP = 0.025  # half of the local K_v step
VBP_INJECT = 5e-6  # into vbp, both ways, for K_p
VBP_POINTS = 5
VBP_OFFSETS = (-0.6, 0.85, 0.025)  # first, last and step of vbp - vctrl
PUMP2_CELLS = 4
KICK_PULSES_NS = (-2.0, -1.5, -1.0, -0.5, -0.2, 0.2, 0.5, 1.0, 1.5, 2.0)  # up negative
KICK_EDGE_NS = 0.04
KICK_START_NS = 8.0
KICK_STOP_NS = 24.0  # the fourth timed edge comes by 22.4 ns at every corner
KICK_TIMED_NS = 18.0  # ring edges from here on are compared with the run without a pulse
C1_HZ = 25e6
DIVIDER_PERIODS = 4  # output periods that must each hold 8 input cycles
DIVIDER_ROUNDS = 3
PFD_REF_NS = 10.0
PFD_WIDE_OFFSETS_NS = (0.5, 1.0, 1.5, 2.0)
PFD_WINDOW_OFFSETS_NS = (0.05, 0.1, 0.2, 0.3)
PFD_WINDOW_DEFAULT = 150e-12
PFD_CHARGE_ERRORS_NS = (-0.05, 0.0, 0.05)  # feedback minus reference at the PFD's pins
PFD_CHARGE_CYCLES = 3
PFD_CHARGE_WINDOW_NS = (-1.0, 3.0)  # around the last reference edge, holding the whole pulse
PRESET_DEFAULT_SETTLE = 100e-9
LEVEL_MARGIN = 0.05  # span either side of the loop's start level that its curves must cover
PRESET_TOLERANCE = 5e-3
DROOP_SHORT = 10e-6
SUPPLY_STEP = 0.05
RIPPLE_SEEDS = tuple(range(1, 11))  # the pump bench's ten samples
RIPPLE_REF_NS = 10.0
RIPPLE_FIRST_EDGE_NS = 2.0
RIPPLE_OFFSETS_NS = (-0.1, -0.05, 0.0, 0.05, 0.1)  # feedback minus reference, one cycle each
RIPPLE_LOCK_CYCLES = 4
RIPPLE_MEASURED_CYCLES = 2  # the last ones of the lock run
RIPPLE_LOCK_TOLERANCE = 0.05  # pump 1's charge a cycle in lock, as a share of its charge across 100 ps
RIPPLE_VBP_SPREAD = 0.1  # a sample's vbp at time zero against the nominal one; mismatch moves it by 15 mV

PFD_DRIVERS = [
    "* CLOCK DRIVERS",
    ".subckt bench_inverter in out vdd vss",
    "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ".ends bench_inverter",
    "",
]


def log(message):
    print(message, file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    """A block measurement that could not be made."""


@dataclass
class Context:
    header: str
    netlist: str
    folder: Path
    vdd: float
    corner: str
    temp: float

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"run under the sign-off tool: {', '.join(missing)} not set")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_TEMP", "25")))


def subcircuit_ports(text):
    ports = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", text, re.I | re.M):
        ports[match.group(1).lower()] = match.group(2).split()
    return ports


def band_bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


# FIGURES FROM WAVEFORMS AND CURVES

def operating_point(vctrl_points, tuning_hz, low, high, target):
    """Band whose target crossing inside the window lies nearest mid-window, and its vctrl there."""
    middle = (low + high) / 2
    best = None
    for band, row in enumerate(tuning_hz):
        # A monotone cubic through the log frequencies follows the bend of the curve between
        # points, which a straight line misses by a few percent
        curve = PchipInterpolator(vctrl_points, np.log(row))
        for (v0, f0), (v1, f1) in zip(zip(vctrl_points, row), zip(vctrl_points[1:], row[1:])):
            if v0 < low - 1e-9 or v1 > high + 1e-9:
                continue
            if min(f0, f1) <= target <= max(f0, f1):
                if f0 == target or f1 == target:
                    vctrl = v0 if f0 == target else v1
                else:
                    vctrl = brentq(lambda v: curve(v) - math.log(target), v0, v1)
                if best is None or abs(vctrl - middle) < abs(best[1] - middle):
                    best = (band, float(vctrl))
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:g} MHz inside the window")
    return best


def rest_and_slope(offsets, current):
    """Offset at which a rising current crosses zero, and its slope there."""
    offsets = np.asarray(offsets, dtype=float)
    current = np.asarray(current, dtype=float)
    sign = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0]
    if sign.size != 1:
        raise BenchError("the vbp current does not cross zero exactly once")
    index = int(sign[0])
    step = offsets[index + 1] - offsets[index]
    rest = offsets[index] - current[index] * step / (current[index + 1] - current[index])
    near = np.abs(offsets - rest) <= 1.5 * step
    slope = np.polyfit(offsets[near], current[near], 1)[0]
    return float(rest), float(slope)


def pole(frequency, magnitude):
    """First frequency at which a magnitude falls 3 dB under its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("no pole inside the AC sweep")
    index = int(below[0])
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    z0, z1 = magnitude[index - 1], magnitude[index]
    return math.exp(f0 + (f1 - f0) * (target - z0) / (z1 - z0))


def points_around(points, level, margin=LEVEL_MARGIN):
    """The rising points that bracket level - margin to level + margin. The model interpolates
    the pump, charge and vbp curves linearly in vctrl, so a loop whose vctrl stays inside that
    span reads no other point."""
    below = [point for point in points if point <= level - margin]
    above = [point for point in points if point >= level + margin]
    low = below[-1] if below else points[0]
    high = above[0] if above else points[-1]
    return [point for point in points if low <= point <= high]


def divides_by_eight(time_axis, source, output, start, threshold):
    """True when every output period after start holds exactly 8 rises of the differential source."""
    output_rises = crossings(time_axis, output, threshold)
    output_rises = output_rises[output_rises > start]
    if output_rises.size < DIVIDER_PERIODS + 1:
        return False
    source_rises = crossings(time_axis, source, 0.0)
    counts = [np.count_nonzero((source_rises > a) & (source_rises <= b))
              for a, b in zip(output_rises, output_rises[1:])]
    return all(count == 8 for count in counts)


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and its draw fixed by seed."""
    switch = re.compile(r"^(\s*\.param\s+mc_mm_switch\s*=\s*)\S+[ \t]*$", re.I | re.M)
    if len(switch.findall(text)) != 1:
        raise BenchError("the header does not set MC_MM_SWITCH once on a line of its own")
    seed_line = re.compile(r"^[ \t]*\.options?[ \t]+seed[ \t]*=[ \t]*\S+[ \t]*$\n?", re.I | re.M)
    text = seed_line.sub("", switch.sub(r"\g<1>1", text))
    if re.search(r"\bseed\b", text, re.I):
        raise BenchError("the header sets the seed on a line that can't be replaced")
    return text.rstrip("\n") + f"\n.option seed={int(seed)}\n"


def clock_pwl(edges_ns, period_ns, vdd, edge_ns=0.07):
    """PWL source of a clock that rises at each edge and stays high for half a period."""
    edges = [float(edge) for edge in edges_ns]
    if not edges or not all(math.isfinite(edge) for edge in edges) or edges[0] <= 0:
        raise BenchError(f"clock edges {edges_ns} must be finite and after time zero")
    if any(later - earlier <= period_ns / 2 + 2 * edge_ns for earlier, later in zip(edges, edges[1:])):
        raise BenchError(f"clock edges {edges_ns} overlap their own high phase")
    points = ["0 0"]
    for edge in edges:
        fall = edge + period_ns / 2
        points += [f"{edge:.4f}n 0", f"{edge + edge_ns:.4f}n {vdd}", f"{fall:.4f}n {vdd}", f"{fall + edge_ns:.4f}n 0"]
    return f"pwl({' '.join(points)})"


def zero_charge_offset(offsets, charges):
    """Feedback offset at which a cycle's net pump charge is zero, from cycles at rising offsets.

    The charge bends with the offset, so the zero comes from a quadratic through the two points
    that bracket it and the nearer neighbour of the pair.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or not np.all(np.isfinite(offsets)) \
            or not np.all(np.isfinite(charges)) or np.any(np.diff(offsets) <= 0):
        raise BenchError(f"no zero-charge offset from offsets {offsets} and charges {charges}")
    changes = np.nonzero(np.sign(charges[:-1]) * np.sign(charges[1:]) <= 0)[0]
    if changes.size != 1:
        raise BenchError(f"the pump charge changes sign {changes.size} times over offsets {offsets}")
    index = int(changes[0])
    low, high = offsets[index], offsets[index + 1]
    if offsets.size == 2:
        return float(low + (high - low) * charges[index] / (charges[index] - charges[index + 1]))
    if index == 0:
        chosen = [0, 1, 2]
    elif index + 2 >= offsets.size:
        chosen = [index - 1, index, index + 1]
    else:
        near = abs(offsets[index - 1] - low) <= abs(offsets[index + 2] - high)
        chosen = [index - 1, index, index + 1] if near else [index, index + 1, index + 2]
    curve = np.polynomial.Polynomial.fit(offsets[chosen], charges[chosen], 2)
    roots = [root.real for root in curve.roots() if abs(root.imag) < 1e-12 and low <= root.real <= high]
    if len(roots) != 1:
        raise BenchError(f"the pump charge has no single zero between {low:g} and {high:g}")
    return float(roots[0])


def worst_ripple(samples):
    """The mismatch sample with the largest vbp ripple."""
    if not samples:
        raise BenchError("no ripple sample")
    for sample in samples:
        if not (math.isfinite(sample["ripple_v"]) and sample["ripple_v"] > 0):
            raise BenchError(f"seed {sample['seed']} gave a ripple of {sample['ripple_v']} V")
    return max(samples, key=lambda sample: sample["ripple_v"])


class Ring:
    """One free-running point of the loaded ring: band, vctrl and a current into vbp."""

    def __init__(self, name, band, vctrl, inject=0.0, guess_hz=None, pilot=False):
        self.name = name
        self.band = band
        self.vctrl = vctrl
        self.inject = inject
        self.guess_hz = guess_hz
        self.pilot = pilot
        self.pilot_stop = None
        self.result = None

    def timing(self):
        if self.pilot:
            return self.pilot_stop, PILOT_STEP, 0.0
        slow_period = GUESS_SPREAD / self.guess_hz
        step = 1.0 / (self.guess_hz * GUESS_SPREAD * STEPS_PER_CYCLE)
        settle = SETTLE_CYCLES * slow_period
        return settle + (MEASURED_CYCLES + 1.2) * slow_period, step, settle


def pilot_stop(band, vctrl, vdd):
    # The ring slows roughly with the loads' overdrive, vdd - vctrl less a threshold
    overdrive = max(vdd - 0.35 - vctrl, 0.1)
    return PILOT_STOP.get(band, max(PILOT_STOP.values())) * (vdd - 0.35 - CLAMP_FLOOR) / overdrive


class Blocks:
    def __init__(self, context):
        self.context = context
        self.vdd = context.vdd
        self.folder = Path(context.folder)
        self.text = Path(context.netlist).read_text()
        self.ports = subcircuit_ports(self.text)
        self.runs = []
        self.phase_step = False
        self.start_level = None  # set for a phase-step fit, whose curves are read only near it
        self.lock = threading.Lock()
        self.figures = []
        self.low = WINDOW_MARGIN
        self.high = self.vdd - WINDOW_MARGIN
        points = [CLAMP_FLOOR] + list(np.linspace(self.low, self.high, TUNING_POINTS - 1))
        self.tuning_vctrl = [round(float(point), 4) for point in points]
        missing = [cell for cell in ("pfd", "charge_pump", "loop_cap", "bias_gen", "vco", "d2s",
                                     "tspc_div8", "out_buffer") if cell not in self.ports]
        if missing:
            raise BenchError(f"cells missing from the netlist: {', '.join(missing)}")

    # DECK PIECES

    def instance(self, name, cell, nets):
        ports = self.ports[cell]
        unknown = [port for port in ports if port.lower() not in nets]
        if unknown:
            raise BenchError(f"{name}: no net for port {', '.join(unknown)} of {cell}")
        return f"{name} {' '.join(nets[port.lower()] for port in ports)} {cell}"

    def preamble(self, title, header=None):
        return [f"Hoysel model bench: {title}, corner {self.context.corner}",
                f".include {header or self.context.header}", f".include {self.context.netlist}", ""]

    def pump(self, name, out, up="vss", upb="vdd", dn="vss", dnb="vdd", hold="vss", vctrl="vctrl",
             vbn="vbn"):
        return self.instance(name, "charge_pump", {"up": up, "upb": upb, "dn": dn, "dnb": dnb,
                                                     "out": out, "vctrl": vctrl, "vbn": vbn,
                                                     "hold": hold, "vdd": "vdd", "vss": "vss"})

    def ring_core(self, ring_present=True, pump2=("vss", "vdd", "vss", "vdd")):
        # Ring with the loads of pll_core, pump 1 resting, pump 2 on vbp (resting unless driven)
        lines = ["* BIAS AND RING",
                 self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                     "vbp": "vbp", "vdd": "vdd", "vss": "vss"})]
        if not ring_present:
            lines += ["", "* PUMPS AT REST"] + [self.pump(f"xcp2_{index}", "vbp") for index in range(PUMP2_CELLS)]
            return lines
        ring = {"vbn": "vbn", "vbp": "vbp", "band0": "band0", "band1": "band1", "band2": "band2",
                "vdd": "vdd", "vss": "vss"}
        for stage in range(5):
            ring[f"outp{stage}"] = f"p{stage}"
            ring[f"outn{stage}"] = f"n{stage}"
        lines.append(self.instance("xvco", "vco", ring))
        lines.append("")
        lines.append("* LOADS OF THE RING")
        for stage in range(1, 5):
            lines.append(self.instance(f"xd2s{stage}", "d2s", {"inp": f"p{stage}", "inn": f"n{stage}",
                                                                "out": f"conv{stage}", "vbn": "vbn",
                                                                "vdd": "vdd", "vss": "vss"}))
        lines.append(self.instance("xdiv", "tspc_div8", {"clk": "conv2", "rst_n": "vdd", "out": "fb",
                                                          "vdd": "vdd", "vss": "vss"}))
        lines.append(self.instance("xbuf", "out_buffer", {"inp": "p0", "inn": "n0", "out": "clk_out",
                                                           "vbn": "vbn", "vdd": "vdd", "vss": "vss"}))
        lines.append("cload clk_out vss 50f")
        lines.append("")
        lines.append("* PUMPS")
        lines.append(self.pump("xcp1", "vctrl"))
        for index in range(PUMP2_CELLS):
            lines.append(self.pump(f"xcp2_{index}", "vbp", *pump2))
        return lines

    def near_start(self, points):
        return list(points) if self.start_level is None else points_around(points, self.start_level)

    def check_near_start(self, what, levels):
        far = max(abs(level - self.start_level) for level in levels)
        if far > LEVEL_MARGIN:
            raise BenchError(f"{what} comes {far * 1e3:.1f} mV from the start level {self.start_level:.4f} V, "
                             f"beyond the {LEVEL_MARGIN * 1e3:.0f} mV that the pump and vbp curves cover")

    def loop_cap(self, vctrl="vctrl"):
        return self.instance("xcap", "loop_cap", {"vctrl": vctrl, "band0": "band0", "band1": "band1",
                                                   "band2": "band2", "vdd": "vdd", "vss": "vss"})

    def run(self, decks, allowed=()):
        runs = spice.run_many(self.folder, decks, allowed=allowed)
        with self.lock:
            self.runs += runs
        log(", ".join(f"{run.name} {run.cpu_seconds:.1f} s" for run in runs) + " of CPU")
        return runs

    # RING RUNS

    def ring_deck(self, conditions, tag):
        vdd = self.vdd
        lines = self.preamble("loaded ring") + [
            "* SUPPLIES",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "",
            "* CONTROL, BAND AND VBP INJECTION",
            f".param vc={vdd / 2} b0=0 b1=0 b2=0 iinj=0",
            "vctl vcs 0 {vc}",
            "rctl vcs vctrl 1k",
            self.loop_cap(),
            "vb0 band0 0 {b0}",
            "vb1 band1 0 {b1}",
            "vb2 band2 0 {b2}",
            "iinj 0 vbp {iinj}",
            "",
        ] + self.ring_core() + [
            "",
            "* Start away from the metastable point",
            f".ic v(p0)={vdd - 0.05:.4g} v(n0)={vdd - 0.45:.4g}",
            ".save v(p0) v(n0) v(p2) v(n2) v(vbp)",
            ".option method=trap klu",
            "",
            ".control",
        ]
        for index, condition in enumerate(conditions):
            stop, step, _ = condition.timing()
            bits = band_bits(condition.band, vdd)
            lines += [
                f"alterparam vc={condition.vctrl:.6g}",
                f"alterparam b0={bits[0]:g}",
                f"alterparam b1={bits[1]:g}",
                f"alterparam b2={bits[2]:g}",
                f"alterparam iinj={condition.inject:.6g}",
                "reset",
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                f"wrdata {tag}_{index}.txt v(p0)-v(n0) v(p2) v(n2) v(vbp)",
                "destroy all",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def read_ring(self, run, index, condition):
        _, step, settle = condition.timing()
        table = run.data(f"{run.name}_{index}.txt")
        time_axis, ring, p2, n2, vbp = strictly_increasing(*table.T)
        rises = crossings(time_axis, ring, 0.0)
        if rises.size < 3:
            return None
        if condition.pilot:
            rises = rises[-3:]
        else:
            settled = rises[rises > settle]
            if settled.size < MEASURED_CYCLES + 1:
                # Too slow for its window: a rough frequency from the last rises sizes the next try
                return {"hz": 2.0 / (rises[-1] - rises[-3]), "complete": False}
            rises = settled
        period = (rises[-1] - rises[0]) / (rises.size - 1)
        window = (time_axis >= rises[0]) & (time_axis <= rises[-1])
        return {"hz": 1.0 / period, "steps": period / step, "vbp": float(np.mean(vbp[window])),
                "high": float(np.max(p2[window])), "low": float(np.min(p2[window])), "complete": True}

    def run_rings(self, tag, conditions):
        pending = list(conditions)
        for attempt in range(MAX_TRIES):
            if not pending:
                break
            groups = [pending[index::spice.GROUPS] for index in range(spice.GROUPS)
                      if pending[index::spice.GROUPS]]
            decks = [(f"{tag}{attempt}_{index}", self.ring_deck(group, f"{tag}{attempt}_{index}"))
                     for index, group in enumerate(groups)]
            runs = self.run(decks)
            retry = []
            for run, group in zip(runs, groups):
                for index, condition in enumerate(group):
                    result = self.read_ring(run, index, condition)
                    if condition.pilot and result is not None:
                        condition.result = result
                    elif condition.pilot:
                        condition.pilot_stop *= 2
                        retry.append(condition)
                    elif result is None:
                        condition.guess_hz /= 3
                        retry.append(condition)
                    elif not result["complete"]:
                        condition.guess_hz = result["hz"] / GUESS_SPREAD
                        retry.append(condition)
                    elif result["steps"] < STEPS_PER_CYCLE:
                        condition.guess_hz = result["hz"]
                        retry.append(condition)
                    else:
                        condition.result = result
            pending = retry
        missing = [condition.name for condition in conditions if condition.result is None]
        if missing:
            raise BenchError(f"no ring frequency for {', '.join(missing)}")

    def tuning(self):
        # Bands 0 and 7 are timed coarsely first, and every band is then sized from them
        pilots = [Ring(f"pilot_b{band}_{index}", band, vctrl, pilot=True)
                  for band in (0, BANDS - 1) for index, vctrl in enumerate(self.tuning_vctrl)]
        for pilot in pilots:
            pilot.pilot_stop = pilot_stop(pilot.band, pilot.vctrl, self.vdd)
        self.run_rings("pilot", pilots)
        fastest = [pilot.result["hz"] for pilot in pilots[:TUNING_POINTS]]
        slowest = [pilot.result["hz"] for pilot in pilots[TUNING_POINTS:]]

        curves = []
        for band in range(BANDS):
            for index, vctrl in enumerate(self.tuning_vctrl):
                spread = (fastest[index] / slowest[index] - 1.0) / (BANDS - 1)
                guess = fastest[index] / (1.0 + spread * band)
                curves.append(Ring(f"b{band}_{index}", band, vctrl, guess_hz=guess))
        self.run_rings("tune", curves)
        self.tuning_hz = [[curves[band * TUNING_POINTS + index].result["hz"]
                           for index in range(TUNING_POINTS)] for band in range(BANDS)]
        self.ring_max = curves[0].result
        for band, row in enumerate(self.tuning_hz):
            log(f"band {band}: " + " ".join(f"{hz / 1e6:.1f}" for hz in row) + " MHz")

    def band_tuning(self, band, vctrl):
        # The loop bench's phase-step model reads the tuning curve of its fitted band only, so
        # only that band is timed. The other rows are copies of it, to keep the parameter file's
        # shape, and the bench's parameter file says so.
        pilots = [Ring(f"pilot_b{band}_{index}", band, point, pilot=True)
                  for index, point in enumerate(self.tuning_vctrl)]
        for pilot in pilots:
            pilot.pilot_stop = pilot_stop(band, pilot.vctrl, self.vdd)
        self.run_rings("pilot", pilots)
        curve = [Ring(f"b{band}_{index}", band, pilot.vctrl, guess_hz=pilot.result["hz"])
                 for index, pilot in enumerate(pilots)]
        self.run_rings("tune", curve)
        row = [ring.result["hz"] for ring in curve]
        self.tuning_hz = [list(row) for _ in range(BANDS)]
        log(f"band {band}: " + " ".join(f"{hz / 1e6:.1f}" for hz in row) + " MHz")

        # Gains and kicks at the band's own 800 MHz point, or at the loop's start level where
        # the band's curve does not cross it inside the window
        self.op_band = band
        try:
            _, self.op_vctrl = operating_point(self.tuning_vctrl, [row], self.low, self.high, TARGET_HZ)
        except BenchError:
            self.op_vctrl = vctrl

    def operating_point(self):
        self.op_band, self.op_vctrl = operating_point(self.tuning_vctrl, self.tuning_hz, self.low, self.high,
                                                      TARGET_HZ)

    def gains(self):
        band, vctrl = self.op_band, self.op_vctrl
        points = [Ring("vctrl_low", band, vctrl - KV_STEP, guess_hz=TARGET_HZ * 1.05),
                  Ring("vctrl_high", band, vctrl + KV_STEP, guess_hz=TARGET_HZ / 1.05),
                  Ring("vbp_up", band, vctrl, VBP_INJECT, guess_hz=TARGET_HZ),
                  Ring("vbp_down", band, vctrl, -VBP_INJECT, guess_hz=TARGET_HZ)]
        self.run_rings("gain", points)
        point = {condition.name: condition.result for condition in points}
        self.kv = (point["vctrl_low"]["hz"] - point["vctrl_high"]["hz"]) / (2 * KV_STEP)
        vbp_move = point["vbp_up"]["vbp"] - point["vbp_down"]["vbp"]
        if vbp_move <= 0:
            raise BenchError("vbp did not follow the injected current")
        self.kp = (point["vbp_down"]["hz"] - point["vbp_up"]["hz"]) / vbp_move

    # PUMP 2 KICKS

    def kick_deck(self, pulses, tag, still):
        vdd = self.vdd
        start, edge = KICK_START_NS, KICK_EDGE_NS

        def drive(name, active, high):
            # The width at half swing is the plateau and one edge
            rest, kicked = (vdd, 0) if not high else (0, vdd)
            level = f"{{{rest} + ({kicked} - {rest}) * ({active})}}"
            begin, rise, fall = start * 1e-9, (start + edge) * 1e-9, (start + 2 * edge) * 1e-9
            return (f"v{name} {name} 0 pwl(0 {rest} {begin:.5g} {rest} {rise:.5g} {level} "
                    f"{{{rise:.5g} + plateau}} {level} {{{fall:.5g} + plateau}} {rest})")

        lines = self.preamble("pump 2 kicks") + [
            "* SUPPLIES, CONTROL AND BAND",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f"vctl vctrl 0 {self.op_vctrl:.4f}",
        ] + [f"vb{bit} band{bit} 0 {level:g}" for bit, level in enumerate(band_bits(self.op_band, vdd))] + [
            "",
            "* PUMP 2 INPUTS",
            ".param plateau=1n up_on=0 dn_on=0",
            drive("up", "up_on", True),
            drive("upb", "up_on", False),
            drive("dn", "dn_on", True),
            drive("dnb", "dn_on", False),
            "",
        ] + self.ring_core(pump2=("up", "upb", "dn", "dnb")) + [
            "",
            f".ic v(p0)={vdd - 0.05:.4g} v(n0)={vdd - 0.45:.4g}",
            ".save v(p0) v(n0)",
            ".option method=trap klu",
            "",
            ".control",
        ]
        for index, pulse in enumerate(((0.0,) if still else ()) + tuple(pulses)):
            # The run without a pulse keeps a plateau, so its source's times still rise
            plateau = abs(pulse) - edge if pulse else 1.0
            lines += [f"alterparam plateau={plateau * 1e-9:.5g}",
                      f"alterparam up_on={int(pulse < 0)}", f"alterparam dn_on={int(pulse > 0)}",
                      "reset", f"tran 10p {KICK_STOP_NS}n 0 10p",
                      f"wrdata {tag}_{index}.txt v(p0)-v(n0)", "destroy all"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def kicks(self):
        # The first deck opens with the one run without a pulse, which every pulse is timed
        # against. The run is the same in either deck, so the second leaves it out.
        pulses = sorted(KICK_PULSES_NS, key=abs)
        groups = [pulses[index::2] for index in range(2)]
        decks = [(f"kick_{index}", self.kick_deck(group, f"kick_{index}", still=index == 0))
                 for index, group in enumerate(groups)]
        runs = self.run(decks)

        def edges(run, index):
            time_axis, ring = strictly_increasing(*run.data(f"{run.name}_{index}.txt").T)
            return crossings(time_axis, ring, 0.0)

        # Edges are paired by their count from the start, which the runs share up to the pulse,
        # because a long up pulse moves the ring by about a whole period
        reference = edges(runs[0], 0)
        first = int(np.searchsorted(reference, KICK_TIMED_NS * 1e-9))
        still = reference[first:first + 4]
        if still.size < 4:
            raise BenchError(f"{runs[0].name}: the ring gave too few edges after the pulses")

        # Frequency of the 800 MHz point, from the run without a pulse
        settled = reference[reference > KICK_START_NS * 1e-9]
        self.op_hz = (settled.size - 1) / (settled[-1] - settled[0])

        delays = {}
        for run, group in zip(runs, groups):
            offset = 1 if run is runs[0] else 0
            for index, pulse in enumerate(group):
                timed = edges(run, index + offset)[first:first + 4]
                if timed.size < 4:
                    raise BenchError(f"{run.name}: the ring gave too few edges after a {pulse} ns pulse")
                delays[pulse] = float(np.mean(timed - still))
        self.kick_pulses = [round(pulse * 1e-9, 15) for pulse in sorted(delays)]
        self.kick_delays = [delays[pulse] for pulse in sorted(delays)]

    # VBP NODE

    def vbp_node(self):
        first, last, step = VBP_OFFSETS
        self.vbp_offsets = [round(first + step * index, 4)
                            for index in range(int(round((last - first) / step)) + 1)]
        self.vbp_vctrl = self.near_start([round(float(point), 4)
                                          for point in np.linspace(self.low, self.high, VBP_POINTS)])
        lines = self.preamble("vbp curves") + [
            "* SUPPLIES AND CONTROL",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f".param vc={self.vdd / 2}",
            "vctl vctrl 0 {vc}",
            "vb0 band0 0 0",
            "vb1 band1 0 0",
            "vb2 band2 0 0",
            "",
            "* VBP FORCED AGAINST VCTRL",
            "vforce vbp vctrl 0",
            "",
            "* The ring is left out because its load gates draw no current at DC, and its operating",
            "* point at the metastable balance costs a hundred times the rest of the sweep.",
        ] + self.ring_core(ring_present=False) + [
            "",
            ".control",
        ]
        for index, vctrl in enumerate(self.vbp_vctrl):
            lines += [f"alterparam vc={vctrl}", "reset",
                      f"dc vforce {first} {last} {step}",
                      "let draw = -i(vforce)",
                      f"wrdata vbp_{index}.txt draw",
                      "destroy all"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def vbp_ac_deck(self):
        lines = self.preamble("vbp pole") + [
            "* SUPPLIES AND CONTROL",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f"vctl vctrl 0 {self.op_vctrl:.4f}",
        ] + [f"vb{bit} band{bit} 0 {level:g}" for bit, level in enumerate(band_bits(self.op_band, self.vdd))] + [
            "iac 0 vbp dc 0 ac 1",
            "",
        ] + self.ring_core() + [
            "",
            ".control",
            "ac dec 40 1e5 2e10",
            "let impedance = mag(v(vbp))",
            "wrdata vbp_ac.txt impedance",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def vbp_curves(self):
        first, _, step = VBP_OFFSETS
        run, = self.run([("vbp_dc", self.vbp_node())])
        rows = []
        for index in range(len(self.vbp_vctrl)):
            table = run.data(f"vbp_{index}.txt")
            if table.shape[0] != len(self.vbp_offsets) or not np.allclose(table[:, 0], self.vbp_offsets, atol=1e-6):
                raise BenchError(f"vbp sweep {index} did not cover the offsets")
            rows.append([float(value) for value in table[:, 1]])
        self.vbp_current = rows

        rests = [rest_and_slope(self.vbp_offsets, row) for row in rows]
        self.vbp_rest = [rest for rest, _ in rests]
        self.vbp_gm = [slope for _, slope in rests]

    def vbp_pole(self):
        run, = self.run([("vbp_ac", self.vbp_ac_deck())])
        table = run.data("vbp_ac.txt")
        self.vbp_pole_hz = pole(table[:, 0], table[:, 1])
        self.vbp_ac_gm = 1.0 / table[0, 1]
        self.vbp_cap = self.vbp_ac_gm / (2 * math.pi * self.vbp_pole_hz)

    # PUMPS

    def pumps(self):
        self.pump_vctrl = self.near_start(self.tuning_vctrl)
        states = (("up", 1, 0), ("dn", 0, 1))
        lines = self.preamble("pump currents") + [
            "* SUPPLIES AND CONTROL",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f".param vc={self.vdd / 2} up_on=0 dn_on=0",
            "vctl vctrl 0 {vc}",
            "vup up 0 {up_on*vdd}",
            "vupb upb 0 {(1-up_on)*vdd}",
            "vdn dn 0 {dn_on*vdd}",
            "vdnb dnb 0 {(1-dn_on)*vdd}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "",
            "* PUMP 1 HELD AT VCTRL",
            self.pump("xcp1", "out1", "up", "upb", "dn", "dnb"),
            "vmeter1 out1 vctrl 0",
            "",
            "* PUMP 2 HELD AT THE REST LEVEL OF VBP",
        ] + [self.pump(f"xcp2_{index}", "out2", "up", "upb", "dn", "dnb") for index in range(PUMP2_CELLS)] + [
            "vmeter2 out2 vbp_rest 0",
            "erest vbp_rest 0 vbp 0 1",
            "",
            ".control",
        ]
        for label, up, dn in states:
            for index, vctrl in enumerate(self.pump_vctrl):
                lines += [f"alterparam vc={vctrl}", f"alterparam up_on={up}", f"alterparam dn_on={dn}", "reset", "op",
                          f"let pump1_{label}_{index} = {'-' if label == 'up' else ''}i(vmeter1)",
                          f"let pump2_{label}_{index} = {'-' if label == 'up' else ''}i(vmeter2)",
                          f'echo "pump1_{label}_{index} = $&pump1_{label}_{index}"',
                          f'echo "pump2_{label}_{index} = $&pump2_{label}_{index}"',
                          "destroy all"]
        lines += [".endc", ".end", ""]
        run, = self.run([("pumps", "\n".join(lines))])
        self.pump_current = {}
        for pump in (1, 2):
            for label, _, _ in states:
                self.pump_current[f"pump{pump}_{label}"] = [
                    run.value(f"pump{pump}_{label}_{index}") for index in range(len(self.pump_vctrl))]
        self.pfd_charge()

    # PFD STIMULUS

    def pfd_reset_release(self):
        return ["* RESET RELEASED BEFORE THE FIRST EDGE",
                f"vrst rst_source 0 pwl(0 0 1n 0 1.07n {self.vdd})",
                "xrst1 rst_source rst_middle vdd vss bench_inverter",
                "xrst2 rst_middle rst_n vdd vss bench_inverter",
                ""]

    def pfd_case(self, name, ref_edge, fb_edge):
        # Reference and feedback, each from a pulse source through two bench inverters, into the PFD.
        # A list of feedback edges gives a PWL source instead.
        period = PFD_REF_NS
        lines = []
        for side, edge in (("ref", ref_edge), ("fb", fb_edge)):
            if isinstance(edge, (list, tuple)):
                shape = clock_pwl(edge, period, self.vdd)
            else:
                shape = f"pulse(0 {self.vdd} {edge:.4f}n 70p 70p {period / 2 - 0.07:.3f}n {period}n)"
            lines.append(f"v{side}_{name} {side}_source_{name} 0 {shape}")
        for side in ("ref", "fb"):
            lines += [f"x{side}1_{name} {side}_source_{name} {side}_middle_{name} vdd vss bench_inverter",
                      f"x{side}2_{name} {side}_middle_{name} {side}_{name} vdd vss bench_inverter"]
        nets = {"ref": f"ref_{name}", "fb": f"fb_{name}", "rst_n": "rst_n", "up": f"up_{name}", "upb": f"upb_{name}",
                "dn": f"dn_{name}", "dnb": f"dnb_{name}", "wide": f"wide_{name}", "outside": f"outside_{name}",
                "vdd": "vdd", "vss": "vss"}
        return lines + [self.instance(f"xpfd_{name}", "pfd", nets)]

    # PUMP CHARGE FROM THE PFD'S OWN PULSES

    def pfd_charge_deck(self):
        vdd = self.vdd
        period = PFD_REF_NS
        first_edge = 2.0 + max(0.0, -min(PFD_CHARGE_ERRORS_NS))
        last_edge = first_edge + (PFD_CHARGE_CYCLES - 1) * period
        begin, end = (last_edge + offset for offset in PFD_CHARGE_WINDOW_NS)
        lines = self.preamble("pump charge from the PFD's pulses") + PFD_DRIVERS + [
            "* SUPPLIES AND BIAS",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f".param vc={vdd / 2}",
            "vctl vctrl 0 {vc}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "erest vbp_rest 0 vbp 0 1",
            "",
        ] + self.pfd_reset_release()
        for index, error in enumerate(PFD_CHARGE_ERRORS_NS):
            name = f"e{index}"
            # Pump 1 into vctrl and pump 2 into a copy of the rest level of vbp, each through a
            # meter, so that the PFD drives its five pump cells as in the core
            lines += [f"* ERROR {error * 1000:g} PS"] + self.pfd_case(name, first_edge, first_edge + error) + [
                self.pump(f"xcp1_{name}", f"out1_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}"),
                f"vmeter_{name} out1_{name} vctrl 0",
            ] + [self.pump(f"xcp2_{cell}_{name}", f"out2_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}",
                           f"dnb_{name}") for cell in range(PUMP2_CELLS)] + [
                f"vmeter2_{name} out2_{name} vbp_rest 0", ""]
        quiet = (end + 0.5, last_edge + period - 1.5)
        stop = last_edge + period - 1.0
        lines += [".option method=trap", ".control"]
        for point, vctrl in enumerate(self.pump_vctrl):
            lines += [f"alterparam vc={vctrl}", "reset", f"tran 10p {stop:.3f}n 0 10p"]
            for index in range(len(PFD_CHARGE_ERRORS_NS)):
                name = f"e{index}"
                for pump, meter in ((1, f"vmeter_{name}"), (2, f"vmeter2_{name}")):
                    lines += [f"meas tran q{pump}_{name}_{point} integ i({meter}) from={begin:.3f}n to={end:.3f}n",
                              f"meas tran rest{pump}_{name}_{point} avg i({meter}) from={quiet[0]:.3f}n "
                              f"to={quiet[1]:.3f}n"]
            lines.append("destroy all")
        lines += [".endc", ".end", ""]
        return "\n".join(lines), (end - begin) * 1e-9

    def pfd_charge(self):
        # Charge that each pump puts out in the window around a pulse, less the current it
        # carries between pulses, and that current, at each vctrl point and error
        deck, window = self.pfd_charge_deck()
        run, = self.run([("pump_charge", deck)])
        cases = range(len(PFD_CHARGE_ERRORS_NS))
        self.pump_charge_errors = [round(error * 1e-9, 15) for error in PFD_CHARGE_ERRORS_NS]
        self.pump_charge = {1: [], 2: []}
        self.pump_rest = {1: [], 2: []}
        for pump in (1, 2):
            for point in range(len(self.pump_vctrl)):
                rest = float(np.mean([run.value(f"rest{pump}_e{index}_{point}") for index in cases]))
                self.pump_rest[pump].append(rest)
                self.pump_charge[pump].append([run.value(f"q{pump}_e{index}_{point}") - rest * window
                                               for index in cases])

    def pfd_charge_fields(self):
        return {"pump_charge_error_s": self.pump_charge_errors, "pump1_charge_c": self.pump_charge[1],
                "pump1_rest_a": self.pump_rest[1], "pump2_charge_c": self.pump_charge[2]}

    # LOOP CAPACITOR

    def c1(self):
        lines = self.preamble("loop capacitor") + [
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            ".param b0=0 b1=0 b2=0",
            "vb0 band0 0 {b0}",
            "vb1 band1 0 {b1}",
            "vb2 band2 0 {b2}",
            f"vac vctrl 0 dc {self.vdd / 2} ac 1",
            self.loop_cap(),
            "",
            ".control",
        ]
        for code in range(BANDS):
            bits = band_bits(code, self.vdd)
            lines += [f"alterparam b{bit}={level:g}" for bit, level in enumerate(bits)] + [
                "reset", f"ac lin 1 {C1_HZ:g} {C1_HZ:g}",
                f"let c1_code_{code} = imag(-i(vac)) / (2 * pi * {C1_HZ:g})",
                f'echo "c1_code_{code} = $&c1_code_{code}"', "destroy all"]
        lines += [".endc", ".end", ""]
        run, = self.run([("c1", "\n".join(lines))])
        self.c1_f = [run.value(f"c1_code_{code}") for code in range(BANDS)]

    # PHASE DETECTOR

    def pfd_deck(self, cases, max_step, cycles):
        # cases: (name, feedback delay in ns, negative for an early edge)
        vdd = self.vdd
        period = PFD_REF_NS
        first_edge = 2.0 + max(0.0, -min(delay for _, delay in cases))
        has_outside = "outside" in [port.lower() for port in self.ports["pfd"]]
        lines = self.preamble("phase detector") + PFD_DRIVERS + [
            "* SUPPLIES AND PUMP BIAS",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f"vctl vctrl 0 {vdd / 2}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "",
        ] + self.pfd_reset_release()
        for name, delay in cases:
            lines += [f"* CASE {name.upper()}"] + self.pfd_case(name, first_edge, first_edge + delay) + [
                self.pump(f"xcp1_{name}", "vctrl", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}"),
            ] + [self.pump(f"xcp2_{index}_{name}", "vbp", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}")
                 for index in range(PUMP2_CELLS)] + [""]
        sample = first_edge + (cycles - 1) * period + period / 2
        # Stopping off every source edge avoids a time step collapse at the stop time
        stop = sample + 0.5
        lines += [".option method=trap", ".control", f"tran 10p {stop:.3f}n 0 {max_step}"]
        half = vdd / 2
        for name, _ in cases:
            window = f"td={first_edge + (cycles - 2) * period - 1:.3f}n"
            lines.append(f"meas tran {name}_wide find v(wide_{name}) at={sample:.3f}n")
            if name == "aligned":
                lines += [
                    f"meas tran {name}_up trig v(up_{name}) val={half} rise=1 {window} targ v(up_{name}) val={half} fall=1 {window}",
                    f"meas tran {name}_dn trig v(dn_{name}) val={half} rise=1 {window} targ v(dn_{name}) val={half} fall=1 {window}",
                ]
            if has_outside:
                lines.append(f"meas tran {name}_outside find v(outside_{name}) at={sample:.3f}n")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def pfd_cases(self, tag, cases, aligned=False):
        # Thresholds are bracketed to tens of picoseconds, so their decks take 50 ps steps and two
        # reference cycles. The aligned case sets the reset pulse width and gets a deck of its own
        # at 10 ps, timed in its second cycle.
        workers = spice.GROUPS - 1 if aligned else spice.GROUPS
        groups = [cases[index::workers] for index in range(workers) if cases[index::workers]]
        decks = [(f"{tag}_{index}", self.pfd_deck(group, "50p", 2)) for index, group in enumerate(groups)]
        if aligned:
            decks.append((f"{tag}_aligned", self.pfd_deck([("aligned", 0.0)], "10p", 3)))
        values = {}
        for run in self.run(decks):
            values.update(run.values)
        return values

    def pfd_aligned(self, values):
        self.pfd_reset = (values["aligned_up"] + values["aligned_dn"]) / 2
        if values["aligned_wide"] > self.vdd / 2:
            raise BenchError("wide is raised with aligned inputs")

    def pfd_reset_only(self):
        self.pfd_aligned(self.pfd_cases("pfd", [], aligned=True))

    def pfd(self):
        has_outside = "outside" in [port.lower() for port in self.ports["pfd"]]
        flags = [("wide", PFD_WIDE_OFFSETS_NS)]
        if has_outside:
            flags.append(("outside", PFD_WINDOW_OFFSETS_NS))

        def case_name(side, offset):
            return f"{side}{int(round(offset * 1000))}"

        cases = []
        for _, offsets in flags:
            for offset in offsets:
                cases += [(case_name("late", offset), offset), (case_name("early", offset), -offset)]
        values = self.pfd_cases("pfd", cases, aligned=True)
        self.pfd_aligned(values)

        brackets = {}
        for flag, offsets in flags:
            brackets[flag] = {}
            for side in ("late", "early"):
                levels = {offset: values[f"{case_name(side, offset)}_{flag}"] for offset in offsets}
                raised = [offset for offset in offsets if levels[offset] > self.vdd / 2]
                quiet = [offset for offset in offsets if levels[offset] <= self.vdd / 2]
                if not raised or not quiet or min(raised) < max(quiet):
                    raise BenchError(f"{flag} has no clean threshold on the {side} side: {levels}")
                brackets[flag][side] = (max(quiet), min(raised))

        # Bisect each bracket with three more offsets
        # Offsets stay on the 10 ps grid of the time step, because a source edge between two
        # steps made ngspice stop with a time step too small
        refine = {}
        for flag, sides in brackets.items():
            for side, (quiet, raised) in sides.items():
                refine[(flag, side)] = [round(quiet + (raised - quiet) * part / 4, 2) for part in (1, 2, 3)]
        cases = {(case_name(side, offset), offset if side == "late" else -offset)
                 for (_, side), offsets in refine.items() for offset in offsets}
        values.update(self.pfd_cases("pfd_fine", sorted(cases)))

        self.pfd_flags = {}
        for flag, sides in brackets.items():
            for side, (quiet, raised) in sides.items():
                for offset in refine[(flag, side)]:
                    if values[f"{case_name(side, offset)}_{flag}"] > self.vdd / 2:
                        raised = min(raised, offset)
                    else:
                        quiet = max(quiet, offset)
                if quiet >= raised:
                    raise BenchError(f"{flag} is not monotonic on the {side} side")
                self.pfd_flags[(flag, side)] = (quiet + raised) / 2 * 1e-9
        self.pfd_wide = (self.pfd_flags[("wide", "late")] + self.pfd_flags[("wide", "early")]) / 2
        if has_outside:
            self.pfd_window = (self.pfd_flags[("outside", "late")] + self.pfd_flags[("outside", "early")]) / 2
            self.pfd_window_measured = True
        else:
            log("the pfd has no outside output: pfd_window_s is set to 150 ps, not measured")
            self.pfd_window = PFD_WINDOW_DEFAULT
            self.pfd_window_measured = False

    # DIVIDER

    def divider_deck(self, hz, high, low):
        period = 1.0 / hz
        start = 10 * period
        stop = start + (8 * (DIVIDER_PERIODS + 2)) * period
        step = period / STEPS_PER_CYCLE
        middle, swing = (high + low) / 2, (high - low) / 2
        lines = self.preamble(f"divider at {hz / 1e6:.1f} MHz") + [
            "* SUPPLIES",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            "",
            "* BIAS AT THE CLAMP FLOOR",
            f"vctl vctrl 0 {CLAMP_FLOOR}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "",
            "* RING-LIKE SOURCE",
            "* A sine between the levels of stage 2 at the ring's highest frequency, through a stage-like resistance",
            f"vsp sp 0 sin({middle:.4g} {swing:.4g} {hz:.6g} 0 0 0)",
            f"vsn sn 0 sin({middle:.4g} {swing:.4g} {hz:.6g} 0 0 180)",
            "rsp sp p2 500",
            "rsn sn n2 500",
            "cw_p2 p2 vss 3f",
            "cw_n2 n2 vss 3f",
            "",
            "* CONVERTER AND DIVIDER",
            self.instance("xd2s", "d2s", {"inp": "p2", "inn": "n2", "out": "conv2", "vbn": "vbn",
                                          "vdd": "vdd", "vss": "vss"}),
            self.instance("xdiv", "tspc_div8", {"clk": "conv2", "rst_n": "vdd", "out": "fb",
                                                "vdd": "vdd", "vss": "vss"}),
            "cfb fb vss 5f",
            "",
            ".option method=trap",
            ".save v(p2) v(n2) v(fb)",
            ".control",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "wrdata divider.txt v(p2)-v(n2) v(fb)",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines), start

    def divides(self, run, start):
        time_axis, source, output = strictly_increasing(*run.data("divider.txt").T)
        return divides_by_eight(time_axis, source, output, start, self.vdd / 2)

    def divider(self):
        high, low = self.ring_max["high"], self.ring_max["low"]
        results = {}
        trial = [1e9, 2e9, 4e9, 8e9]
        for round_index in range(DIVIDER_ROUNDS):
            decks, starts = [], []
            for index, hz in enumerate(trial):
                deck, start = self.divider_deck(hz, high, low)
                decks.append((f"divider{round_index}_{index}", deck))
                starts.append(start)
            runs = self.run(decks)
            ok = [self.divides(run, start) for run, start in zip(runs, starts)]
            log("divider: " + ", ".join(f"{hz / 1e6:.0f} MHz {'divides' if divides else 'fails'}"
                                        for hz, divides in zip(trial, ok)))
            results.update(zip(trial, ok))
            failing = min((hz for hz, divides in results.items() if not divides), default=None)
            passing = max((hz for hz, divides in results.items() if divides and hz < (failing or math.inf)),
                          default=None)
            if passing is None:
                raise BenchError("the divider fails at every trial frequency")
            if failing is None:
                trial = [passing * ratio for ratio in (1.25, 1.5, 1.75, 2.0)]
            else:
                trial = [passing * (failing / passing) ** (part / 5) for part in (1, 2, 3, 4)]
        self.divider_max = passing

    # PRESET

    def preset(self):
        vdd = self.vdd
        if "preset" not in self.ports:
            self.preset_levels = [vdd / 2, WINDOW_MARGIN, vdd - WINDOW_MARGIN]
            self.preset_settle = PRESET_DEFAULT_SETTLE
            self.preset_measured = False
            log("the netlist has no preset block: preset_v is set to vdd/2, 0.55 V and vdd - 0.55 V and "
                "preset_settle_s to 100 ns, not measured")
            return
        # Select codes middle (01), fast edge (10) and slow edge (11), each from the far side
        codes = ((1, 0, CLAMP_FLOOR), (0, 1, vdd - WINDOW_MARGIN), (1, 1, CLAMP_FLOOR))
        lines = self.preamble("preset") + [
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f"vb0 band0 0 {vdd}",
            f"vb1 band1 0 {vdd}",
            f"vb2 band2 0 {vdd}",
            ".param s0=0 s1=0 start=0.4",
            "vsel0 sel0 0 {s0*vdd}",
            "vsel1 sel1 0 {s1*vdd}",
            self.instance("xpreset", "preset", {"sel0": "sel0", "sel1": "sel1", "vctrl": "vctrl",
                                                "vdd": "vdd", "vss": "vss"}),
            self.loop_cap(),
            "vpd pd 0 0",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            self.pump("xcp1", "vctrl"),
            ".ic v(vctrl)={start}",
            ".option method=trap",
            "",
            ".control",
        ]
        for index, (sel0, sel1, start) in enumerate(codes):
            lines += [f"alterparam s0={sel0}", f"alterparam s1={sel1}", f"alterparam start={start}", "reset",
                      "op", f"let level_{index} = v(vctrl)", f'echo "preset_level_{index} = $&level_{index}"',
                      "destroy all", "reset", "tran 0.5n 2u 0 0.5n", f"wrdata preset_{index}.txt v(vctrl)",
                      "destroy all"]
        lines += [".endc", ".end", ""]
        run, = self.run([("preset", "\n".join(lines))])
        self.preset_levels = []
        settle = 0.0
        for index in range(len(codes)):
            level = run.value(f"preset_level_{index}")
            time_axis, vctrl = run.data(f"preset_{index}.txt").T
            outside = np.nonzero(np.abs(vctrl - level) > PRESET_TOLERANCE)[0]
            if outside.size and outside[-1] == time_axis.size - 1:
                raise BenchError(f"preset code {index + 1} did not settle within 2 us")
            settle = max(settle, time_axis[outside[-1] + 1] if outside.size else 0.0)
            self.preset_levels.append(level)
        self.preset_settle = settle
        self.preset_measured = True

    # STANDBY

    def standby_deck(self, stop, tag):
        step = stop / 2000
        lines = self.preamble("standby droop") + [
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
        ] + [f"vb{bit} band{bit} 0 {level:g}" for bit, level in enumerate(band_bits(self.op_band, self.vdd))] + [
            self.loop_cap(),
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vdd", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            self.pump("xcp1", "vctrl", hold="vdd"),
            f".ic v(vctrl)={self.op_vctrl:.4f}",
            ".option method=trap",
            ".control",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata {tag}.txt v(vctrl)",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def standby(self):
        run, = self.run([("droop", self.standby_deck(DROOP_SHORT, "droop"))])
        time_axis, vctrl = run.data("droop.txt").T
        late = time_axis >= DROOP_SHORT / 10
        self.droop_rate = float(np.polyfit(time_axis[late], vctrl[late], 1)[0])

        # The long run lasts until vctrl could have crossed the supply at the short run's rate,
        # and is extended until its last tenth moves by under a millivolt
        stop = min(max(self.vdd / max(abs(self.droop_rate), 1e-3), 1e-3), 100.0)
        for attempt in range(3):
            run, = self.run([(f"droop_long{attempt}", self.standby_deck(stop, "droop_long"))])
            time_axis, vctrl = run.data("droop_long.txt").T
            tail = vctrl[time_axis >= 0.9 * stop]
            if np.ptp(tail) < 1e-3:
                break
            stop *= 10
        else:
            raise BenchError("standby vctrl did not come to rest")
        self.droop_rest = float(vctrl[-1])
        direction = np.sign(self.droop_rest - self.op_vctrl)
        if direction and np.sign(self.droop_rate) and direction != np.sign(self.droop_rate):
            log("standby: the long run ends on the other side of the locked level from the short run's drift")

    # SUPPLY STEP

    def supply_deck(self, supply_step, step_at, stop, step):
        vdd = self.vdd
        bits = band_bits(self.op_band, 1.0)
        lines = self.preamble("supply step") + [
            "* SUPPLY WITH A STEP",
            f"vsupply vsource 0 pwl(0 {vdd} {step_at:.4g} {vdd} {step_at + 0.2e-9:.4g} {vdd - supply_step})",
            "rsupply vsource vdd 0.5",
            "vss vss 0 0",
            "",
            "* BAND CODE FROM THE RAILS",
        ] + [f"rb{bit} band{bit} {'vdd' if level else 'vss'} 1" for bit, level in enumerate(bits)] + [
            self.loop_cap(),
            "",
        ] + self.ring_core() + [
            "",
            f".ic v(vctrl)={self.op_vctrl:.4f} v(p0)={vdd - 0.05:.4g} v(n0)={vdd - 0.45:.4g}",
            ".save v(p0) v(n0) v(vctrl)",
            ".option method=trap klu",
            ".control",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "wrdata supply.txt v(p0)-v(n0) v(vctrl)",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def supply(self):
        period = 1.0 / TARGET_HZ
        step_at = 14 * period
        stop = step_at + 19 * period
        step = period / (STEPS_PER_CYCLE * GUESS_SPREAD)

        # The open ring creeps by tenths of a percent over its first tens of nanoseconds (most at
        # ss_hot), so a run without the step is timed alike and its drift taken off
        runs = self.run([("supply", self.supply_deck(SUPPLY_STEP, step_at, stop, step)),
                         ("supply_flat", self.supply_deck(0.0, step_at, stop, step))])
        ratios = []
        for run in runs:
            time_axis, ring, _ = strictly_increasing(*run.data("supply.txt").T)
            rises = crossings(time_axis, ring, 0.0)
            before = rises[(rises > step_at - 9 * period) & (rises < step_at)]
            after = rises[rises > step_at + 10 * period]
            if before.size < 6 or after.size < 6:
                raise BenchError(f"{run.name}: too few ring cycles")
            hz_before = (before.size - 1) / (before[-1] - before[0])
            hz_after = (after.size - 1) / (after[-1] - after[0])
            ratios.append(hz_after / hz_before)
        self.supply_drift = ratios[1] - 1.0
        self.supply_per_v = (ratios[0] - ratios[1]) / -SUPPLY_STEP

    # VBP RIPPLE IN LOCK UNDER MISMATCH

    def ripple_circuit(self, title, header, fb_edges, band):
        vdd = self.vdd
        pulses = ("up_loop", "upb_loop", "dn_loop", "dnb_loop")
        return self.preamble(title, header) + PFD_DRIVERS + [
            "* SUPPLIES AND BAND",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
        ] + [f"vb{bit} band{bit} 0 {level:g}" for bit, level in enumerate(band_bits(band, vdd))] + [
            "",
        ] + self.pfd_reset_release() + [
            "* LOOP WITHOUT THE RING",
        ] + self.pfd_case("loop", RIPPLE_FIRST_EDGE_NS, list(fb_edges)) + [
            self.pump("xcp1", "pump1", *pulses),
            "vmeter pump1 vctrl 0",
        ] + [self.pump(f"xcp2_{index}", "vbp", *pulses) for index in range(PUMP2_CELLS)] + [
            self.loop_cap(),
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "",
        ]

    def ripple_nominal(self, fb_edges, band, vctrl):
        lines = self.ripple_circuit("vbp ripple, nominal operating point", self.context.header, fb_edges, band) + [
            f"vhold vctrl 0 {vctrl:.4f}",
            ".control",
            "op",
            "print all",
            ".endc",
            ".end",
            "",
        ]
        run, = self.run([("ripple_nominal", "\n".join(lines))])
        nodes = {name: value for name, value in run.values.items() if name != "vctrl"}
        if "vbp" not in nodes or "xpfd_loop.up_long_b" not in nodes:
            raise BenchError("the nominal operating point of the ripple deck printed no node voltages")
        return nodes, run

    def ripple_deck(self, seed, fb_edges, band, vctrl, nodes=None):
        period = RIPPLE_REF_NS
        cycles = len(fb_edges)
        stop = RIPPLE_FIRST_EDGE_NS - 1.0 + cycles * period
        header = self.folder / f"mismatch_seed{seed}.spice"
        header.write_text(mismatch_header(Path(self.context.header).read_text(), seed))
        lines = self.ripple_circuit(f"vbp ripple in lock, mismatch seed {seed}", header, fb_edges, band) + [
            f".ic v(vctrl)={vctrl:.4f}",
        ] + [f".nodeset v({name})={value:.6g}" for name, value in sorted((nodes or {}).items())] + [
            ".option method=trap reltol=1e-4",
            ".control",
            f"tran 20p {stop:.3f}n 0 25p",
            "",
            "* DRAW CHECK",
            "* The offset and lock runs of a seed must start from the same operating point.",
            "let start_vbp = v(vbp)[0]",
            "let start_rest = i(vmeter)[0]",
            'echo "start_vbp = $&start_vbp"',
            'echo "start_rest = $&start_rest"',
            "",
            "* CHARGE OF EACH CYCLE",
        ]
        for cycle in range(cycles):
            begin = RIPPLE_FIRST_EDGE_NS - 1.0 + cycle * period
            lines.append(f"meas tran charge_{cycle} integ i(vmeter) from={begin:.3f}n to={begin + period:.3f}n")
        lines += ["wrdata ripple.txt v(vbp) v(vctrl)", ".endc", ".end", ""]
        return "\n".join(lines), stop * 1e-9

    def pump_ripple(self, band, vctrl):
        # Each seed runs twice with the same draw: five cycles at rising feedback offsets give
        # pump 1's zero-charge offset, and the lock run holds the feedback there
        period = RIPPLE_REF_NS
        first = RIPPLE_FIRST_EDGE_NS
        trial = [first + cycle * period + offset for cycle, offset in enumerate(RIPPLE_OFFSETS_NS)]
        nodes, nominal_run = self.ripple_nominal(trial, band, vctrl)

        # A seed whose run fails is run again with its operating point started from the nominal
        # one. Seed 9 at ss_hot settled on a false solution with 9 kV across the PFD's xhigh_po
        # watch resistor and stopped on a time step too small, while a nodeset on every seed put
        # seed 8 at tt in another state of bias_gen (vbp at 1.44 V).
        starts = {}

        def offset_run(seed):
            try:
                run, = self.run([(f"ripple_offset{seed}", self.ripple_deck(seed, trial, band, vctrl)[0])])
                starts[seed] = None
            except spice.SpiceError as error:
                log(f"ripple_offset{seed} failed ({error}), so it runs again from the nominal operating point")
                starts[seed] = nodes
                run, = self.run([(f"ripple_offset{seed}_nodeset",
                                  self.ripple_deck(seed, trial, band, vctrl, nodes)[0])])
            return run

        with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
            offset_runs = list(pool.map(offset_run, RIPPLE_SEEDS))
        offsets = {}
        swings = {}
        for seed, run in zip(RIPPLE_SEEDS, offset_runs):
            charges = [run.value(f"charge_{cycle}") for cycle in range(len(RIPPLE_OFFSETS_NS))]
            offsets[seed] = zero_charge_offset(RIPPLE_OFFSETS_NS, charges)
            swings[seed] = abs(charges[-1] - charges[0]) * 0.1 / (RIPPLE_OFFSETS_NS[-1] - RIPPLE_OFFSETS_NS[0])

        lock_decks, stop = [], None
        for seed in RIPPLE_SEEDS:
            edges = [first + cycle * period + offsets[seed] for cycle in range(RIPPLE_LOCK_CYCLES)]
            deck, stop = self.ripple_deck(seed, edges, band, vctrl, starts[seed])
            lock_decks.append((f"ripple_lock{seed}{'' if starts[seed] is None else '_nodeset'}", deck))
        lock_runs = self.run(lock_decks)

        samples = []
        measured = range(RIPPLE_LOCK_CYCLES - RIPPLE_MEASURED_CYCLES, RIPPLE_LOCK_CYCLES)
        for seed, offset_run, lock_run in zip(RIPPLE_SEEDS, offset_runs, lock_runs):
            if (abs(offset_run.value("start_vbp") - lock_run.value("start_vbp")) > 1e-6
                    or abs(offset_run.value("start_rest") - lock_run.value("start_rest")) > 1e-12):
                raise BenchError(f"seed {seed}: the lock run did not draw the same mismatch as the offset run")
            if abs(lock_run.value("start_vbp") - nodes["vbp"]) > RIPPLE_VBP_SPREAD:
                raise BenchError(f"seed {seed}: vbp starts at {lock_run.value('start_vbp'):.4f} V against the nominal "
                                 f"{nodes['vbp']:.4f} V, so bias_gen is in another state")
            swing = swings[seed]
            residual = float(np.mean([lock_run.value(f"charge_{cycle}") for cycle in measured]))
            if abs(residual) > RIPPLE_LOCK_TOLERANCE * swing:
                raise BenchError(f"seed {seed}: pump 1 still moves {residual:.3g} C a cycle at the "
                                 f"zero-charge offset, against {swing:.3g} C across 100 ps")
            time_axis, vbp, vctrl_trace = strictly_increasing(*lock_run.data("ripple.txt").T)
            window = time_axis >= stop - RIPPLE_MEASURED_CYCLES * period * 1e-9 - 1e-13
            samples.append({
                "seed": seed,
                "offset_s": offsets[seed] * 1e-9,
                "residual_c": residual,
                "start_vbp_v": lock_run.value("start_vbp"),
                "ripple_v": ripple_amplitude(time_axis[window], vbp[window], 1e9 / period),
                "vctrl_ripple_v": ripple_amplitude(time_axis[window], vctrl_trace[window], 1e9 / period),
            })
            log(f"ripple seed {seed}: offset {offsets[seed] * 1e3:.2f} ps, residual {residual * 1e15:.4f} fC, "
                f"vbp {samples[-1]['ripple_v'] * 1e6:.1f} uV, vctrl {samples[-1]['vctrl_ripple_v'] * 1e6:.2f} uV")
        if len(samples) > 1 and np.ptp([sample["start_vbp_v"] for sample in samples]) < 1e-6:
            raise BenchError("every seed gave the same vbp, so the kit's mismatch is not switched on")
        self.ripple_samples = samples
        self.ripple_cpu_seconds = sum(run.cpu_seconds for run in [nominal_run] + offset_runs + lock_runs)
        return samples


def measure(context, beside_gains=None, phase_step=False, band=None):
    """Every block figure at one corner, or with phase_step only those of a phase-step model:
    no divider, standby, supply, preset or PFD flag runs. band, if given, returns the band code
    and vctrl of the loop's fit, for which the ring runs wait, and only that band is timed."""
    if isinstance(context, dict):
        context = Context(**context)
    blocks = Blocks(context)
    blocks.phase_step = phase_step
    blocks.folder.mkdir(parents=True, exist_ok=True)
    begin = time.time()

    # Chains that depend on the tuning curves run in one thread and the rest beside them, and
    # the runner's slots bound the simulators that they start between them
    def ring_chain():
        if band is None:
            blocks.tuning()
            blocks.operating_point()
        else:
            blocks.band_tuning(*band())
        with ThreadPoolExecutor(max_workers=4) as pool:
            tasks = [blocks.gains, blocks.vbp_pole, blocks.kicks]
            if not phase_step:
                tasks += [blocks.standby, blocks.supply, blocks.divider]
            if beside_gains is not None:
                tasks.insert(0, lambda: beside_gains(blocks))
            jobs = [pool.submit(task) for task in tasks]
            for job in jobs:
                job.result()

    def block_chain():
        if phase_step and band is not None:
            blocks.start_level = band()[1]
        tasks = [blocks.pumps, blocks.c1, blocks.vbp_curves]
        tasks += [blocks.pfd_reset_only] if phase_step else [blocks.preset, blocks.pfd]
        for task in tasks:
            task()

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ring_chain), pool.submit(block_chain)]
        for job in jobs:
            job.result()

    blocks.cpu_seconds = sum(run.cpu_seconds for run in blocks.runs)
    blocks.wall_seconds = time.time() - begin
    if blocks.start_level is not None:
        blocks.check_near_start("the kicks' level", [blocks.op_vctrl])
    return blocks


def measure_blocks(context):
    """Every field of the loop model's parameters but the noise estimates, at one corner."""
    return parameter_fields(measure(context))


def parameter_fields(blocks):
    context = blocks.context
    fields = {
        "corner": context.corner,
        "vdd_v": context.vdd,
        "window_v": [blocks.low, blocks.high],
        "clamp_v": CLAMP_FLOOR,
        "tuning_vctrl_v": blocks.tuning_vctrl,
        "tuning_hz": blocks.tuning_hz,
        "kp_over_kv": blocks.kp / blocks.kv,
        "vbp_vctrl_v": blocks.vbp_vctrl,
        "vbp_offset_v": blocks.vbp_offsets,
        "vbp_current_a": blocks.vbp_current,
        "vbp_cap_f": blocks.vbp_cap,
        "pump_vctrl_v": blocks.pump_vctrl,
        "pump1_up_a": blocks.pump_current["pump1_up"],
        "pump1_dn_a": blocks.pump_current["pump1_dn"],
        "pump2_up_a": blocks.pump_current["pump2_up"],
        "pump2_dn_a": blocks.pump_current["pump2_dn"],
        "pfd_reset_s": blocks.pfd_reset,
        "c1_f": blocks.c1_f,
        "kick_band": blocks.op_band,
        "kick_vctrl_v": round(blocks.op_vctrl, 4),
        "kick_pulse_s": blocks.kick_pulses,
        "kick_delay_s": blocks.kick_delays,
    } | blocks.pfd_charge_fields()
    if blocks.phase_step:
        return fields
    return fields | {
        "supply_per_v": blocks.supply_per_v,
        "pfd_wide_s": blocks.pfd_wide,
        "pfd_window_s": blocks.pfd_window,
        "divider_max_hz": blocks.divider_max,
        "preset_v": blocks.preset_levels,
        "preset_settle_s": blocks.preset_settle,
        "droop_v_per_s": blocks.droop_rate,
        "droop_rest_v": blocks.droop_rest,
    }


def block_figures(blocks):
    def at_operating_point(points, values):
        return float(np.interp(blocks.op_vctrl, points, values))

    gm = at_operating_point(blocks.vbp_vctrl, blocks.vbp_gm)
    figures = [
        ("op_band", blocks.op_band),
        ("op_vctrl_v", blocks.op_vctrl),
        ("op_mhz", blocks.op_hz / 1e6),
        ("kv_mhz_per_v", blocks.kv / 1e6),
        ("kp_mhz_per_v", blocks.kp / 1e6),
        ("kp_over_kv", blocks.kp / blocks.kv),
        ("gmr_ms", gm * 1e3),
        ("vbp_rest_offset_mv", at_operating_point(blocks.vbp_vctrl, blocks.vbp_rest) * 1e3),
        ("vbp_pole_mhz", blocks.vbp_pole_hz / 1e6),
        ("vbp_cap_ff", blocks.vbp_cap * 1e15),
        ("vbp_draw_max_ua", max(max(row) for row in blocks.vbp_current) * 1e6),
        ("vbp_source_max_ua", -min(min(row) for row in blocks.vbp_current) * 1e6),
    ]
    for name, values in blocks.pump_current.items():
        figures.append((f"{name}_ua", at_operating_point(blocks.pump_vctrl, values) * 1e6))
    figures.append(("pfd_reset_ps", blocks.pfd_reset * 1e12))
    for pulse, delay in zip(blocks.kick_pulses, blocks.kick_delays):
        side = "up" if pulse < 0 else "dn"
        figures.append((f"kick_{side}{round(abs(pulse) * 1e12)}_ps", delay * 1e12))
    figures += [(f"c1_code{code}_pf", value * 1e12) for code, value in enumerate(blocks.c1_f)]
    if not blocks.phase_step:
        figures.append(("ring_max_mhz", blocks.ring_max["hz"] / 1e6))
        figures += [("pfd_wide_late_ps", blocks.pfd_flags[("wide", "late")] * 1e12),
                    ("pfd_wide_early_ps", blocks.pfd_flags[("wide", "early")] * 1e12)]
        if blocks.pfd_window_measured:
            figures += [("pfd_window_late_ps", blocks.pfd_flags[("outside", "late")] * 1e12),
                        ("pfd_window_early_ps", blocks.pfd_flags[("outside", "early")] * 1e12)]
        figures.append(("divider_max_mhz", blocks.divider_max / 1e6))
        if blocks.preset_measured:
            figures += [(f"preset_{name}_v", level) for name, level in
                        zip(("middle", "fast", "slow"), blocks.preset_levels)]
            figures.append(("preset_settle_ns", blocks.preset_settle * 1e9))
        figures += [
            ("droop_mv_per_us", blocks.droop_rate * 1e-3),
            ("droop_rest_v", blocks.droop_rest),
            ("supply_pct_per_v", blocks.supply_per_v * 100),
            ("supply_drift_pct", blocks.supply_drift * 100),
        ]
    figures += [
        ("model_blocks_cpu_min", blocks.cpu_seconds / 60),
        ("model_blocks_wall_min", blocks.wall_seconds / 60),
    ]
    return figures


def searched_point(fields):
    """Band that pll_ctrl's search picks for 800 MHz on the model fitted to these blocks, and its vctrl."""
    from hoysel.figures import operating_vctrl, searched_band

    parameters = Parameters.from_dict(fields)
    band = searched_band(parameters, TARGET_HZ)
    vctrl = operating_vctrl(parameters, band, TARGET_HZ)
    if vctrl is None:
        raise BenchError(f"band {band}, which the search picks, does not reach 800 MHz inside the window")
    return band, vctrl


def noise_estimate(blocks, band, vctrl):
    """The noise fields at the searched band's 800 MHz point, with their printed figures (estimates)."""
    import noise

    log(f"noise: band {band} at {vctrl:.4f} V, where the search leaves the loop")
    result = noise.estimate({"header": blocks.context.header, "netlist": blocks.context.netlist,
                             "folder": str(blocks.context.folder), "vdd": blocks.context.vdd,
                             "corner": blocks.context.corner, "band": band,
                             "vctrl_v": vctrl, "ref_hz": TARGET_HZ / 8})
    figures = noise.estimate_figures(result) + [("noise_band", band), ("noise_vctrl_v", vctrl)]
    return result.fields(), figures


def ripple_figures(blocks, worst):
    ripples = [sample["ripple_v"] for sample in blocks.ripple_samples]
    return [("spur_samples", len(ripples)),
            ("spur_worst_seed", worst["seed"]),
            ("spur_worst_offset_ps", worst["offset_s"] * 1e12),
            ("spur_worst_vctrl_ripple_uv", worst["vctrl_ripple_v"] * 1e6),
            ("spur_ripple_least_uv", min(ripples) * 1e6),
            ("spur_lock_residual_fc", max(abs(sample["residual_c"]) for sample in blocks.ripple_samples) * 1e15),
            ("spur_cpu_min", blocks.ripple_cpu_seconds / 60)]


def acquisition(parameters_file, folder):
    """Lock, relock and calibration failure of pll_ctrl around the model, as name = value lines."""
    folder.mkdir(parents=True, exist_ok=True)
    process = subprocess.run([sys.executable, str(ROOT / "tb" / "acquire.py"), "--parameters", str(parameters_file),
                              "--folder", str(folder)], capture_output=True, text=True)
    sys.stderr.write(process.stderr)
    if process.returncode != 0:
        raise BenchError(f"the logic's acquisition cases did not run (exit {process.returncode})")
    lines = [line for line in process.stdout.splitlines() if re.match(r"^\w+ = [-+0-9.eE]+$", line)]
    if len(lines) != 5:
        raise BenchError(f"the acquisition cases gave {len(lines)} figures, not 5")
    return lines


def require_fit_blocks(blocks):
    missing = []
    if not blocks.pfd_window_measured:
        missing.append("the pfd's outside flag")
    if not blocks.preset_measured:
        missing.append("the preset block")
    if missing:
        raise BenchError(f"{' and '.join(missing)} not in the netlist, so the model can't be fitted")


def loop_bench_main(context, loop):
    """The loop bench: the fit of band and level on transistors, then the phase-step blocks beside
    ten transistor cycles from lock, then the settling decks on the ring model fitted to those
    blocks, the model run from the same start and the phase-step responses compared (the two
    runs that the specification allows in place of a transistor loop of over 30 minutes)."""
    if os.environ.get("HOYSEL_LOOP_FULL") == "1":
        return full_loop_bench_main(context, loop)
    loop_context = loop.LoopContext(header=context.header, netlist=context.netlist, folder=context.folder,
                                    vdd=context.vdd, corner=context.corner, temp=context.temp)
    spice.limit_workers(int(os.environ.get("HOYSEL_BENCH_WORKERS", 3)))
    try:
        cells_file, fit, measured, fit_seconds = loop.prepare(loop_context)
    except loop.LoopError as error:
        raise BenchError(str(error)) from None
    code, level = fit["band_code"], fit["start_vctrl_v"]

    # The ring's loads and the ten transistor cycles run beside the blocks, which time the fitted
    # band alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        loads_job = pool.submit(loop.ring_loads, loop_context, cells_file, code, level)
        in_lock_job = pool.submit(loop.in_lock_run, loop_context, cells_file, code, level)
        blocks = measure(Context(context.header, context.netlist, context.folder / "blocks", context.vdd,
                                 context.corner, context.temp), phase_step=True, band=lambda: (code, level))
        try:
            loads, loads_seconds = loads_job.result()
            in_lock_figures, in_lock_seconds, in_lock_trace = in_lock_job.result()
        except loop.LoopError as error:
            raise BenchError(str(error)) from None
    log(f"ten transistor cycles from lock, phase error (ps): {in_lock_trace}")

    parameters = save_phase_step_parameters(context, blocks)
    try:
        runs = loop.settling_runs(loop_context, parameters, fit, loads)
        blocks.check_near_start("vctrl in the settling run", np.concatenate([run.vctrl for run in runs]))
        figures = loop.loop_figures(runs, fit, measured, fit_seconds, ring_model=True)
        model_lines, trajectories = loop.compare_with_model(runs, parameters, fit)
    except loop.LoopError as error:
        raise BenchError(str(error)) from None
    print("# hold_phase_ps, the steps, step_error_pct, step_peak_pct and acquisition_rms_ps are from the "
          "settling run: PFD, pumps, loop_cap, preset and bias generator as transistors, the ring and "
          "dividers as the ring model fitted at this corner. The in_lock_ figures are from ten reference "
          "cycles of the whole transistor loop with the extracted ring, started in lock with the reference "
          "80 ps before the feedback edge (late) and 80 ps after it (early).", flush=True)
    for name, value in figures + in_lock_figures:
        print(f"{name} = {value}", flush=True)
    print(f"ring_vbn_load_ff = {loads['vbn'] * 1e15:.4g}", flush=True)
    print(f"ring_vbp_load_ff = {loads['vbp'] * 1e15:.4g}", flush=True)
    for name, value in block_figures(blocks):
        print(f"{name} = {value:.6g}", flush=True)
    for name, value in pump_charge_figures(parameters, code, level):
        print(f"{name} = {value:.6g}", flush=True)
    for run, model, (_, _, file_name) in zip(runs, trajectories, loop.DECKS):
        loop.write_trajectory(run, context.folder / file_name, model)
    for name, value in model_lines:
        print(f"{name} = {value}", flush=True)
    cpu = fit_seconds + loads_seconds + in_lock_seconds + sum(run.seconds for run in runs) + blocks.cpu_seconds
    print(f"loop_cpu_min = {round(cpu / 60, 2)}", flush=True)
    return 0


def save_phase_step_parameters(context, blocks):
    parameters = Parameters.from_dict(parameter_fields(blocks))
    parameters.save(context.folder / "parameters.json",
                    f"benches/model.py --loop at {context.corner} (phase-step blocks only, no acquisition or "
                    f"noise fields, tuning curve of band {blocks.op_band} only and copied to every band, pump "
                    f"and vbp curves only at the points that bracket {LEVEL_MARGIN * 1e3:.0f} mV either side of "
                    f"the start level {blocks.start_level:.4f} V)")
    return parameters


def full_loop_bench_main(context, loop):
    """The loop bench on transistors alone (HOYSEL_LOOP_FULL=1): the block measurements beside
    the corner's transistor decks, then the model run from the same start and the phase-step
    responses compared."""
    loop_context = loop.LoopContext(header=context.header, netlist=context.netlist, folder=context.folder,
                                    vdd=context.vdd, corner=context.corner, temp=context.temp)

    # The blocks and the transistor runs share three simulators. The blocks are only those that
    # the phase-step model needs, because the model bench measures the rest at the same corner.
    # They wait for the fit, the ring's for its band and the pump and vbp curves for its start
    # level, and run beside the decks.
    spice.limit_workers(3)
    fit_known = Future()

    def transistor_loop():
        try:
            return loop.run_transistor_loop(loop_context, fitted=fit_known.set_result)
        except BaseException as error:
            if not fit_known.done():
                fit_known.set_exception(error)
            raise

    def fitted_band():
        try:
            fit = fit_known.result()
        except loop.LoopError as error:
            raise BenchError(str(error)) from None
        return fit["band_code"], fit["start_vctrl_v"]

    log("stage: block measurements beside the transistor loop")
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(transistor_loop)
        blocks = measure(Context(context.header, context.netlist, context.folder / "blocks", context.vdd,
                                 context.corner, context.temp), phase_step=True, band=fitted_band)
        try:
            figures, runs, fit = transistor.result()
        except loop.LoopError as error:
            raise BenchError(str(error)) from None
    blocks.check_near_start("vctrl in the transistor loop", np.concatenate([run.vctrl for run in runs]))
    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    for name, value in block_figures(blocks):
        print(f"{name} = {value:.6g}", flush=True)

    parameters = save_phase_step_parameters(context, blocks)
    for name, value in pump_charge_figures(parameters, fit["band_code"], fit["start_vctrl_v"]):
        print(f"{name} = {value:.6g}", flush=True)

    log("stage: comparison with the model")
    model_lines, trajectories = loop.compare_with_model(runs, parameters, fit)
    for run, model, (_, _, file_name) in zip(runs, trajectories, loop.DECKS):
        loop.write_trajectory(run, context.folder / file_name, model)
    for name, value in model_lines:
        print(f"{name} = {value}", flush=True)
    cpu = sum(run.seconds for run in runs) + blocks.cpu_seconds
    print(f"loop_cpu_min = {round(cpu / 60 + dict(figures)['fit_cpu_min'], 2)}", flush=True)
    return 0


def pump_charge_figures(parameters, code, start_level):
    """Each pump's charge with aligned inputs at the start level, measured and from its DC
    currents over the reset pulse, and pump 1's current between pulses."""
    from hoysel.model import Loop

    loop = Loop(parameters, TARGET_HZ / 8, code, start_level)
    direct = (loop.pump1_dn(start_level) - loop.pump1_up(start_level)) * parameters.pfd_reset_s
    measured = direct + loop._charge_correction(0.0)
    direct2 = (loop.pump2_dn(start_level) - loop.pump2_up(start_level)) * parameters.pfd_reset_s
    measured2 = direct2 + loop._charge_correction(0.0, pump=2)
    return [("pump1_aligned_fc", measured * 1e15), ("pump1_aligned_dc_fc", direct * 1e15),
            ("pump1_rest_na", loop.pump1_rest(start_level) * 1e9),
            ("pump2_aligned_fc", measured2 * 1e15), ("pump2_aligned_dc_fc", direct2 * 1e15)]


def cpu_minutes():
    """CPU minutes of this bench so far, its own and those of every simulator and script it ran."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage) / 60


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--loop"]):
        raise BenchError("usage: model.py [--loop]")
    loop_bench = arguments == ["--loop"]
    blocks_only = os.environ.get("HOYSEL_MODEL_BLOCKS_ONLY") == "1"
    if loop_bench:
        import loop

        if os.environ.get("HOYSEL_BEHAVIOURAL", "").strip():
            return loop.main()
        status = loop_bench_main(Context.from_environment(), loop)
        print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)
        return status
    context = Context.from_environment()

    blocks = measure(context)
    fields = parameter_fields(blocks)
    for name, value in block_figures(blocks):
        if value is None or not math.isfinite(value):
            raise BenchError(f"figure {name} is missing")
        print(f"{name} = {value:.6g}")
    log(f"block measurements: {blocks.cpu_seconds / 60:.2f} CPU minutes in {len(blocks.runs)} ngspice runs, "
        f"{blocks.wall_seconds / 60:.2f} minutes of wall time")

    if blocks_only:
        Parameters.from_dict(fields)
        data = {"generated_by": "benches/model.py (block measurements only, no noise fields)"} | fields
        Path(context.folder, "params_blocks.json").write_text(json.dumps(data, indent=1) + "\n")
        print(f"bench_cpu_min = {cpu_minutes():.4g}")
        return 0

    require_fit_blocks(blocks)

    # NOISE AND RIPPLE AT THE SEARCHED BAND
    # Both run after the fit, because the jitter and spur rows are judged on the band that the
    # search picks, which at a corner can be another than the one whose crossing lies nearest
    # mid-window.
    band, vctrl = searched_point(fields)
    with ThreadPoolExecutor(max_workers=1) as pool:
        ripple_job = pool.submit(blocks.pump_ripple, band, vctrl)
        noise_fields, noise_figures = noise_estimate(blocks, band, vctrl)
        ripple = worst_ripple(ripple_job.result())

    print("# The noise figures and jitter_rms_ps are estimates: ngspice has no periodic noise analysis and its "
          "devices are silent in a transient, so device noise from .noise at frozen points of the cycle is "
          "weighted by the impulse sensitivity of a kicked transient and shaped by the model's transfers.")
    for name, value in noise_figures:
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            log(f"{name} was not found in the sweep")
    parameters = Parameters.from_dict(fields | noise_fields)
    parameters_file = context.folder / "parameters.json"
    parameters.save(parameters_file, f"benches/model.py at {context.corner} (block measurements and noise estimate)")

    # MODEL FIGURES
    figures = model_figures(parameters, spur_ripple_v=ripple["ripple_v"])
    if figures["band_ref100"] != band:
        raise BenchError(f"the spur is judged on band {figures['band_ref100']}, but the ripple ran on band {band}")
    print(f"# spur_dbc and spur_ripple_uv are from the worst of {len(blocks.ripple_samples)} mismatch samples of a "
          "transistor deck of the loop without the ring, held in lock at 100 MHz at pump 1's zero-charge offset. "
          "spur_model_dbc and spur_model_ripple_uv are from the model's own vbp ripple.")
    for name, value in figure_lines(figures) + ripple_figures(blocks, ripple):
        if value is None or not math.isfinite(value):
            raise BenchError(f"model figure {name} is missing")
        print(f"{name} = {value:.6g}")

    # LOGIC AROUND THE MODEL
    for line in acquisition(parameters_file, context.folder / "acquire"):
        print(line)
    print(f"bench_cpu_min = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, MeasurementError, ParameterError, OSError, KeyError) as error:
        log(f"model bench failed: {error}")
        sys.exit(1)
