from hoysel.measure import crossings, strictly_increasing

from .base import GUESS_SPREAD, STEPS_PER_CYCLE, TARGET_HZ, BenchError, band_bits

SUPPLY_STEP = 0.05


class Supply:
    """The ring's frequency change for a supply step, with vctrl held."""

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
