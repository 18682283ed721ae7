import numpy as np

from hoysel.parameters import RELEASE_CODES

from .base import CLAMP_FLOOR, PFD_DRIVERS, WINDOW_MARGIN, BenchError, log

PRESET_DEFAULT_SETTLE = 100e-9
PRESET_TOLERANCE = 5e-3
RELEASE_NS = 150
ON_WINDOW_NS = (100, 150)       # level before the release edge
OFF_WINDOW_NS = (200, 250)      # released level, 50 to 100 ns after the edge


class Preset:
    """Levels of the three preset codes, their settling time and the level each leaves on C1 at
    band codes 0 and 7 when it is released."""

    def preset(self):
        vdd = self.vdd
        if "preset" not in self.ports:
            self.preset_levels = [vdd / 2, WINDOW_MARGIN, vdd - WINDOW_MARGIN]
            self.preset_settle = PRESET_DEFAULT_SETTLE
            self.preset_release = [list(self.preset_levels) for _ in RELEASE_CODES]
            self.preset_measured = False
            log("the netlist has no preset block: preset_v is set to vdd/2, 0.55 V and vdd - 0.55 V, "
                "preset_release_v to the same levels and preset_settle_s to 100 ns, not measured")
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
            "vpd pd 0 0",
        ] + self.preset_load()
        for index, (sel0, sel1, start) in enumerate(codes):
            lines += [f"alterparam s0={sel0}", f"alterparam s1={sel1}", f"alterparam start={start}", "reset",
                      "op", f"let level_{index} = v(vctrl)", f'echo "preset_level_{index} = $&level_{index}"',
                      "destroy all", "reset", "tran 0.5n 2u 0 0.5n", f"wrdata preset_{index}.txt v(vctrl)",
                      "destroy all"]
        lines += [".endc", ".end", ""]
        run, release = self.run([("preset", "\n".join(lines)), ("preset_release", self.release_deck(codes))])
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
        self.preset_release = [[release.value(f"release_{band}_{index}") for index in range(len(codes))]
                               for band in RELEASE_CODES]
        for band in RELEASE_CODES:
            for index, level in enumerate(self.preset_levels):
                on = release.value(f"on_{band}_{index}")
                if abs(on - level) > PRESET_TOLERANCE:
                    raise BenchError(f"preset code {index + 1} at band code {band} held {on:.4f} V before its "
                                     f"release, not its level {level:.4f} V")
        self.preset_measured = True

    def preset_load(self):
        """The preset on vctrl with C1, the bias generator and pump 1 as pll_core joins them, and
        the start of the control block."""
        return [
            self.instance("xpreset", "preset", {"sel0": "sel0", "sel1": "sel1", "vctrl": "vctrl",
                                                "vdd": "vdd", "vss": "vss"}),
            self.loop_cap(),
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            self.pump("xcp1", "vctrl"),
            ".ic v(vctrl)={start}",
            ".option method=trap",
            "",
            ".control",
        ]

    def release_deck(self, codes):
        """Each preset on from a start at its nominal level, then released at 150 ns through the
        bench's select drivers, at band codes 0 and 7."""
        vdd = self.vdd
        nominal = (vdd / 2, vdd / 3, 2 * vdd / 3)
        lines = self.preamble("preset release") + PFD_DRIVERS + [
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f".param s0=0 s1=0 start={vdd / 2} code={vdd}",
            "vb0 band0 0 {code}",
            "vb1 band1 0 {code}",
            "vb2 band2 0 {code}",
            f"vsource0 source0 0 pwl(0 {{(1-s0)*{vdd}}} {RELEASE_NS}n {{(1-s0)*{vdd}}} {RELEASE_NS + 0.1}n {vdd})",
            f"vsource1 source1 0 pwl(0 {{(1-s1)*{vdd}}} {RELEASE_NS}n {{(1-s1)*{vdd}}} {RELEASE_NS + 0.1}n {vdd})",
            "xsource0 source0 sel0 vdd vss bench_inverter",
            "xsource1 source1 sel1 vdd vss bench_inverter",
        ] + self.preset_load()
        for band in RELEASE_CODES:
            for index, ((sel0, sel1, _), start) in enumerate(zip(codes, nominal)):
                on, off = f"on_{band}_{index}", f"release_{band}_{index}"
                lines += [f"alterparam s0={sel0}", f"alterparam s1={sel1}", f"alterparam start={start:.4f}",
                          f"alterparam code={vdd if band else 0}", "reset", "tran 0.1n 260n 0 0.5n",
                          f"meas tran {on} avg v(vctrl) from={ON_WINDOW_NS[0]}n to={ON_WINDOW_NS[1]}n",
                          f"meas tran {off} avg v(vctrl) from={OFF_WINDOW_NS[0]}n to={OFF_WINDOW_NS[1]}n",
                          f'echo "{on} = $&{on}"', f'echo "{off} = $&{off}"', "destroy all"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)
