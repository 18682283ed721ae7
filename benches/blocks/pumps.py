import numpy as np

from .base import PFD_DRIVERS, PFD_REF_NS, PUMP2_CELLS

PFD_CHARGE_ERRORS_NS = (-0.05, 0.0, 0.05)  # feedback minus reference at the PFD's pins
PFD_CHARGE_CYCLES = 3
PFD_CHARGE_WINDOW_NS = (-1.0, 3.0)  # around the last reference edge, holding the whole pulse


class Pumps:
    """DC currents of both pumps, and their charge from the PFD's own pulses."""

    # PUMP CURRENTS

    def pumps(self):
        self.pump_vctrl = self.near_start(self.tuning_vctrl)
        states = (("up", 1, 0), ("dn", 0, 1))
        lines = self.preamble("pump currents") + [
            "* SUPPLIES AND CONTROL",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            f".param vc={self.vdd / 2} up_on=0 dn_on=0",
            "vctl vctrl 0 {vc}",
            "vup up 0 {up_on*vdd}",
            "vupb upb 0 {(1-up_on)*vdd}",
            "vdn dn 0 {dn_on*vdd}",
            "vdnb dnb 0 {(1-dn_on)*vdd}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "",
            "* PUMP 1 HELD AT VCTRL",
            self.pump("xcp1", "out1", "up", "upb", "dn", "dnb"),
            "vmeter1 out1 vctrl 0",
            "",
            "* PUMP 2 HELD AT THE REST LEVEL OF VBP",
        ] + [self.pump(f"xcp2_{index}", "out2", "up", "upb", "dn", "dnb") for index in range(PUMP2_CELLS)] + [
            "vmeter2 out2 vbp_rest 0",
            "erest vbp_rest 0 vbp 0 1",
            "",
            ".control",
        ]
        for label, up, dn in states:
            for index, vctrl in enumerate(self.pump_vctrl):
                lines += [f"alterparam vc={vctrl}", f"alterparam up_on={up}", f"alterparam dn_on={dn}", "reset", "op",
                          f"let pump1_{label}_{index} = {'-' if label == 'up' else ''}i(vmeter1)",
                          f"let pump2_{label}_{index} = {'-' if label == 'up' else ''}i(vmeter2)",
                          f'echo "pump1_{label}_{index} = $&pump1_{label}_{index}"',
                          f'echo "pump2_{label}_{index} = $&pump2_{label}_{index}"',
                          "destroy all"]
        lines += [".endc", ".end", ""]
        run, = self.run([("pumps", "\n".join(lines))])
        self.pump_current = {}
        for pump in (1, 2):
            for label, _, _ in states:
                self.pump_current[f"pump{pump}_{label}"] = [
                    run.value(f"pump{pump}_{label}_{index}") for index in range(len(self.pump_vctrl))]
        self.pfd_charge()

    # PUMP CHARGE FROM THE PFD'S OWN PULSES

    def pfd_charge_deck(self):
        vdd = self.vdd
        period = PFD_REF_NS
        first_edge = 2.0 + max(0.0, -min(PFD_CHARGE_ERRORS_NS))
        last_edge = first_edge + (PFD_CHARGE_CYCLES - 1) * period
        begin, end = (last_edge + offset for offset in PFD_CHARGE_WINDOW_NS)
        lines = self.preamble("pump charge from the PFD's pulses") + PFD_DRIVERS + [
            "* SUPPLIES AND BIAS",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            f".param vc={vdd / 2}",
            "vctl vctrl 0 {vc}",
            self.instance("xbias", "bias_gen", {"vctrl": "vctrl", "pd": "vss", "vbn": "vbn",
                                                "vbp": "vbp", "vdd": "vdd", "vss": "vss"}),
            "erest vbp_rest 0 vbp 0 1",
            "",
        ] + self.pfd_reset_release()
        for index, error in enumerate(PFD_CHARGE_ERRORS_NS):
            name = f"e{index}"
            # Pump 1 into vctrl and pump 2 into a copy of the rest level of vbp, each through a
            # meter, so that the PFD drives its five pump cells as in the core
            lines += [f"* ERROR {error * 1000:g} PS"] + self.pfd_case(name, first_edge, first_edge + error) + [
                self.pump(f"xcp1_{name}", f"out1_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}"),
                f"vmeter_{name} out1_{name} vctrl 0",
            ] + [self.pump(f"xcp2_{cell}_{name}", f"out2_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}",
                           f"dnb_{name}") for cell in range(PUMP2_CELLS)] + [
                f"vmeter2_{name} out2_{name} vbp_rest 0", ""]
        quiet = (end + 0.5, last_edge + period - 1.5)
        stop = last_edge + period - 1.0
        lines += [".option method=trap", ".control"]
        for point, vctrl in enumerate(self.pump_vctrl):
            lines += [f"alterparam vc={vctrl}", "reset", f"tran 10p {stop:.3f}n 0 10p"]
            for index in range(len(PFD_CHARGE_ERRORS_NS)):
                name = f"e{index}"
                for pump, meter in ((1, f"vmeter_{name}"), (2, f"vmeter2_{name}")):
                    lines += [f"meas tran q{pump}_{name}_{point} integ i({meter}) from={begin:.3f}n to={end:.3f}n",
                              f"meas tran rest{pump}_{name}_{point} avg i({meter}) from={quiet[0]:.3f}n "
                              f"to={quiet[1]:.3f}n"]
            lines.append("destroy all")
        lines += [".endc", ".end", ""]
        return "\n".join(lines), (end - begin) * 1e-9

    def pfd_charge(self):
        # Charge that each pump puts out in the window around a pulse, less the current it
        # carries between pulses, and that current, at each vctrl point and error
        deck, window = self.pfd_charge_deck()
        run, = self.run([("pump_charge", deck)])
        cases = range(len(PFD_CHARGE_ERRORS_NS))
        self.pump_charge_errors = [round(error * 1e-9, 15) for error in PFD_CHARGE_ERRORS_NS]
        self.pump_charge = {1: [], 2: []}
        self.pump_rest = {1: [], 2: []}
        for pump in (1, 2):
            for point in range(len(self.pump_vctrl)):
                rest = float(np.mean([run.value(f"rest{pump}_e{index}_{point}") for index in cases]))
                self.pump_rest[pump].append(rest)
                self.pump_charge[pump].append([run.value(f"q{pump}_e{index}_{point}") - rest * window
                                               for index in cases])

    def pfd_charge_fields(self):
        return {"pump_charge_error_s": self.pump_charge_errors, "pump1_charge_c": self.pump_charge[1],
                "pump1_rest_a": self.pump_rest[1], "pump2_charge_c": self.pump_charge[2]}
