"""Block figures that the loop model is built from, as the model bench measures them at one corner.

Every quantity is in SI units (V, A, F, s, Hz), and each key names its unit.
"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

BANDS = 8
RELEASE_CODES = (0, 7)          # band codes of the rows of preset_release_v
RELEASE_STEP_V = 0.2            # largest step that a release may leave against the level while on
GAIN_POINTS_HZ = (400e6, 800e6)  # ring frequencies at which each band's K_p and K_v are measured
NOISE_FIELDS = ("noise_offset_hz", "vco_phase_noise_dbc_hz", "pump_noise_a2_hz", "pump2_noise_a2_hz",
                "bias_noise_hz2_hz")
KICK_FIELDS = ("kick_band", "kick_vctrl_v", "kick_pulse_s", "kick_delay_s")
CHARGE_FIELDS = ("pump_charge_error_s", "pump1_charge_c", "pump1_rest_a", "pump2_charge_c")

# Figures that only acquisition, standby and the supply need. The loop bench fits its phase-step
# model without them, so they come together or not at all.
ACQUISITION_FIELDS = ("supply_per_v", "pfd_wide_s", "pfd_window_s", "divider_max_hz", "preset_v",
                      "preset_settle_s", "preset_release_v", "droop_v_per_s", "droop_rest_v")
OPTIONAL_GROUPS = (("noise", NOISE_FIELDS), ("kick", KICK_FIELDS), ("acquisition", ACQUISITION_FIELDS),
                   ("charge", CHARGE_FIELDS))


class ParameterError(ValueError):
    """A parameter file that is missing a figure, has one in the wrong shape, or one out of range."""


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd_v: float
    window_v: tuple                  # lowest and highest vctrl of the control window
    clamp_v: float                   # lowest vctrl that loop_cap's clamp allows

    # RING
    tuning_vctrl_v: tuple            # rising vctrl points of the tuning curves
    tuning_hz: tuple                 # ring frequency at each point, one row a band, vbp following vctrl (K_v)
    kp_over_kv_hz: tuple             # ring frequencies of the columns of kp_over_kv, rising
    kp_over_kv: tuple                # gain from vbp alone over the gain from vctrl, one row a band, None where not reached

    # VBP NODE
    vbp_vctrl_v: tuple               # vctrl points of the vbp curves
    vbp_offset_v: tuple              # rising vbp - vctrl offsets of the vbp curves
    vbp_current_a: tuple             # current the bias generator draws out of vbp at each offset, one row a vctrl point
    vbp_cap_f: float                 # capacitance on vbp, pump 2 and every gate included

    # PUMPS
    pump_vctrl_v: tuple              # vctrl points of the pump curves, output held at vctrl
    pump1_up_a: tuple                # pump 1 current sunk from C1 while up is high
    pump1_dn_a: tuple                # pump 1 current sourced into C1 while dn is high
    pump2_up_a: tuple                # pump 2 (every cell) current sunk from vbp while up is high
    pump2_dn_a: tuple                # pump 2 current sourced into vbp while dn is high

    # PFD AND LOOP CAPACITOR
    pfd_reset_s: float               # width of both pulses with aligned inputs
    c1_f: tuple                      # loop capacitor at each band code

    # ACQUISITION, STANDBY AND SUPPLY (absent in a phase-step fit)
    supply_per_v: float = None       # relative ring frequency change per volt of supply, vctrl held by loop_cap
    pfd_wide_s: float = None         # pulse width beyond which wide is raised
    pfd_window_s: float = None       # phase error beyond which the lock-window flag is raised
    divider_max_hz: float = None     # highest ring frequency that tspc_div8 divides by exactly 8
    preset_v: tuple = None           # levels for the select codes middle, fast edge, slow edge
    preset_settle_s: float = None    # time for the preset to bring C1 at code 7 within 5 mV of its level
    preset_release_v: tuple = None   # level 50 to 100 ns after each preset is released, one row for codes 0 and 7
    droop_v_per_s: float = None      # vctrl drift while the pumps hold (positive rises)
    droop_rest_v: float = None       # level a held vctrl ends at after a long standby

    # PUMP 2 KICKS (absent, the ring answers to every vbp offset with K_p)
    kick_band: int = None            # band of the kick deck, that of the 800 MHz point
    kick_vctrl_v: float = None       # vctrl held by a source in the kick deck
    kick_pulse_s: tuple = None       # rising pump 2 pulse widths, dn positive and up negative
    kick_delay_s: tuple = None       # delay of the ring's edges after each pulse, against no pulse

    # PUMPS UNDER THE PFD'S PULSES (absent, the pumps carry their DC currents over each pulse)
    pump_charge_error_s: tuple = None  # rising phase errors (feedback minus reference) of the charge deck
    pump1_charge_c: tuple = None     # charge into C1 per PFD decision less the rest current, one row a pump_vctrl_v point
    pump1_rest_a: tuple = None       # current into C1 between pulses at each pump_vctrl_v point
    pump2_charge_c: tuple = None     # charge into vbp per PFD decision less the rest current, as pump1_charge_c

    # NOISE (estimates, absent where a bench did not estimate them)
    noise_offset_hz: tuple = None    # offsets of the noise profiles, rising
    vco_phase_noise_dbc_hz: tuple = None  # free-running ring phase noise at the 800 MHz point
    pump_noise_a2_hz: tuple = None   # pump 1 current noise into C1 in lock, averaged over a cycle
    pump2_noise_a2_hz: tuple = None  # pump 2's current noise into vbp in lock, all its cells, averaged over a cycle
    bias_noise_hz2_hz: tuple = None  # ring frequency noise from vbn and vbp together (bias generator, pumps at rest)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a mapping")
        names = [field.name for field in fields(cls)]
        optional = set()
        for group, group_fields in OPTIONAL_GROUPS:
            present = [name for name in group_fields if name in data]
            if present and len(present) != len(group_fields):
                raise ParameterError(f"the {group} fields come together: {', '.join(group_fields)}")
            optional |= set(group_fields)
        missing = [name for name in names if name not in data and name not in optional]
        if missing:
            raise ParameterError(f"missing: {', '.join(missing)}")
        values = {}
        for name in names:
            if name not in data:
                continue
            value = data[name]
            values[name] = _frozen(value) if isinstance(value, list) else value
        parameters = cls(**values)
        parameters.check()
        return parameters

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from None
        data.pop("generated_by", None)
        return cls.from_dict(data)

    @property
    def has_noise(self):
        return self.noise_offset_hz is not None

    @property
    def has_acquisition(self):
        return self.divider_max_hz is not None

    def require_acquisition(self, use):
        if not self.has_acquisition:
            raise ParameterError(f"{use} needs the acquisition fields, which this parameter file does not hold")

    @property
    def has_charge(self):
        return self.pump1_charge_c is not None

    @property
    def has_kicks(self):
        return self.kick_delay_s is not None

    def to_dict(self):
        return {field.name: _thawed(getattr(self, field.name)) for field in fields(self)
                if getattr(self, field.name) is not None}

    def save(self, path, generated_by):
        data = {"generated_by": generated_by} | self.to_dict()
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        _positive("vdd_v", self.vdd_v, 1.0, 2.5)
        low, high = _vector("window_v", self.window_v, 2)
        if not 0 < low < high < self.vdd_v:
            raise ParameterError("window_v must rise inside the supply")
        _positive("clamp_v", self.clamp_v, 0.0, low)

        points = _rising("tuning_vctrl_v", self.tuning_vctrl_v)
        _table("tuning_hz", self.tuning_hz, BANDS, len(points), 1e6, 2e10)
        columns = _rising("kp_over_kv_hz", self.kp_over_kv_hz)
        for frequency in columns:
            _positive("kp_over_kv_hz", frequency, 1e6, 2e10)
        _table("kp_over_kv", self.kp_over_kv, BANDS, len(columns), 0.0, 2.0, sparse=True)

        vbp_points = _rising("vbp_vctrl_v", self.vbp_vctrl_v)
        offsets = _rising("vbp_offset_v", self.vbp_offset_v)
        if not offsets[0] < 0 < offsets[-1]:
            raise ParameterError("vbp_offset_v must span zero")
        _table("vbp_current_a", self.vbp_current_a, len(vbp_points), len(offsets), -1.0, 1.0)
        _positive("vbp_cap_f", self.vbp_cap_f, 1e-15, 1e-10)

        pump_points = _rising("pump_vctrl_v", self.pump_vctrl_v)
        for name in ("pump1_up_a", "pump1_dn_a", "pump2_up_a", "pump2_dn_a"):
            _table(name, (getattr(self, name),), 1, len(pump_points), 0.0, 1e-2)

        _positive("pfd_reset_s", self.pfd_reset_s, 1e-12, 2e-9)
        _table("c1_f", (self.c1_f,), 1, BANDS, 1e-12, 1e-9)

        if self.has_acquisition:
            _finite("supply_per_v", self.supply_per_v)
            _positive("pfd_wide_s", self.pfd_wide_s, 1e-11, 1e-8)
            _positive("pfd_window_s", self.pfd_window_s, 1e-12, 2e-9)
            _positive("divider_max_hz", self.divider_max_hz, 1e8, 2e10)
            for level in _vector("preset_v", self.preset_v, 3):
                _positive("preset_v", level, 0.0, self.vdd_v)
            _positive("preset_settle_s", self.preset_settle_s, 0.0, 1e-5)
            _table("preset_release_v", self.preset_release_v, len(RELEASE_CODES), 3, 0.0, self.vdd_v)
            for row in self.preset_release_v:
                for level, released in zip(self.preset_v, row):
                    if abs(released - level) > RELEASE_STEP_V:
                        raise ParameterError(f"preset_release_v: {released:g} V lies over "
                                             f"{RELEASE_STEP_V * 1e3:.0f} mV from its preset level {level:g} V")
            _finite("droop_v_per_s", self.droop_v_per_s)
            _positive("droop_rest_v", self.droop_rest_v, -0.1, self.vdd_v + 0.1)

        if self.has_kicks:
            if self.kick_band not in range(BANDS) or isinstance(self.kick_band, bool):
                raise ParameterError(f"kick_band must be a band code from 0 to {BANDS - 1}")
            _positive("kick_vctrl_v", self.kick_vctrl_v, low, high)
            pulses = _rising("kick_pulse_s", self.kick_pulse_s)
            if not pulses[0] < 0 < pulses[-1]:
                raise ParameterError("kick_pulse_s must hold up (negative) and dn (positive) pulses")
            if any(abs(pulse) > 1e-8 for pulse in pulses):
                raise ParameterError("kick_pulse_s must lie within 10 ns; check its unit")
            delays = _vector("kick_delay_s", self.kick_delay_s, len(pulses))
            if any(abs(delay) > 1e-8 for delay in delays):
                raise ParameterError("kick_delay_s must lie within 10 ns; check its unit")

        if self.has_charge:
            errors = _rising("pump_charge_error_s", self.pump_charge_error_s)
            if any(abs(error) > 2e-9 for error in errors):
                raise ParameterError("pump_charge_error_s must lie within 2 ns; check its unit")
            _table("pump1_charge_c", self.pump1_charge_c, len(pump_points), len(errors), -1e-12, 1e-12)
            _table("pump2_charge_c", self.pump2_charge_c, len(pump_points), len(errors), -1e-12, 1e-12)
            _table("pump1_rest_a", (self.pump1_rest_a,), 1, len(pump_points), -1e-6, 1e-6)

        if not self.has_noise:
            return
        offsets = _rising("noise_offset_hz", self.noise_offset_hz)
        if offsets[0] <= 0:
            raise ParameterError("noise_offset_hz must be positive")
        _table("vco_phase_noise_dbc_hz", (self.vco_phase_noise_dbc_hz,), 1, len(offsets), -250.0, 0.0)
        _table("pump_noise_a2_hz", (self.pump_noise_a2_hz,), 1, len(offsets), 0.0, 1e-10)
        _table("pump2_noise_a2_hz", (self.pump2_noise_a2_hz,), 1, len(offsets), 0.0, 1e-10)
        _table("bias_noise_hz2_hz", (self.bias_noise_hz2_hz,), 1, len(offsets), 0.0, 1e12)


def _frozen(value):
    return tuple(_frozen(item) for item in value) if isinstance(value, (list, tuple)) else value


def _thawed(value):
    return [_thawed(item) for item in value] if isinstance(value, tuple) else value


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(name, value, low, high):
    value = _finite(name, value)
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value:g} lies outside {low:g} to {high:g}; check its unit")
    return value


def _vector(name, value, length):
    if not isinstance(value, tuple) or len(value) != length:
        raise ParameterError(f"{name} must hold {length} numbers")
    return tuple(_finite(name, item) for item in value)


def _rising(name, value):
    if not isinstance(value, tuple) or len(value) < 2:
        raise ParameterError(f"{name} must hold two or more numbers")
    items = tuple(_finite(name, item) for item in value)
    if any(b <= a for a, b in zip(items, items[1:])):
        raise ParameterError(f"{name} must rise")
    return items


def _table(name, value, rows, columns, low, high, sparse=False):
    """A table of numbers inside low to high; a sparse one may hold None (not measured) in a cell,
    with at least one number."""
    if not isinstance(value, tuple) or len(value) != rows:
        raise ParameterError(f"{name} must hold {rows} rows")
    for row in value:
        if not isinstance(row, tuple) or len(row) != columns:
            raise ParameterError(f"each row of {name} must hold {columns} {'cells' if sparse else 'numbers'}")
        for item in row:
            if not (sparse and item is None):
                _positive(name, item, low, high)
    if sparse and all(item is None for row in value for item in row):
        raise ParameterError(f"{name} holds no measured value")
