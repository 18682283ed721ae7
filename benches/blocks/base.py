import math
import os
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoysel import spice

WINDOW_MARGIN = 0.55  # control window is 0.55 V to vdd - 0.55 V
CLAMP_FLOOR = 0.40
TARGET_HZ = 800e6
STEPS_PER_CYCLE = 50
GUESS_SPREAD = 1.08  # how far a predicted frequency may be off, as a ratio
TUNING_POINTS = 5
PUMP2_CELLS = 4
PFD_REF_NS = 10.0
LEVEL_MARGIN = 0.05  # span either side of the loop's start level that its curves must cover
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


def points_around(points, level, margin=LEVEL_MARGIN):
    """The rising points that bracket level - margin to level + margin. The model interpolates
    the pump, charge and vbp curves linearly in vctrl, so a loop whose vctrl stays inside that
    span reads no other point."""
    below = [point for point in points if point <= level - margin]
    above = [point for point in points if point >= level + margin]
    low = below[-1] if below else points[0]
    high = above[0] if above else points[-1]
    return [point for point in points if low <= point <= high]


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


class DeckBuilder:
    """The netlist's cells, the deck pieces that every block shares and the runs made."""

    def __init__(self, context):
        self.context = context
        self.vdd = context.vdd
        self.folder = Path(context.folder)
        self.text = Path(context.netlist).read_text()
        self.ports = subcircuit_ports(self.text)
        self.runs = []
        self.phase_step = False
        self.start_level = None  # set for a phase-step fit, whose curves are read only near it
        self.kick_pulses = self.kick_delays = None  # set by the kick deck, which the dynamics bench leaves out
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

    def loop_cap(self, vctrl="vctrl"):
        return self.instance("xcap", "loop_cap", {"vctrl": vctrl, "band0": "band0", "band1": "band1",
                                                   "band2": "band2", "vdd": "vdd", "vss": "vss"})

    def near_start(self, points):
        return list(points) if self.start_level is None else points_around(points, self.start_level)

    def check_near_start(self, what, levels):
        far = max(abs(level - self.start_level) for level in levels)
        if far > LEVEL_MARGIN:
            raise BenchError(f"{what} comes {far * 1e3:.1f} mV from the start level {self.start_level:.4f} V, "
                             f"beyond the {LEVEL_MARGIN * 1e3:.0f} mV that the pump and vbp curves cover")

    def run(self, decks, allowed=()):
        runs = spice.run_many(self.folder, decks, allowed=allowed)
        with self.lock:
            self.runs += runs
        log(", ".join(f"{run.name} {run.cpu_seconds:.1f} s" for run in runs) + " of CPU")
        return runs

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
