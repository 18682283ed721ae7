import math

import numpy as np

from .base import BenchError, band_bits

VBP_POINTS = 5
VBP_OFFSETS = (-0.6, 0.85, 0.025)  # first, last and step of vbp - vctrl


def rest_and_slope(offsets, current):
    """Offset at which a rising current crosses zero, and its slope there."""
    offsets = np.asarray(offsets, dtype=float)
    current = np.asarray(current, dtype=float)
    sign = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0]
    if sign.size != 1:
        raise BenchError("the vbp current does not cross zero exactly once")
    index = int(sign[0])
    step = offsets[index + 1] - offsets[index]
    rest = offsets[index] - current[index] * step / (current[index + 1] - current[index])
    near = np.abs(offsets - rest) <= 1.5 * step
    slope = np.polyfit(offsets[near], current[near], 1)[0]
    return float(rest), float(slope)


def pole(frequency, magnitude):
    """First frequency at which a magnitude falls 3 dB under its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("no pole inside the AC sweep")
    index = int(below[0])
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    z0, z1 = magnitude[index - 1], magnitude[index]
    return math.exp(f0 + (f1 - f0) * (target - z0) / (z1 - z0))


class VbpNode:
    """Current into vbp against its offset from vctrl, and the node's pole."""

    def vbp_node(self):
        first, last, step = VBP_OFFSETS
        self.vbp_offsets = [round(first + step * index, 4)
                            for index in range(int(round((last - first) / step)) + 1)]
        self.vbp_vctrl = self.near_start([round(float(point), 4)
                                          for point in np.linspace(self.low, self.high, VBP_POINTS)])
        lines = self.preamble("vbp curves") + [
            "* SUPPLIES AND CONTROL",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f".param vc={self.vdd / 2}",
            "vctl vctrl 0 {vc}",
            "vb0 band0 0 0",
            "vb1 band1 0 0",
            "vb2 band2 0 0",
            "",
            "* VBP FORCED AGAINST VCTRL",
            "vforce vbp vctrl 0",
            "",
            "* The ring is left out because its load gates draw no current at DC, and its operating",
            "* point at the metastable balance costs a hundred times the rest of the sweep.",
        ] + self.ring_core(ring_present=False) + [
            "",
            ".control",
        ]
        for index, vctrl in enumerate(self.vbp_vctrl):
            lines += [f"alterparam vc={vctrl}", "reset",
                      f"dc vforce {first} {last} {step}",
                      "let draw = -i(vforce)",
                      f"wrdata vbp_{index}.txt draw",
                      "destroy all"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def vbp_ac_deck(self):
        lines = self.preamble("vbp pole") + [
            "* SUPPLIES AND CONTROL",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f"vctl vctrl 0 {self.op_vctrl:.4f}",
        ] + [f"vb{bit} band{bit} 0 {level:g}" for bit, level in enumerate(band_bits(self.op_band, self.vdd))] + [
            "iac 0 vbp dc 0 ac 1",
            "",
        ] + self.ring_core() + [
            "",
            ".control",
            "ac dec 40 1e5 2e10",
            "let impedance = mag(v(vbp))",
            "wrdata vbp_ac.txt impedance",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def vbp_curves(self):
        first, _, step = VBP_OFFSETS
        run, = self.run([("vbp_dc", self.vbp_node())])
        rows = []
        for index in range(len(self.vbp_vctrl)):
            table = run.data(f"vbp_{index}.txt")
            if table.shape[0] != len(self.vbp_offsets) or not np.allclose(table[:, 0], self.vbp_offsets, atol=1e-6):
                raise BenchError(f"vbp sweep {index} did not cover the offsets")
            rows.append([float(value) for value in table[:, 1]])
        self.vbp_current = rows

        rests = [rest_and_slope(self.vbp_offsets, row) for row in rows]
        self.vbp_rest = [rest for rest, _ in rests]
        self.vbp_gm = [slope for _, slope in rests]

    def vbp_pole(self):
        run, = self.run([("vbp_ac", self.vbp_ac_deck())])
        table = run.data("vbp_ac.txt")
        self.vbp_pole_hz = pole(table[:, 0], table[:, 1])
        self.vbp_ac_gm = 1.0 / table[0, 1]
        self.vbp_cap = self.vbp_ac_gm / (2 * math.pi * self.vbp_pole_hz)
