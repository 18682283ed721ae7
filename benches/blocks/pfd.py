from hoysel import spice

from .base import PFD_DRIVERS, PFD_REF_NS, PUMP2_CELLS, BenchError, log

PFD_WIDE_OFFSETS_NS = (0.5, 1.0, 1.5, 2.0)
PFD_WINDOW_OFFSETS_NS = (0.05, 0.1, 0.2, 0.3)
PFD_WINDOW_DEFAULT = 150e-12
# Offsets run only for a side whose flag none of the offsets above raised: at ss, -40 C and
# 1.71 V wide first rises between 2 and 3 ns (the pfd bench's wide_late case at 3 ns)
PFD_FURTHER_OFFSETS_NS = {"wide": (2.5, 3.0, 4.0), "outside": (0.4, 0.6)}


class PhaseDetector:
    """Reset pulse width and the thresholds of the wide and outside flags."""

    def pfd_deck(self, cases, max_step, cycles):
        # cases: (name, feedback delay in ns, negative for an early edge)
        vdd = self.vdd
        period = PFD_REF_NS
        first_edge = 2.0 + max(0.0, -min(delay for _, delay in cases))
        has_outside = "outside" in [port.lower() for port in self.ports["pfd"]]
        lines = self.preamble("phase detector") + PFD_DRIVERS + [
            "* SUPPLIES AND PUMP BIAS",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f"vctl vctrl 0 {vdd / 2}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "",
        ] + self.pfd_reset_release()
        for name, delay in cases:
            lines += [f"* CASE {name.upper()}"] + self.pfd_case(name, first_edge, first_edge + delay) + [
                self.pump(f"xcp1_{name}", "vctrl", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}"),
            ] + [self.pump(f"xcp2_{index}_{name}", "vbp", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}")
                 for index in range(PUMP2_CELLS)] + [""]
        sample = first_edge + (cycles - 1) * period + period / 2
        # Stopping off every source edge avoids a time step collapse at the stop time
        stop = sample + 0.5
        lines += [".option method=trap", ".control", f"tran 10p {stop:.3f}n 0 {max_step}"]
        half = vdd / 2
        for name, _ in cases:
            window = f"td={first_edge + (cycles - 2) * period - 1:.3f}n"
            lines.append(f"meas tran {name}_wide find v(wide_{name}) at={sample:.3f}n")
            if name == "aligned":
                lines += [
                    f"meas tran {name}_up trig v(up_{name}) val={half} rise=1 {window} targ v(up_{name}) val={half} fall=1 {window}",
                    f"meas tran {name}_dn trig v(dn_{name}) val={half} rise=1 {window} targ v(dn_{name}) val={half} fall=1 {window}",
                ]
            if has_outside:
                lines.append(f"meas tran {name}_outside find v(outside_{name}) at={sample:.3f}n")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def pfd_cases(self, tag, cases, aligned=False):
        # Thresholds are bracketed to tens of picoseconds, so their decks take 50 ps steps and two
        # reference cycles. The aligned case sets the reset pulse width and gets a deck of its own
        # at 10 ps, timed in its second cycle.
        workers = spice.GROUPS - 1 if aligned else spice.GROUPS
        groups = [cases[index::workers] for index in range(workers) if cases[index::workers]]
        decks = [(f"{tag}_{index}", self.pfd_deck(group, "50p", 2)) for index, group in enumerate(groups)]
        if aligned:
            decks.append((f"{tag}_aligned", self.pfd_deck([("aligned", 0.0)], "10p", 3)))
        values = {}
        for run in self.run(decks):
            values.update(run.values)
        return values

    def pfd_aligned(self, values):
        self.pfd_reset = (values["aligned_up"] + values["aligned_dn"]) / 2
        if values["aligned_wide"] > self.vdd / 2:
            raise BenchError("wide is raised with aligned inputs")

    def pfd_reset_only(self):
        self.pfd_aligned(self.pfd_cases("pfd", [], aligned=True))

    def pfd(self):
        has_outside = "outside" in [port.lower() for port in self.ports["pfd"]]
        flags = [("wide", PFD_WIDE_OFFSETS_NS)]
        if has_outside:
            flags.append(("outside", PFD_WINDOW_OFFSETS_NS))

        def case_name(side, offset):
            return f"{side}{int(round(offset * 1000))}"

        cases = []
        for _, offsets in flags:
            for offset in offsets:
                cases += [(case_name("late", offset), offset), (case_name("early", offset), -offset)]
        values = self.pfd_cases("pfd", cases, aligned=True)
        self.pfd_aligned(values)

        quiet_sides = [(flag, side) for flag, offsets in flags for side in ("late", "early")
                       if all(values[f"{case_name(side, offset)}_{flag}"] <= self.vdd / 2 for offset in offsets)]
        further = [(case_name(side, offset), offset if side == "late" else -offset)
                   for flag, side in quiet_sides for offset in PFD_FURTHER_OFFSETS_NS[flag]]
        if further:
            log("no offset raised a flag on some side; further offsets: " + ", ".join(name for name, _ in further))
            values.update(self.pfd_cases("pfd_further", further))
            extended = {flag for flag, _ in quiet_sides}
            flags = [(flag, tuple(sorted(set(offsets) | set(PFD_FURTHER_OFFSETS_NS[flag])))
                      if flag in extended else offsets) for flag, offsets in flags]

        brackets = {}
        for flag, offsets in flags:
            brackets[flag] = {}
            for side in ("late", "early"):
                levels = {offset: values[f"{case_name(side, offset)}_{flag}"] for offset in offsets
                          if f"{case_name(side, offset)}_{flag}" in values}
                raised = [offset for offset in levels if levels[offset] > self.vdd / 2]
                quiet = [offset for offset in levels if levels[offset] <= self.vdd / 2]
                if not raised or not quiet or min(raised) < max(quiet):
                    raise BenchError(f"{flag} has no clean threshold on the {side} side: {levels}")
                brackets[flag][side] = (max(quiet), min(raised))

        # Bisect each bracket with three more offsets
        # Offsets stay on the 10 ps grid of the time step, because a source edge between two
        # steps made ngspice stop with a time step too small
        refine = {}
        for flag, sides in brackets.items():
            for side, (quiet, raised) in sides.items():
                refine[(flag, side)] = [round(quiet + (raised - quiet) * part / 4, 2) for part in (1, 2, 3)]
        cases = {(case_name(side, offset), offset if side == "late" else -offset)
                 for (_, side), offsets in refine.items() for offset in offsets}
        values.update(self.pfd_cases("pfd_fine", sorted(cases)))

        self.pfd_flags = {}
        for flag, sides in brackets.items():
            for side, (quiet, raised) in sides.items():
                for offset in refine[(flag, side)]:
                    if values[f"{case_name(side, offset)}_{flag}"] > self.vdd / 2:
                        raised = min(raised, offset)
                    else:
                        quiet = max(quiet, offset)
                if quiet >= raised:
                    raise BenchError(f"{flag} is not monotonic on the {side} side")
                self.pfd_flags[(flag, side)] = (quiet + raised) / 2 * 1e-9
        self.pfd_wide = (self.pfd_flags[("wide", "late")] + self.pfd_flags[("wide", "early")]) / 2
        if has_outside:
            self.pfd_window = (self.pfd_flags[("outside", "late")] + self.pfd_flags[("outside", "early")]) / 2
            self.pfd_window_measured = True
        else:
            log("the pfd has no outside output: pfd_window_s is set to 150 ps, not measured")
            self.pfd_window = PFD_WINDOW_DEFAULT
            self.pfd_window_measured = False
