from hoysel.parameters import BANDS

from .base import band_bits

C1_HZ = 25e6


class LoopCapacitor:
    """C1 at every band code."""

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
