import numpy as np

from .base import BenchError, band_bits, log

DROOP_SHORT = 10e-6


class Standby:
    """Drift of the held vctrl in standby and where it comes to rest."""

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
