import numpy as np

from hoysel.measure import crossings, strictly_increasing
from hoysel.parameters import BANDS, GAIN_POINTS_HZ

from .base import TARGET_HZ, BenchError, band_bits
from .ring import Ring, band_crossing

KV_STEP = 0.025  # half of the local K_v step
VBP_INJECT = 5e-6  # into vbp, both ways, for K_p
KICK_PULSES_NS = (-2.0, -1.5, -1.0, -0.5, -0.2, 0.2, 0.5, 1.0, 1.5, 2.0)  # up negative
KICK_EDGE_NS = 0.04
KICK_START_NS = 8.0
KICK_STOP_NS = 24.0  # the fourth timed edge comes by 22.4 ns at every corner
KICK_TIMED_NS = 18.0  # ring edges from here on are compared with the run without a pulse


class GainsAndKicks:
    """K_v and K_p at each band's 400 and 800 MHz points, and the ring's answer to pump 2's pulses."""

    # GAINS

    def gain_points(self):
        """(band, frequency, vctrl) of every point at which the gains are measured.

        A phase-step fit times one band only, so it takes that band's 800 MHz point alone.
        """
        if self.phase_step:
            return [(self.op_band, TARGET_HZ, self.op_vctrl)]
        points = []
        for band, row in enumerate(self.tuning_hz):
            for target in GAIN_POINTS_HZ:
                vctrl = band_crossing(self.tuning_vctrl, row, self.low, self.high, target)
                if vctrl is not None:
                    points.append((band, target, vctrl))
        return points

    def gains(self):
        points = self.gain_points()
        groups = []
        for band, target, vctrl in points:
            name = f"b{band}_{target / 1e6:.0f}"
            groups.append([Ring(f"{name}_vctrl_low", band, vctrl - KV_STEP, guess_hz=target * 1.05),
                           Ring(f"{name}_vctrl_high", band, vctrl + KV_STEP, guess_hz=target / 1.05),
                           Ring(f"{name}_vbp_up", band, vctrl, VBP_INJECT, guess_hz=target),
                           Ring(f"{name}_vbp_down", band, vctrl, -VBP_INJECT, guess_hz=target)])
        self.run_rings("gain", [ring for group in groups for ring in group])

        self.gain_table = {}
        for (band, target, vctrl), group in zip(points, groups):
            low, high, up, down = (ring.result for ring in group)
            vbp_move = up["vbp"] - down["vbp"]
            if vbp_move <= 0:
                raise BenchError(f"band {band} at {target / 1e6:g} MHz: vbp did not follow the injected current")
            self.gain_table[(band, target)] = {"vctrl": vctrl,
                                               "kv": (low["hz"] - high["hz"]) / (2 * KV_STEP),
                                               "kp": (down["hz"] - up["hz"]) / vbp_move}
        point = self.gain_table.get((self.op_band, TARGET_HZ))
        if point is None or abs(point["vctrl"] - self.op_vctrl) > 1e-6:
            raise BenchError(f"the gains missed band {self.op_band}'s 800 MHz point at {self.op_vctrl:.4f} V")
        self.kv, self.kp = point["kv"], point["kp"]

    def kp_over_kv_table(self):
        """K_p/K_v, one row a band and one column a frequency of GAIN_POINTS_HZ, None where not measured."""
        return [[self.gain_table[(band, target)]["kp"] / self.gain_table[(band, target)]["kv"]
                 if (band, target) in self.gain_table else None for target in GAIN_POINTS_HZ]
                for band in range(BANDS)]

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
