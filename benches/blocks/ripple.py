import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hoysel import spice
from hoysel.measure import ripple_amplitude, strictly_increasing

from .base import PFD_DRIVERS, PUMP2_CELLS, BenchError, band_bits, log

RIPPLE_SEEDS = tuple(range(1, 11))  # the pump bench's ten samples
RIPPLE_REF_NS = 10.0
RIPPLE_FIRST_EDGE_NS = 2.0
RIPPLE_OFFSETS_NS = (-0.1, -0.05, 0.0, 0.05, 0.1)  # feedback minus reference, one cycle each
# For a seed whose charge keeps its sign over the offsets above: at ss, -40 C and 1.71 V pump 1's
# zero-charge offset lies near 100 ps (the pfd_pump bench's static phase error with mismatch)
RIPPLE_WIDE_OFFSETS_NS = (-0.4, -0.2, 0.0, 0.2, 0.4)
# Newton steps on the lock run's own residual, for a seed whose lock run still moves: at ss_cold
# the charge bends enough between offsets 50 ps apart that the first estimate left 6% of the swing
RIPPLE_LOCK_STEPS = 3
RIPPLE_LOCK_CYCLES = 4
RIPPLE_MEASURED_CYCLES = 2  # the last ones of the lock run
RIPPLE_LOCK_TOLERANCE = 0.05  # pump 1's charge a cycle in lock, as a share of its charge across 100 ps
RIPPLE_VBP_SPREAD = 0.1  # a sample's vbp at time zero against the nominal one; mismatch moves it by 15 mV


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


def zero_charge_offset(offsets, charges):
    """Feedback offset at which a cycle's net pump charge is zero, from cycles at rising offsets.

    The charge bends with the offset, so the zero comes from a quadratic through the two points
    that bracket it and the nearer neighbour of the pair.
    """
    try:
        offsets = np.asarray(offsets, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"no zero-charge offset from offsets {offsets} and charges {charges}") from error
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != charges.shape or not np.all(np.isfinite(offsets)) \
            or not np.all(np.isfinite(charges)) or np.any(np.diff(offsets) <= 0):
        raise BenchError(f"no zero-charge offset from offsets {offsets} and charges {charges}")
    changes = np.nonzero(np.sign(charges[:-1]) * np.sign(charges[1:]) <= 0)[0]

    # ZERO ON A POINT
    if changes.size == 2 and changes[1] == changes[0] + 1 and charges[changes[1]] == 0.0 \
            and charges[changes[0]] * charges[changes[1] + 1] < 0.0:
        return float(offsets[changes[1]])

    if changes.size != 1:
        raise BenchError(f"the pump charge changes sign {changes.size} times over offsets {offsets}")
    index = int(changes[0])
    low, high = float(offsets[index]), float(offsets[index + 1])
    first, last = float(charges[index]), float(charges[index + 1])
    if first == 0.0:
        return low
    if last == 0.0:
        return high
    if offsets.size == 2:
        return low + (high - low) * first / (first - last)

    # NEIGHBOUR FOR THE CURVATURE
    if index == 0:
        neighbour = index + 2
    elif index + 2 >= offsets.size:
        neighbour = index - 1
    else:
        near = abs(offsets[index - 1] - low) <= abs(offsets[index + 2] - high)
        neighbour = index - 1 if near else index + 2
    other, charge = float(offsets[neighbour]), float(charges[neighbour])
    slope = (last - first) / (high - low)
    curvature = ((charge - last) / (other - high) - slope) / (other - low)

    # BISECTION OF THE FITTED CURVE
    # The ends keep the measured signs, and the curve is evaluated in Newton form from the
    # bracket's own points. A root taken from the quadratic's coefficients moved anywhere in
    # the bracket when the curvature was a rounding residue.
    def fitted(offset):
        return first + (offset - low) * (slope + curvature * (offset - high))

    below, above = low, high
    for _ in range(200):
        middle = 0.5 * (below + above)
        if middle <= below or middle >= above:
            break
        value = fitted(middle)
        if value == 0.0:
            return middle
        if (value > 0.0) == (first > 0.0):
            below = middle
        else:
            above = middle
    return 0.5 * (below + above)


def worst_ripple(samples):
    """The mismatch sample with the largest vbp ripple."""
    if not samples:
        raise BenchError("no ripple sample")
    for sample in samples:
        if not (math.isfinite(sample["ripple_v"]) and sample["ripple_v"] > 0):
            raise BenchError(f"seed {sample['seed']} gave a ripple of {sample['ripple_v']} V")
    return max(samples, key=lambda sample: sample["ripple_v"])


class Ripple:
    """vbp's ripple at the reference in lock, under the kit's mismatch."""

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
        # watch resistor and stopped on a time step too small. A nodeset is not given to every
        # seed, because with one the operating point of seed 8 at tt failed and ngspice's
        # transient fallback dropped the .ic on vctrl, which then started at 1.764 V.
        starts = {}

        def offset_run(seed, table=RIPPLE_OFFSETS_NS, tag=""):
            edges = [first + cycle * period + offset for cycle, offset in enumerate(table)]
            try:
                run, = self.run([(f"ripple_offset{tag}{seed}", self.ripple_deck(seed, edges, band, vctrl)[0])])
                starts[seed] = None
            except spice.SpiceError as error:
                log(f"ripple_offset{tag}{seed} failed ({error}), so it runs again from the nominal operating point")
                starts[seed] = nodes
                run, = self.run([(f"ripple_offset{tag}{seed}_nodeset",
                                  self.ripple_deck(seed, edges, band, vctrl, nodes)[0])])
            return run

        def charges_of(run, table):
            return [run.value(f"charge_{cycle}") for cycle in range(len(table))]

        def brackets_zero(charges):
            try:
                zero_charge_offset(RIPPLE_OFFSETS_NS, charges)
            except BenchError:
                return False
            return True

        with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
            offset_runs = list(pool.map(offset_run, RIPPLE_SEEDS))
        tables = {seed: RIPPLE_OFFSETS_NS for seed in RIPPLE_SEEDS}
        wide = [seed for seed, run in zip(RIPPLE_SEEDS, offset_runs)
                if not brackets_zero(charges_of(run, RIPPLE_OFFSETS_NS))]
        if wide:
            log("the pump charge keeps its sign over the offsets for seeds " + ", ".join(map(str, wide))
                + f", which run again over {RIPPLE_WIDE_OFFSETS_NS} ns")
            with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
                again = dict(zip(wide, pool.map(lambda seed: offset_run(seed, RIPPLE_WIDE_OFFSETS_NS, "wide"), wide)))
            offset_runs = [again.get(seed, run) for seed, run in zip(RIPPLE_SEEDS, offset_runs)]
            tables.update({seed: RIPPLE_WIDE_OFFSETS_NS for seed in wide})
        offsets = {}
        swings = {}
        slopes = {}
        for seed, run in zip(RIPPLE_SEEDS, offset_runs):
            table = tables[seed]
            charges = charges_of(run, table)
            offsets[seed] = zero_charge_offset(table, charges)
            swings[seed] = abs(charges[-1] - charges[0]) * 0.1 / (table[-1] - table[0])
            slopes[seed] = (charges[-1] - charges[0]) / (table[-1] - table[0])

        def lock_deck(seed, offset, tag=""):
            edges = [first + cycle * period + offset for cycle in range(RIPPLE_LOCK_CYCLES)]
            deck, stop = self.ripple_deck(seed, edges, band, vctrl, starts[seed])
            name = f"ripple_lock{tag}{seed}{'' if starts[seed] is None else '_nodeset'}"
            return name, deck, stop

        retimed = []

        def residual_of(run):
            return float(np.mean([run.value(f"charge_{cycle}") for cycle in measured]))

        measured = range(RIPPLE_LOCK_CYCLES - RIPPLE_MEASURED_CYCLES, RIPPLE_LOCK_CYCLES)
        decks = [lock_deck(seed, offsets[seed]) for seed in RIPPLE_SEEDS]
        stop = decks[-1][2]
        lock_runs = dict(zip(RIPPLE_SEEDS, self.run([(name, deck) for name, deck, _ in decks])))

        # A seed whose lock run still moves steps its offset by the residual over the slope of its
        # offset run, and locks again there
        for step in range(1, RIPPLE_LOCK_STEPS + 1):
            moving = [seed for seed in RIPPLE_SEEDS
                      if abs(residual_of(lock_runs[seed])) > RIPPLE_LOCK_TOLERANCE * swings[seed]]
            if not moving:
                break
            log(f"pump 1 still moves in lock for seeds {', '.join(map(str, moving))}, "
                f"which lock again at an offset stepped by residual over slope ({step})")
            for seed in moving:
                offsets[seed] -= residual_of(lock_runs[seed]) / slopes[seed]
            again = self.run([lock_deck(seed, offsets[seed], f"step{step}_")[:2] for seed in moving])
            retimed += [lock_runs[seed] for seed in moving]
            lock_runs.update(zip(moving, again))
        lock_runs = [lock_runs[seed] for seed in RIPPLE_SEEDS]

        samples = []
        for seed, timing, lock_run in zip(RIPPLE_SEEDS, offset_runs, lock_runs):
            if (abs(timing.value("start_vbp") - lock_run.value("start_vbp")) > 1e-6
                    or abs(timing.value("start_rest") - lock_run.value("start_rest")) > 1e-12):
                raise BenchError(f"seed {seed}: the lock run did not draw the same mismatch as the offset run")
            if abs(lock_run.value("start_vbp") - nodes["vbp"]) > RIPPLE_VBP_SPREAD:
                raise BenchError(f"seed {seed}: vbp starts at {lock_run.value('start_vbp'):.4f} V against the nominal "
                                 f"{nodes['vbp']:.4f} V, so the run left its operating point (a failed op drops the .ic)")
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
        self.ripple_cpu_seconds = sum(run.cpu_seconds for run in [nominal_run] + offset_runs + retimed + lock_runs)
        return samples
