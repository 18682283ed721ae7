import math

import numpy as np

from hoysel.measure import crossings, strictly_increasing

from .base import CLAMP_FLOOR, STEPS_PER_CYCLE, BenchError, log

DIVIDER_PERIODS = 4  # output periods that must each hold 8 input cycles
DIVIDER_ROUNDS = 3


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


class Divider:
    """Highest input frequency at which d2s and tspc_div8 still divide by eight."""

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
