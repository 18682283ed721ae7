import numpy as np

from .base import CLAMP_FLOOR, WINDOW_MARGIN, BenchError, log

PRESET_DEFAULT_SETTLE = 100e-9
PRESET_TOLERANCE = 5e-3


class Preset:
    """Levels of the three preset codes and their settling time."""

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
