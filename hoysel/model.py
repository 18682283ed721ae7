import bisect
import copy
import dataclasses
import functools
import math
from collections import namedtuple

import numpy as np

from hoysel.measure import phase_errors as paired_phase_errors
from hoysel.parameters import KICK_FIELDS, RELEASE_CODES

N = 8
PRESET_SPAN_V = 0.35      # preset_settle_s is the time to settle from this far away
PRESET_BOUND_V = 5e-3     # to within this
REST_BAND_V = 1e-3        # vbp offset from rest below which the node is solved analytically
PULSE_STEP_S = 10e-12     # steps while a pump is on
DECAY_STEP_S = 25e-12     # steps while vbp is away from rest
COARSE_STEP_S = 50e-12    # steps under a preset or a supply waveform

Event = namedtuple("Event", "time_s signal value")


class ModelError(ValueError):
    """A call that the loop model can't follow, such as one at an earlier time than the model's."""


# TABLE LOOKUP

class Curve:
    """Piecewise-linear curve, held flat beyond its ends."""

    def __init__(self, x, y):
        self.x = [float(item) for item in x]
        self.y = [float(item) for item in y]

    def __call__(self, x):
        points = self.x
        if x <= points[0]:
            return self.y[0]
        if x >= points[-1]:
            return self.y[-1]
        i = bisect.bisect_right(points, x) - 1
        weight = (x - points[i]) / (points[i + 1] - points[i])
        return self.y[i] + weight * (self.y[i + 1] - self.y[i])


def _hermite_slopes(x, y):
    """Slopes of a monotone piecewise-cubic (Fritsch and Carlson) through the points."""
    secants = [(y[i + 1] - y[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]
    slopes = [secants[0]] + [0.0] * (len(x) - 2) + [secants[-1]]
    for i in range(1, len(x) - 1):
        left, right = secants[i - 1], secants[i]
        if left * right > 0:
            w1 = 2 * (x[i + 1] - x[i]) + (x[i] - x[i - 1])
            w2 = (x[i + 1] - x[i]) + 2 * (x[i] - x[i - 1])
            slopes[i] = (w1 + w2) / (w1 / left + w2 / right)
    return slopes


class TuningCurve:
    """Ring frequency against vctrl, a monotone cubic through the logarithm of the table, and
    K_v from its slope. Both are held flat beyond the ends.

    A straight line between tuning points 0.2 V apart missed the frequency between them by 0.5%
    at the ss_hot 800 MHz point, and K_v from differences between neighbours came out 7 to 8%
    under the ring's measured gain.
    """

    def __init__(self, vctrl, frequency):
        self.x = [float(item) for item in vctrl]
        self.y = [math.log(float(item)) for item in frequency]
        self.slopes = _hermite_slopes(self.x, self.y)

    def _cell(self, vctrl):
        j = min(max(bisect.bisect_right(self.x, vctrl) - 1, 0), len(self.x) - 2)
        x0, x1 = self.x[j], self.x[j + 1]
        h = x1 - x0
        return j, h, (vctrl - x0) / h

    def __call__(self, vctrl):
        vctrl = min(max(vctrl, self.x[0]), self.x[-1])
        j, h, t = self._cell(vctrl)
        t2, t3 = t * t, t * t * t
        value = ((2 * t3 - 3 * t2 + 1) * self.y[j] + (t3 - 2 * t2 + t) * h * self.slopes[j]
                 + (-2 * t3 + 3 * t2) * self.y[j + 1] + (t3 - t2) * h * self.slopes[j + 1])
        return math.exp(value)

    def gain(self, vctrl):
        """-df/dvctrl."""
        if vctrl <= self.x[0] or vctrl >= self.x[-1]:
            return 0.0
        j, h, t = self._cell(vctrl)
        t2 = t * t
        slope = ((6 * t2 - 6 * t) * self.y[j] + (3 * t2 - 4 * t + 1) * h * self.slopes[j]
                 + (-6 * t2 + 6 * t) * self.y[j + 1] + (3 * t2 - 2 * t) * h * self.slopes[j + 1]) / h
        return -self(vctrl) * slope


class Polyline(Curve):
    """Piecewise-linear curve with its slope, held flat beyond its ends."""

    def value_and_slope(self, x):
        if x <= self.x[0] or x >= self.x[-1]:
            return self(x), 0.0
        j = bisect.bisect_right(self.x, x) - 1
        slope = (self.y[j + 1] - self.y[j]) / (self.x[j + 1] - self.x[j])
        return self.y[j] + slope * (x - self.x[j]), slope


class Surface:
    """Current drawn out of vbp against vctrl and offset.

    The offset axis is a monotone cubic, so the node's small-signal conductance is continuous
    through rest and does not jump with the sign of a kick at a table point. Rows are blended
    linearly in vctrl and held flat beyond its ends.
    """

    def __init__(self, vctrl, offset, current):
        self.vctrl = [float(item) for item in vctrl]
        self.offset = [float(item) for item in offset]
        self.current = [[float(item) for item in row] for row in current]
        self.slopes = [_hermite_slopes(self.offset, row) for row in self.current]
        self._rests = {}

    def _rows(self, vctrl):
        points = self.vctrl
        if vctrl <= points[0]:
            return ((0, 1.0),)
        if vctrl >= points[-1]:
            return ((len(points) - 1, 1.0),)
        i = bisect.bisect_right(points, vctrl) - 1
        weight = (vctrl - points[i]) / (points[i + 1] - points[i])
        return ((i, 1.0 - weight), (i + 1, weight))

    def _cell(self, offset):
        return min(max(bisect.bisect_right(self.offset, offset) - 1, 0), len(self.offset) - 2)

    def _hermite(self, row, j, offset):
        x0, x1 = self.offset[j], self.offset[j + 1]
        h = x1 - x0
        t = (offset - x0) / h
        y0, y1 = self.current[row][j], self.current[row][j + 1]
        d0, d1 = self.slopes[row][j] * h, self.slopes[row][j + 1] * h
        t2, t3 = t * t, t * t * t
        value = (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * d0 + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * d1
        slope = ((6 * t2 - 6 * t) * y0 + (3 * t2 - 4 * t + 1) * d0 + (-6 * t2 + 6 * t) * y1
                 + (3 * t2 - 2 * t) * d1) / h
        return value, slope

    def current_and_slope(self, vctrl, offset):
        """Current at offset and its slope dI/dv."""
        j = self._cell(offset)
        current = slope = 0.0
        for row, weight in self._rows(vctrl):
            value, local = self._hermite(row, j, offset)
            current += weight * value
            slope += weight * local
        return current, slope

    def rest(self, vctrl):
        """Offset at which the bias generator draws no current, and the slope there.

        Kept for each 10 uV of vctrl, which moves the rest offset far less than the model resolves.
        """
        key = round(vctrl, 5)
        if key not in self._rests:
            if len(self._rests) > 100000:
                self._rests.clear()
            self._rests[key] = self._rest(key)
        return self._rests[key]

    def _rest(self, vctrl):
        rows = self._rows(vctrl)
        values = [sum(weight * self.current[row][j] for row, weight in rows) for j in range(len(self.offset))]
        for j in range(len(self.offset) - 1):
            if values[j] <= 0.0 <= values[j + 1] and values[j + 1] > values[j]:
                low, high = self.offset[j], self.offset[j + 1]
                offset = low - values[j] * (high - low) / (values[j + 1] - values[j])
                for _ in range(30):
                    current, slope = self.current_and_slope(vctrl, offset)
                    if slope <= 0:
                        break
                    step = current / slope
                    offset = min(max(offset - step, low), high)
                    if abs(step) < 1e-12:
                        break
                return offset, self.current_and_slope(vctrl, offset)[1]
        raise ModelError(f"vbp_current_a has no rising zero at vctrl {vctrl:.3f} V")


class GainRatio:
    """K_p over K_v of each band against the ring's frequency with vbp at rest.

    Each band's measured points are joined linearly in frequency and held flat beyond them. A
    band that reaches none of the measured frequencies inside the window takes the row of the
    nearest band that does (the faster on a tie), which is measured near the same vctrl.
    """

    def __init__(self, frequencies, table):
        rows = [[(float(hz), float(ratio)) for hz, ratio in zip(frequencies, row) if ratio is not None]
                for row in table]
        measured = [band for band, row in enumerate(rows) if row]
        if not measured:
            raise ModelError("kp_over_kv holds no measured ratio")
        self.rows = [row or rows[min(measured, key=lambda other: (abs(other - band), other))]
                     for band, row in enumerate(rows)]

    def __call__(self, band, frequency_hz):
        row = self.rows[band]
        if frequency_hz <= row[0][0]:
            return row[0][1]
        if frequency_hz >= row[-1][0]:
            return row[-1][1]
        j = bisect.bisect_right([hz for hz, _ in row], frequency_hz) - 1
        (f0, r0), (f1, r1) = row[j], row[j + 1]
        return r0 + (frequency_hz - f0) / (f1 - f0) * (r1 - r0)


def _phi(a):
    """(1 - exp(-a)) / a and (a - 1 + exp(-a)) / a^2, safe near a = 0."""
    if abs(a) < 1e-4:
        return 1.0 - a / 2 + a * a / 6, 0.5 - a / 6 + a * a / 24
    decay = math.exp(-a)
    return (1.0 - decay) / a, (a - 1.0 + decay) / (a * a)


# LOOP

class Loop:
    """Edge-by-edge model of the loop: PFD, both pumps, C1, the vbp node, ring and divider.

    The state after construction is that after reset: ring off, no preset, PFD held in reset,
    pumps not held, divider held low, vctrl at vctrl_v (droop_rest_v if None) and vbp at rest.
    Every call takes a time, and a call at an earlier time than the model's raises ModelError.
    supply, if given, is a function of time returning the supply's deviation from nominal in V.

    The ring runs at f_band(vctrl) - K_p (v - v_rest), where v is the vbp offset and v_rest the
    offset at which the bias generator draws no current (zero for a table that passes through
    the origin), and K_p is the band's measured K_p/K_v at f_band(vctrl) times K_v. The ring
    phase is counted in cycles, with a rising edge at every whole number.

    Parameters without the acquisition fields (the loop bench's phase-step fit) give a loop whose
    divider never drops edges and whose PFD raises no flags; a preset, a hold, a supply waveform
    or a start at the droop level raises ModelError there.
    """

    def __init__(self, parameters, ref_hz, band=0, vctrl_v=None, ring_phase_cycles=0.0, supply=None):
        self.parameters = p = parameters
        self.ref_hz = float(ref_hz)
        if supply is not None:
            self._require_acquisition("a supply waveform")
        self.supply = supply
        self.time_s = 0.0

        # controls
        self.enable = False
        self.band = int(band)
        self.preset = 0
        self.pfd_enable = False
        self.hold = False
        self.divider_enable = False
        self._check_band(self.band)

        # curves
        self.tuning = [TuningCurve(p.tuning_vctrl_v, row) for row in p.tuning_hz]
        self.gain_ratio = GainRatio(p.kp_over_kv_hz, p.kp_over_kv)
        self.bias = Surface(p.vbp_vctrl_v, p.vbp_offset_v, p.vbp_current_a)
        self.pump1_up = Curve(p.pump_vctrl_v, p.pump1_up_a)
        self.pump1_dn = Curve(p.pump_vctrl_v, p.pump1_dn_a)
        self.pump2_up = Curve(p.pump_vctrl_v, p.pump2_up_a)
        self.pump2_dn = Curve(p.pump_vctrl_v, p.pump2_dn_a)
        self.pump1_rest = None
        if p.has_charge:
            self.pump1_rest = Curve(p.pump_vctrl_v, p.pump1_rest_a)
            self.pump_charge = {pump: [Curve(p.pump_vctrl_v, [row[column] for row in table])
                                       for column in range(len(p.pump_charge_error_s))]
                                for pump, table in ((1, p.pump1_charge_c), (2, p.pump2_charge_c))}
        self.preset_tau_s = None
        if p.has_acquisition:
            self.preset_tau_s = p.preset_settle_s / math.log(PRESET_SPAN_V / PRESET_BOUND_V)
        self.offset_range = (p.vbp_offset_v[0], p.vbp_offset_v[-1])
        self.equivalent = equivalent_offset(p) if p.has_kicks else None

        # analog state
        if vctrl_v is None:
            self._require_acquisition("a start at the droop level")
        self.vctrl_v = p.droop_rest_v if vctrl_v is None else float(vctrl_v)
        self.vbp_offset_v = self.bias.rest(self.vctrl_v)[0]
        self.ring_phase_cycles = float(ring_phase_cycles)

        # PFD
        self.up = False
        self.dn = False
        self.up_since = None
        self.dn_since = None
        self.reset_at = None
        self.phase_error_s = None
        self.wide = 0
        self.outside = 0
        self._flags = (0, 0)

        # divider
        self.fb = 0
        self.next_toggle_cycles = None

        self._events = []
        self.trace = None        # a list here collects (time, ring phase) after every small step

    def _seen(self, offset):
        """The offset from rest that the ring answers to."""
        return offset if self.equivalent is None else self.equivalent(offset)

    def _require_acquisition(self, use):
        if not self.parameters.has_acquisition:
            raise ModelError(f"{use} needs the acquisition fields, which these parameters do not hold")

    def _check_band(self, band):
        if not 0 <= band < len(self.parameters.c1_f):
            raise ModelError(f"band {band} outside 0 to {len(self.parameters.c1_f) - 1}")

    # READINGS

    def f_band(self, vctrl_v=None):
        """Ring frequency of the band in use with vbp at rest."""
        return self.tuning[self.band](self.vctrl_v if vctrl_v is None else vctrl_v)

    def k_v(self, vctrl_v=None):
        """Gain from vctrl with vbp following, in Hz/V, positive."""
        return self.tuning[self.band].gain(self.vctrl_v if vctrl_v is None else vctrl_v)

    def k_p(self, vctrl_v=None, frequency_hz=None):
        """Gain from the vbp offset alone, in Hz/V, positive. frequency_hz, if given, is f_band at vctrl_v."""
        vctrl = self.vctrl_v if vctrl_v is None else vctrl_v
        frequency = self.f_band(vctrl) if frequency_hz is None else frequency_hz
        return self.gain_ratio(self.band, frequency) * self.k_v(vctrl)

    @property
    def frequency_hz(self):
        if not self.enable:
            return 0.0
        rest = self.bias.rest(self.vctrl_v)[0]
        shift = self._seen(self.vbp_offset_v - rest)
        band_hz = self.f_band()
        frequency = band_hz - self.k_p(frequency_hz=band_hz) * shift
        return max(frequency * self._supply_factor(self.time_s), 0.0)

    def release_step(self, preset, band=None):
        """Step that releasing preset (1 to 3) leaves on vctrl in the band's C1.

        The preset's switches dump a charge into C1 as they turn off, so the step goes as 1/C1. It
        is interpolated in 1/C1 between the released levels measured at codes 0 and 7, and added
        to vctrl, which puts a settled preset exactly on the measured released level.
        """
        p = self.parameters
        band = self.band if band is None else band
        level = p.preset_v[preset - 1]
        low, high = (1.0 / p.c1_f[code] for code in RELEASE_CODES)
        steps = [row[preset - 1] - level for row in p.preset_release_v]
        weight = (1.0 / p.c1_f[band] - low) / (high - low)
        return steps[0] + weight * (steps[1] - steps[0])

    # CONTROLS AND EDGES

    def apply(self, time_s, **controls):
        """Set any of enable, band, preset, pfd_enable, hold and divider_enable from time_s on."""
        known = {"enable", "band", "preset", "pfd_enable", "hold", "divider_enable"}
        unknown = set(controls) - known
        if unknown:
            raise ModelError(f"unknown control {', '.join(sorted(unknown))}")
        self._run_to(time_s)

        if "band" in controls:
            self._check_band(int(controls["band"]))
            self.band = int(controls["band"])
        if "preset" in controls:
            if controls["preset"] not in (0, 1, 2, 3):
                raise ModelError(f"preset select {controls['preset']} outside 0 to 3")
            if controls["preset"]:
                self._require_acquisition("a preset")
            elif self.preset:
                self.vctrl_v = max(self.vctrl_v + self.release_step(self.preset), self.parameters.clamp_v)
            self.preset = int(controls["preset"])
        if "enable" in controls:
            self.enable = bool(controls["enable"])
        if "hold" in controls:
            if controls["hold"]:
                self._require_acquisition("a hold")
            self.hold = bool(controls["hold"])
        if "pfd_enable" in controls:
            self.pfd_enable = bool(controls["pfd_enable"])
            if not self.pfd_enable:
                self.up = self.dn = False
                self.up_since = self.dn_since = self.reset_at = None
        if "divider_enable" in controls:
            enable = bool(controls["divider_enable"])
            if enable and not self.divider_enable:
                self.next_toggle_cycles = math.floor(self.ring_phase_cycles) + 1.0
            elif not enable:
                self.next_toggle_cycles = None
                if self.fb:
                    self.fb = 0
                    self._events.append(Event(self.time_s, "fb", 0))
            self.divider_enable = enable

    def reference_edge(self, time_s):
        """A rising reference edge at time_s."""
        self._run_to(time_s)
        self._pfd_input("ref", time_s)

    def advance(self, time_s):
        """Run to time_s and return the events since the last advance, in time order.

        Events are fb rising (1) and falling (0) edges, and wide and outside whenever the flag
        changes, at the end of the PFD pulse whose decision changed it. Events raised while
        apply or reference_edge ran the model forward are returned here too.
        """
        self._run_to(time_s)
        events, self._events = self._events, []
        return events

    # PFD

    def _pfd_input(self, which, time_s):
        if not self.pfd_enable or self.reset_at is not None:
            return
        if which == "ref" and not self.up:
            self.up, self.up_since = True, time_s
        elif which == "fb" and not self.dn:
            self.dn, self.dn_since = True, time_s
        else:
            return
        if self.up and self.dn:
            error = self.dn_since - self.up_since
            self.phase_error_s = error
            self.reset_at = time_s + self.parameters.pfd_reset_s
            if self.parameters.has_acquisition:
                self._flags = (int(abs(error) > self.parameters.pfd_wide_s),
                               int(abs(error) > self.parameters.pfd_window_s))

    def _pfd_reset(self):
        if self.pump1_rest is not None and self.phase_error_s is not None and not self.hold:
            p = self.parameters
            vbp = self.vbp_offset_v + self._charge_correction(self.phase_error_s, pump=2) / p.vbp_cap_f
            self.vbp_offset_v = min(max(vbp, self.offset_range[0]), self.offset_range[1])
            self.vctrl_v = max(self.vctrl_v + self._charge_correction(self.phase_error_s) / p.c1_f[self.band],
                               p.clamp_v)
        self.up = self.dn = False
        self.up_since = self.dn_since = self.reset_at = None
        wide, outside = self._flags
        if wide != self.wide:
            self.wide = wide
            self._events.append(Event(self.time_s, "wide", wide))
        if outside != self.outside:
            self.outside = outside
            self._events.append(Event(self.time_s, "outside", outside))

    def _rest_current(self):
        """Pump 1's current between pulses, nothing while it holds or a preset pulls vctrl."""
        if self.pump1_rest is None or self.hold or self.preset:
            return 0.0
        return self.pump1_rest(self.vctrl_v)

    def _charge_correction(self, error_s, pump=1):
        """Measured charge of a decision from pump 1 or 2 less the charge of its DC currents over
        the same pulses, held at the ends of the measured errors."""
        p = self.parameters
        errors = p.pump_charge_error_s
        error = min(max(error_s, errors[0]), errors[-1])
        vctrl = self.vctrl_v
        column = min(max(bisect.bisect_right(errors, error) - 1, 0), len(errors) - 2)
        weight = (error - errors[column]) / (errors[column + 1] - errors[column])
        curves = self.pump_charge[pump]
        measured = (1 - weight) * curves[column](vctrl) + weight * curves[column + 1](vctrl)
        up_time = p.pfd_reset_s + max(error, 0.0)
        dn_time = p.pfd_reset_s + max(-error, 0.0)
        up, dn = (self.pump1_up, self.pump1_dn) if pump == 1 else (self.pump2_up, self.pump2_dn)
        direct = dn(vctrl) * dn_time - up(vctrl) * up_time
        return measured - direct

    # DIVIDER

    def _divider_toggle(self):
        self.fb = 1 - self.fb
        self._events.append(Event(self.time_s, "fb", self.fb))
        half = N / 2
        limit = self.parameters.divider_max_hz
        if limit is not None and self.frequency_hz > limit:
            half = N
        self.next_toggle_cycles += half
        if self.fb:
            self._pfd_input("fb", self.time_s)

    # TIME

    def _supply_factor(self, time_s):
        if self.supply is None:
            return 1.0
        return 1.0 + self.parameters.supply_per_v * self.supply(time_s)

    def _pumping(self):
        return (self.up or self.dn) and not self.hold

    def _run_to(self, time_s):
        time_s = float(time_s)
        if time_s < self.time_s:
            raise ModelError(f"call at {time_s:.6g} s, before the model's time {self.time_s:.6g} s")
        while True:
            if self.reset_at is not None and self.reset_at <= self.time_s:
                self._pfd_reset()
                continue
            if self.time_s >= time_s:
                return
            limit = time_s if self.reset_at is None else min(time_s, self.reset_at)
            rest, slope = self.bias.rest(self.vctrl_v)
            quiet = (not self._pumping() and abs(self.vbp_offset_v - rest) < REST_BAND_V
                     and (not self.enable or (self.preset == 0 and self.supply is None)))
            if quiet:
                self._quiet_to(limit, rest, slope)
            else:
                self._step_to(limit)

    def _toggle_due(self):
        return (self.enable and self.next_toggle_cycles is not None
                and self.ring_phase_cycles >= self.next_toggle_cycles)

    def _quiet_to(self, limit, rest, slope):
        """Solve a stretch with both pumps off and vbp near rest in closed form."""
        p = self.parameters
        tau = p.vbp_cap_f / slope
        offset = self.vbp_offset_v - rest

        full = limit - self.time_s
        span = full
        toggled = False
        if self.enable:
            frequency = self.f_band()
            kp = self.k_p(frequency_hz=frequency)

            def phase(t):
                return frequency * t - kp * offset * tau * -math.expm1(-t / tau)

            if self.next_toggle_cycles is not None:
                need = self.next_toggle_cycles - self.ring_phase_cycles
                if phase(full) >= need:
                    toggled = True
                    t = min(max((need + kp * offset * tau) / frequency, 0.0), full)
                    for _ in range(20):
                        rate = frequency - kp * offset * math.exp(-t / tau)
                        step = (phase(t) - need) / rate
                        t = min(max(t - step, 0.0), full)
                        if abs(step) < 1e-16:
                            break
                    span = t
            self.ring_phase_cycles += phase(span)
        else:
            self._drift(span)

        self.vbp_offset_v = rest + offset * math.exp(-span / tau)
        self.vctrl_v = max(self.vctrl_v + self._rest_current() * span / p.c1_f[self.band], p.clamp_v)
        self.time_s = limit if span == full else self.time_s + span
        if toggled:
            self.ring_phase_cycles = self.next_toggle_cycles
            self._divider_toggle()

    def _drift(self, span):
        """vctrl with the ring off: the preset's pull, or the droop of a standby."""
        p = self.parameters
        if self.preset:
            target = p.preset_v[self.preset - 1]
            self.vctrl_v = target + (self.vctrl_v - target) * math.exp(-span / self.preset_tau_s)
        elif self.hold:
            gap = p.droop_rest_v - self.vctrl_v
            move = abs(p.droop_v_per_s) * span
            self.vctrl_v = p.droop_rest_v if move >= abs(gap) else self.vctrl_v + math.copysign(move, gap)
        self.vctrl_v = max(self.vctrl_v, p.clamp_v)

    def _step_to(self, limit):
        """One small step of the nonlinear vbp node, cut short at a divider edge."""
        if self._pumping():
            step = PULSE_STEP_S
        elif self.enable and (self.preset or self.supply is not None):
            step = COARSE_STEP_S
        else:
            step = DECAY_STEP_S
        step = min(step, limit - self.time_s)
        start = (self.time_s, self.vctrl_v, self.vbp_offset_v, self.ring_phase_cycles)

        self._integrate(step)
        if self._toggle_due():
            gained = self.ring_phase_cycles - start[3]
            need = self.next_toggle_cycles - start[3]
            self.time_s, self.vctrl_v, self.vbp_offset_v, self.ring_phase_cycles = start
            if self.trace:
                self.trace.pop()
            self._integrate(step * need / gained if gained > 0 else 0.0)
            self.ring_phase_cycles = self.next_toggle_cycles
            self._divider_toggle()
        elif step == limit - start[0]:
            self.time_s = limit

    def _integrate(self, dt):
        p = self.parameters
        vctrl = self.vctrl_v
        offset = self.vbp_offset_v
        pumping = self._pumping()

        # C1
        current = 0.0
        if pumping:
            if self.up:
                current -= self.pump1_up(vctrl)
            if self.dn:
                current += self.pump1_dn(vctrl)
        current += self._rest_current()
        rate = current / p.c1_f[self.band]
        if self.preset:
            rate += (p.preset_v[self.preset - 1] - vctrl) / self.preset_tau_s
        elif self.hold and not self.enable:
            gap = p.droop_rest_v - vctrl
            rate = math.copysign(min(abs(p.droop_v_per_s), abs(gap) / dt), gap) if dt > 0 else 0.0
        new_vctrl = vctrl + rate * dt
        new_vctrl = max(new_vctrl, p.clamp_v)

        # VBP, exact for a bias current linear inside the step
        kick = 0.0
        if pumping:
            if self.up:
                kick -= self.pump2_up(vctrl)
            if self.dn:
                kick += self.pump2_dn(vctrl)
        drawn, slope = self.bias.current_and_slope(vctrl, offset)
        phi1, phi2 = _phi(slope * dt / p.vbp_cap_f)
        net = (kick - drawn) / p.vbp_cap_f
        new_offset = offset + net * dt * phi1
        offset_area = offset * dt + net * dt * dt * phi2
        new_offset = min(max(new_offset, self.offset_range[0]), self.offset_range[1])

        # RING
        if self.enable:
            middle = 0.5 * (vctrl + new_vctrl)
            rest = self.bias.rest(middle)[0]
            area = offset_area - rest * dt
            if self.equivalent is not None:
                # The linear part stays exact and the bend of the curve is added by Simpson's rule
                half = _phi(slope * dt / (2 * p.vbp_cap_f))[0]
                midway = offset + net * dt / 2 * half
                bend = [self.equivalent(x - rest) - (x - rest) for x in (offset, midway, new_offset)]
                area += dt * (bend[0] + 4 * bend[1] + bend[2]) / 6
            band_hz = self.f_band(middle)
            cycles = band_hz * dt - self.k_p(middle, band_hz) * area
            cycles *= self._supply_factor(self.time_s + dt / 2)
            self.ring_phase_cycles += max(cycles, 0.0)

        self.vctrl_v = new_vctrl
        self.vbp_offset_v = new_offset
        self.time_s += dt
        if self.trace is not None:
            self.trace.append((self.time_s, self.ring_phase_cycles))


# PROPORTIONAL KICKS

KICK_START_S = 5e-9
KICK_END_S = 25e-9
KICK_LINEAR_V = 0.01      # the curve is the offset itself this close to rest


def kick_delay(parameters, pulse_s, curve=None):
    """Delay of the ring's edges after one pump-2 pulse (negative pulse_s for up), with pump 1 off.

    The ring is at kick_band and kick_vctrl_v, as in the model bench's kick deck, and curve is
    the offset from rest that the ring answers to (the offset itself if None). Also returns
    the vbp offset from rest at the end of the pulse.
    """
    p = parameters
    loop = Loop(_without_kicks(p), 100e6, p.kick_band, p.kick_vctrl_v)
    loop.pump1_up = loop.pump1_dn = Curve((0.0, 1.0), (0.0, 0.0))
    loop.equivalent = curve
    loop.apply(0.0, enable=True)
    loop.advance(KICK_START_S)
    side = "dn" if pulse_s > 0 else "up"
    setattr(loop, side, True)
    end = KICK_START_S + abs(pulse_s)
    time = KICK_START_S
    while time < end:
        time = min(time + PULSE_STEP_S, end)
        loop.advance(time)
    peak = loop.vbp_offset_v - loop.bias.rest(loop.vctrl_v)[0]
    setattr(loop, side, False)
    loop.advance(KICK_END_S)
    return loop.ring_phase_cycles, peak


@functools.lru_cache(maxsize=32)
def equivalent_offset(parameters):
    """The vbp offset from rest that the ring answers to, as a curve of the true one.

    The model's own vbp node is driven with the pulses of the kick measurement, and the curve
    is built outwards from rest, one point at each pulse's peak offset, so that every pulse
    delays the ring by the measured kick. Within KICK_LINEAR_V of rest it is the offset
    itself, so the small-signal gain stays K_p.
    """
    p = parameters
    frequency = Loop(_without_kicks(p), 100e6, p.kick_band, p.kick_vctrl_v).f_band()
    points = [(-KICK_LINEAR_V, -KICK_LINEAR_V), (KICK_LINEAR_V, KICK_LINEAR_V)]
    reference = _unpulsed_phase(p)
    for sign in (1, -1):
        pulses = sorted(((pulse, delay) for pulse, delay in zip(p.kick_pulse_s, p.kick_delay_s)
                         if pulse * sign > 0), key=lambda item: abs(item[0]))
        for pulse, delay in pulses:
            # A pulse too short to leave the linear stretch can't set a point of its own
            _, peak = kick_delay(p, pulse)
            if peak * sign <= KICK_LINEAR_V or any(abs(peak - x) < 1e-6 for x, _ in points):
                continue

            # The delay is linear in the new point's value, so two trials give it exactly
            trials = []
            for value in (peak, peak + 0.05 * sign):
                curve = Polyline(*zip(*sorted(points + [(peak, value)])))
                phase, _ = kick_delay(p, pulse, curve)
                trials.append((value, (reference - phase) / frequency))
            (y0, d0), (y1, d1) = trials
            if d1 == d0:
                raise ModelError(f"a pulse of {pulse * 1e9:.2f} ns does not move the ring")
            points.append((peak, y0 + (delay - d0) * (y1 - y0) / (d1 - d0)))
    return Polyline(*zip(*sorted(points)))


def _unpulsed_phase(parameters):
    p = parameters
    loop = Loop(_without_kicks(p), 100e6, p.kick_band, p.kick_vctrl_v)
    loop.apply(0.0, enable=True)
    loop.advance(KICK_END_S)
    return loop.ring_phase_cycles


def _without_kicks(parameters):
    return dataclasses.replace(parameters, **{name: None for name in KICK_FIELDS})


# CONVENIENCE

def trajectory(parameters, ref_hz, band, vctrl_v, ref_edges_s, divider_release_s, pfd_release_s,
               first_fb_s=None):
    """Open scenario without logic: ring on, no preset, divider and PFD released at the times given.

    With first_fb_s the ring's initial phase is set so that the first feedback edge falls there,
    and the divider is released no earlier than half a ring period before it, because the model
    has no divider delay. Returns the reference edges, the rising feedback edges and the phase
    errors paired as hoysel.measure.phase_errors pairs them.
    """
    ref_edges = np.asarray(ref_edges_s, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise ModelError("reference edges must be two or more rising times")
    period = 1.0 / ref_hz
    end = ref_edges[-1] + period / 2

    phase = 0.0
    release = divider_release_s
    if first_fb_s is not None:
        if first_fb_s < divider_release_s:
            raise ModelError("first feedback edge before the divider's release")
        probe = Loop(parameters, ref_hz, band, vctrl_v)
        ring_period = 1.0 / probe.f_band()
        release = max(divider_release_s, first_fb_s - ring_period / 2)
        phase = 1.0 - (probe.f_band() * first_fb_s) % 1.0
        for _ in range(4):
            first = _run(parameters, ref_hz, band, vctrl_v, phase, ref_edges, release, pfd_release_s,
                         first_fb_s + ring_period, stop_at_first=True)
            if first is None:
                break
            miss = first - first_fb_s
            if abs(miss) < 1e-15:
                break
            phase += miss / ring_period

    fb_edges = _run(parameters, ref_hz, band, vctrl_v, phase, ref_edges, release, pfd_release_s, end)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise ModelError("no feedback edge in the run")
    paired = ref_edges[ref_edges >= fb_edges[0] - period / 2]
    return ref_edges, fb_edges, paired_phase_errors(paired, fb_edges, period)


def _run(parameters, ref_hz, band, vctrl_v, phase, ref_edges, release, pfd_release, end,
         stop_at_first=False):
    loop = Loop(parameters, ref_hz, band, vctrl_v, ring_phase_cycles=phase)
    loop.apply(0.0, enable=True)
    controls = sorted([(release, "divider_enable"), (pfd_release, "pfd_enable")])
    actions = [(t, 0, name) for t, name in controls] + [(t, 1, "ref") for t in ref_edges]
    fb_edges = []
    for time, kind, name in sorted(actions):
        if time > end:
            break
        for event in loop.advance(time):
            if event.signal == "fb" and event.value == 1:
                fb_edges.append(event.time_s)
        if stop_at_first and fb_edges:
            return fb_edges[0]
        if kind == 0:
            loop.apply(time, **{name: True})
        else:
            loop.reference_edge(time)
    for event in loop.advance(end):
        if event.signal == "fb" and event.value == 1:
            fb_edges.append(event.time_s)
    if stop_at_first:
        return fb_edges[0] if fb_edges else None
    return fb_edges


def snapshot(loop):
    """An independent copy of a loop, to branch a run."""
    return copy.deepcopy(loop)
