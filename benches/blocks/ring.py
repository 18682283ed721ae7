import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from hoysel import spice
from hoysel.measure import crossings, strictly_increasing
from hoysel.parameters import BANDS

from .base import CLAMP_FLOOR, GUESS_SPREAD, STEPS_PER_CYCLE, TARGET_HZ, TUNING_POINTS, BenchError, band_bits, log

SETTLE_CYCLES = 2
MEASURED_CYCLES = 3
MAX_TRIES = 3
# A pilot's stop doubles at each try. At ss, -40 C and 1.71 V the ring at the window's slow edge
# (1.16 V) runs near 30 MHz and takes over 100 ns to build its swing from the start, past the
# third try's stop (ngspice, band 0 for 2 us on that corner's pilot deck), so pilots get six.
PILOT_TRIES = 6
PILOT_STEP = 40e-12
PILOT_STOP = {0: 2.5e-9, 7: 4e-9}  # at the clamp floor, stretched as the loads' overdrive falls


def band_crossing(vctrl_points, row, low, high, target):
    """vctrl at which one band's curve crosses target inside the window, or None."""
    # A monotone cubic through the log frequencies follows the bend of the curve between
    # points, which a straight line misses by a few percent
    curve = PchipInterpolator(vctrl_points, np.log(row))
    found = []
    for (v0, f0), (v1, f1) in zip(zip(vctrl_points, row), zip(vctrl_points[1:], row[1:])):
        if v0 < low - 1e-9 or v1 > high + 1e-9:
            continue
        if min(f0, f1) <= target <= max(f0, f1):
            if f0 == target or f1 == target:
                found.append(v0 if f0 == target else v1)
            else:
                found.append(brentq(lambda v: curve(v) - math.log(target), v0, v1))
    if not found:
        return None
    middle = (low + high) / 2
    return float(min(found, key=lambda vctrl: abs(vctrl - middle)))


def operating_point(vctrl_points, tuning_hz, low, high, target):
    """Band whose target crossing inside the window lies nearest mid-window, and its vctrl there."""
    middle = (low + high) / 2
    best = None
    for band, row in enumerate(tuning_hz):
        vctrl = band_crossing(vctrl_points, row, low, high, target)
        if vctrl is not None and (best is None or abs(vctrl - middle) < abs(best[1] - middle)):
            best = (band, vctrl)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:g} MHz inside the window")
    return best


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


class RingTuning:
    """Free-running ring points and the tuning curves of every band."""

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
        for attempt in range(PILOT_TRIES):
            if attempt >= MAX_TRIES:
                pending = [condition for condition in pending if condition.pilot]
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
