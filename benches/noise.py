#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoysel.measure import MeasurementError, crossings, strictly_increasing  # noqa: E402
from hoysel.phase_noise import (  # noqa: E402
    NoiseSource, edge_shifts, fit_isf, hajimiri_lee, kick_phases, kick_response, log_interpolate,
    switched_noise)

TARGET_HZ = 800e6
REF_HZ = 100e6
WINDOW_MARGIN_V = 0.55
SEARCH_STEP_V = 0.05

# RING TRANSIENT
STEPS_PER_CYCLE = 200
SEARCH_STEPS_PER_CYCLE = 50
SEARCH_CYCLES = 20
SETTLE_CYCLES = 10
KICK_SPACING_CYCLES = 3
KICK_SETTLE_CYCLES = 1.5
KICK_COUNT = 24                 # kicks of KICK_CHARGE_C, spread evenly over the cycle
DOUBLE_EVERY = 3                # every third phase is kicked again with twice the charge
KICK_CHARGE_C = 1e-15
KICK_WIDTH_CYCLES = 0.02
HARMONICS = 8

# DEVICE NOISE
CELL_POINTS = 16                # frozen points over one cycle
FROZEN_COLUMNS = (6, 7, 8, 9, 5, 10, 11, 12)  # n4, p4, vbn, vbp, p0, n0, p1, n1 in the ring waveform
STAGES = 5
OFFSETS_HZ = tuple(sorted({round(10 ** (4 + step / 4), 1) for step in range(15)} | {5e7}))
NOISE_SWEEP = "dec 10 1e3 1e10"

# PUMP IN LOCK
# Both pulses of pump 1 last about the PFD's reset delay in lock, 200 ps in each reference cycle.
PUMP_ON_S = 200e-12
PUMP2_CELLS = 4

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    """A simulation or a measurement of the noise bench that failed."""


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# NGSPICE

def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    start = time.time()
    with open(log_path, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    log(f"{name}: {time.time() - start:.1f} s")
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|fatal)", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {name}.sp, see {log_path}")
    return text


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, {count} expected")
    return data


def band_sources(band, vdd):
    return "\n".join(f"vb{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3))


def common(header, netlist):
    return f"""* header and cells
.include {header}
.include {netlist}
.option method=trap reltol=1e-4
"""


# RING WITH ITS LOADS

def ring_deck(title, header, netlist, vdd, runs, kicks=()):
    """Ring as in pll_core with a kick source on p0, one tran for each run.

    A run is (name, stop, step, kick scale, band, vctrl).
    """
    pwl = ["0 0"]
    for time, charge, width in kicks:
        peak = 2 * charge / width
        pwl += [f"{time - width / 2:.6e} 0", f"{time:.6e} {{kick * {peak:.6e}}}", f"{time + width / 2:.6e} 0"]
    control = []
    for name, stop, step, scale, band, vctrl in runs:
        control += [f"alterparam kick = {scale}", f"alterparam level = {vctrl:.5f}"]
        control += [f"alterparam b{bit} = {vdd * ((band >> bit) & 1)}" for bit in range(3)]
        control += ["reset", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                    f"wrdata {name}.dat v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3) v(p4)-v(n4)"
                    " v(p0) v(n4) v(p4) v(vbn) v(vbp) v(n0) v(p1) v(n1)",
                    "destroy all"]
    body = "\n".join(control)
    return common(header, netlist) + f"""* {title}
.param kick = 0 level = {vdd / 2} b0 = 0 b1 = 0 b2 = 0
vdd vdd 0 {vdd}
vpd pd 0 0
vctl vcs 0 {{level}}
rctl vcs vctrl 1k
vb0 band0 0 {{b0}}
vb1 band1 0 {{b1}}
vb2 band2 0 {{b2}}
xcap vctrl band0 band1 band2 vdd 0 loop_cap
xbias vctrl pd vbn vbp vdd 0 bias_gen
xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd 0 vco

* LOADS AS IN PLL_CORE
xout p0 n0 clk_out vbn vdd 0 out_buffer
cload clk_out 0 50f
xd2s1 p1 n1 open1 vbn vdd 0 d2s
xd2s2 p2 n2 clk_div vbn vdd 0 d2s
xd2s3 p3 n3 open3 vbn vdd 0 d2s
xd2s4 p4 n4 open4 vbn vdd 0 d2s
cw_div clk_div 0 5f
cw_open1 open1 0 2f
cw_open3 open3 0 2f
cw_open4 open4 0 2f

* KICKS INTO P0
ikick 0 p0 pwl({' '.join(pwl)})

.ic v(p0)={vdd - 0.05:.3f} v(n0)={vdd - 0.45:.3f}
.control
set wr_singlescale
{body}
.endc
.end
"""


@dataclass
class Waveform:
    time: np.ndarray
    columns: np.ndarray

    def edges(self):
        series = []
        for stage in range(5):
            for rising in (True, False):
                series.append(crossings(self.time, self.columns[:, stage], 0.0, rising))
        return series

    def rises(self):
        return crossings(self.time, self.columns[:, 0], 0.0)


def load_waveform(path):
    data = read_columns(path, 14)
    time, *columns = strictly_increasing(data[:, 0], *data[:, 1:].T)
    return Waveform(time, np.column_stack(columns))


def ring_frequency(folder, header, netlist, vdd, band, vctrl, name):
    """Ring frequency at one band and vctrl, from a short run at the search step."""
    period = 1 / TARGET_HZ
    stop = SEARCH_CYCLES * period
    step = period / SEARCH_STEPS_PER_CYCLE
    run_ngspice(folder, name, ring_deck("search", header, netlist, vdd, [(name, stop, step, 0, band, vctrl)]))
    rises = load_waveform(folder / f"{name}.dat").rises()
    late = rises[rises > stop / 2]
    if late.size < 3:
        raise BenchError(f"band {band} at {vctrl:.3f} V: the ring did not oscillate")
    return (late.size - 1) / (late[-1] - late[0])


def find_point(folder, header, netlist, vdd):
    """Band and vctrl of the 800 MHz point.

    The band is found at the middle of the window by successive approximation, as the control
    logic finds it, and vctrl by a secant on log frequency.
    """
    middle = vdd / 2
    measured = {}

    def at_middle(band):
        if band not in measured:
            measured[band] = ring_frequency(folder, header, netlist, vdd, band, middle, f"search_band{band}")
        return measured[band]

    band = 0
    for bit in (4, 2, 1):
        if at_middle(band | bit) >= TARGET_HZ:
            band |= bit
    if band < 7 and abs(math.log(at_middle(band + 1) / TARGET_HZ)) < abs(math.log(at_middle(band) / TARGET_HZ)):
        band += 1

    levels = (middle - SEARCH_STEP_V, middle + SEARCH_STEP_V)
    low, high = (ring_frequency(folder, header, netlist, vdd, band, level, f"search_level{index}")
                 for index, level in enumerate(levels))
    if low <= high:
        raise BenchError(f"band {band}: the ring does not slow as vctrl rises")
    slope = (math.log(high) - math.log(low)) / (levels[1] - levels[0])
    vctrl = levels[0] + (math.log(TARGET_HZ) - math.log(low)) / slope
    if not WINDOW_MARGIN_V <= vctrl <= vdd - WINDOW_MARGIN_V:
        raise BenchError(f"band {band}: 800 MHz needs vctrl = {vctrl:.3f} V, outside the window")
    return band, vctrl


# IMPULSE SENSITIVITY

@dataclass
class KickRun:
    phases: np.ndarray
    charges_c: np.ndarray
    shifts_s: np.ndarray
    residual_s: float
    period_s: float
    swing_v: float
    cycle: np.ndarray        # FROZEN_COLUMNS at CELL_POINTS phases of a settled cycle


def kick_plan(rises, period):
    """Kicks at KICK_COUNT phases over the cycle, every DOUBLE_EVERY-th followed by twice its charge at its phase."""
    charges = []
    for index, phase in enumerate((np.arange(KICK_COUNT) + 0.5) / KICK_COUNT):
        charges.append((phase, KICK_CHARGE_C))
        if index % DOUBLE_EVERY == 0:
            charges.append((phase, 2 * KICK_CHARGE_C))
    plan = []
    for index, (phase, charge) in enumerate(charges):
        cycle = 1 + index * KICK_SPACING_CYCLES
        plan.append((rises[-1] + (cycle + phase) * period, charge, KICK_WIDTH_CYCLES * period))
    return plan


def cycle_points(wave, first_kick, period):
    # Mean of the last settled cycles before the first kick, at each frozen phase
    rises = wave.rises()
    settled = rises[(rises >= first_kick - 4 * period) & (rises < first_kick)]
    if settled.size < 3:
        raise BenchError("too few settled cycles before the first kick")
    points = np.zeros((CELL_POINTS, len(FROZEN_COLUMNS)))
    for start, end in zip(settled, settled[1:]):
        at = start + (end - start) * np.arange(CELL_POINTS) / CELL_POINTS
        for column, index in enumerate(FROZEN_COLUMNS):
            points[:, column] += np.interp(at, wave.time, wave.columns[:, index])
    return points / (settled.size - 1)


def kick_ring(folder, header, netlist, vdd, band, vctrl):
    period = 1 / TARGET_HZ
    step = period / STEPS_PER_CYCLE

    # PILOT
    # The pilot is the same deck up to the first kick, so its edges place every kick.
    pilot_stop = SETTLE_CYCLES * period
    run_ngspice(folder, "isf_pilot", ring_deck("pilot", header, netlist, vdd,
                                               [("isf_pilot", pilot_stop, step, 0, band, vctrl)]))
    rises = load_waveform(folder / "isf_pilot.dat").rises()
    rises = rises[rises > pilot_stop / 2]
    if rises.size < 3:
        raise BenchError("the ring did not oscillate in the pilot run")
    period = float(np.mean(np.diff(rises)))
    plan = kick_plan(rises, period)
    stop = plan[-1][0] + (KICK_SPACING_CYCLES + 0.5) * period

    # RUNS WITHOUT AND WITH KICKS
    # Both runs carry the same source, so they share every breakpoint and their time steps
    # differ only where the kicks act.
    # The two run side by side, because the kicked transient is the longest run of the model bench.
    runs = [("isf_quiet", stop, step, 0, band, vctrl), ("isf_kicked", stop, step, 1, band, vctrl)]
    decks = [(f"{run[0]}_run", ring_deck("impulse sensitivity", header, netlist, vdd, [run], plan)) for run in runs]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_ngspice, folder, name, deck) for name, deck in decks]
        for job in jobs:
            job.result()
    quiet = load_waveform(folder / "isf_quiet.dat")
    kicked = load_waveform(folder / "isf_kicked.dat")
    kick_times = np.array([time for time, _, _ in plan])
    try:
        times, delays = edge_shifts(quiet.edges(), kicked.edges())
        response = kick_response(times, delays, kick_times, KICK_SETTLE_CYCLES * period,
                                 KICK_WIDTH_CYCLES * period)
        phases = kick_phases(kick_times, kicked.rises())
    except MeasurementError as error:
        raise BenchError(f"impulse sensitivity: {error}") from None

    late = quiet.time > kick_times[0] - 4 * period
    swing = float(np.ptp(quiet.columns[late, 5]))
    return KickRun(phases, np.array([charge for _, charge, _ in plan]), response.shift_s,
                   response.residual_s, period, swing, cycle_points(quiet, kick_times[0], period))


def sensitivity(kicks, q_max):
    """ISF fitted to the single kicks, and the rms change of the doubled kicks against their singles over Gamma_rms.

    The single's value is moved along the fit to the doubled kick's phase, which differs by the
    single's own phase shift.
    """
    single = kicks.charges_c == KICK_CHARGE_C
    try:
        isf, _ = fit_isf(kicks.phases[single], kicks.shifts_s[single], kicks.charges_c[single],
                             kicks.period_s, q_max, HARMONICS)
        _, every = fit_isf(kicks.phases, kicks.shifts_s, kicks.charges_c, kicks.period_s, q_max,
                           HARMONICS)
    except MeasurementError as error:
        raise BenchError(f"impulse sensitivity: {error}") from None
    doubled = np.nonzero(~single)[0]
    before = doubled - 1
    if not np.all(single[before]):
        raise BenchError("a doubled kick does not follow its single kick")
    expected = every[before] + isf(kicks.phases[doubled]) - isf(kicks.phases[before])
    linearity = float(np.sqrt(np.mean((every[doubled] - expected) ** 2)) / isf.rms)
    return isf, linearity


# FROZEN DELAY CELL

def cell_deck(header, netlist, vdd, band, cycle, frequency):
    names = ("inp", "inn", "vbn", "vbp", "outp", "outn", "nextp", "nextn")
    runs = []
    for index, levels in enumerate(cycle):
        runs += [f"alterparam {name}_level = {level:.5f}" for name, level in zip(names, levels)]
        runs += ["alterparam mode = 0", "reset", "op", f"echo FEED {index} $&i(vfeed_p) $&i(vfeed_n)", "destroy all"]
        for mode, sign, output in (("differential", -1, "v(outp,outn)"), ("common", 1, "v(common)")):
            runs += [f"alterparam mode = {sign}", "reset", f"noise {output} iin {NOISE_SWEEP}",
                     "setplot noise1", f"wrdata cell_{mode}_{index}.dat inoise_spectrum", "destroy all"]
        runs += ["alterparam mode = 0", "reset", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                 "let yr = real(1 / v(outp))", "let yi = imag(1 / v(outp))",
                 f"echo CELL {index} $&yr $&yi", "destroy all"]
    body = "\n".join(runs)
    levels = " ".join(f"{name}_level = {vdd / 2}" for name in names)
    return common(header, netlist) + f"""* frozen delay cell
.param {levels} mode = 1
vdd vdd 0 {vdd}
{band_sources(band, vdd)}

* BIAS AND INPUTS HELD
* Levels from the ring's own cycle, ideal so that the bias generator's noise stays out of the cell's.
vbn vbn 0 {{vbn_level}}
vbp vbp 0 {{vbp_level}}
vinp inp 0 {{inp_level}}
vinn inn 0 {{inn_level}}

* OUTPUTS HELD AT DC ONLY
* A held input alone leaves the outputs where the DC balance puts them, far from the cycle's
* levels, so every output is fed its level through a large inductor, which is noiseless
* and open at the offsets and the ring frequency.
vfeed_p feed_p 0 {{outp_level}}
lfeed_p feed_p outp 1e6
vfeed_n feed_n 0 {{outn_level}}
lfeed_n feed_n outn 1e6
vfeed_next_p feed_next_p 0 {{nextp_level}}
lfeed_next_p feed_next_p nextp 1e6
vfeed_next_n feed_next_n 0 {{nextn_level}}
lfeed_next_n feed_next_n nextn 1e6

* STAGE 0 WITH ITS LOADS
xcell inp inn outp outn vbn vbp vdd 0 delay_cell
xband outp outn band0 band1 band2 vdd 0 band_slice
cw_p outp 0 3f
cw_n outn 0 3f
xnext outp outn nextp nextn vbn vbp vdd 0 delay_cell
xnext_band nextp nextn band0 band1 band2 vdd 0 band_slice
xout outp outn clk_out vbn vdd 0 out_buffer
cload clk_out 0 50f

* INJECTION AND SENSING
* One source drives both outputs through noiseless mirrors, in phase (mode 1), in
* antiphase (mode -1) or into outp alone (mode 0).
iin 0 inject dc 0 ac 1
vinject inject 0 0
fp 0 outp vinject 1
fn 0 outn vinject {{mode}}
ecommon common 0 poly(2) outp 0 outn 0 0 0.5 0.5

.control
set wr_singlescale
{body}
.endc
.end
"""


def cell_noise(folder, header, netlist, vdd, band, cycle, frequency):
    """Noise current of the frozen cell in antiphase and in phase at each point, the outp
    capacitance, and the mean feed current over its largest.

    The feeds carry the cycle's capacitive current, which averages to zero over a cycle when
    the frozen points are true to the ring.
    """
    text = run_ngspice(folder, "cell", cell_deck(header, netlist, vdd, band, cycle, frequency))
    capacitance, feeds = [], []
    spectra = {"differential": [], "common": []}
    for index in range(len(cycle)):
        match = re.search(rf"^CELL {index} (\S+) (\S+)\s*$", text, re.M)
        feed = re.search(rf"^FEED {index} (\S+) (\S+)\s*$", text, re.M)
        if not match or not feed:
            raise BenchError(f"frozen cell point {index} gave no admittance or no feed current")
        capacitance.append(float(match.group(2)) / (2 * np.pi * frequency))
        feeds.append((float(feed.group(1)), float(feed.group(2))))
        for mode, rows in spectra.items():
            data = read_columns(folder / f"cell_{mode}_{index}.dat", 2)
            rows.append(data[:, 1] ** 2)
    if min(capacitance) <= 0:
        raise BenchError("the frozen cell's output is not capacitive at the ring frequency")
    feeds = np.array(feeds)
    balance = float(np.max(np.abs(np.mean(feeds, axis=0))) / np.max(np.abs(feeds)))
    return (data[:, 0], np.array(spectra["differential"]), np.array(spectra["common"]),
            float(np.mean(capacitance)), balance)


# PUMP 1 AND VBP

def pump_deck(header, netlist, vdd, vctrl):
    return common(header, netlist) + f"""* pump 1 in lock
vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 {vctrl:.5f}
xbias vctrl pd vbn vbp vdd 0 bias_gen

* BOTH HALVES ON, OUTPUT HELD AT VCTRL
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold hold 0 0
xcp1 up upb dn dnb out vctrl vbn hold vdd 0 charge_pump
vout held 0 dc {vctrl:.5f} ac 1
vsense out held 0
hsense sense 0 vsense 1

.control
set wr_singlescale
noise v(sense) vout {NOISE_SWEEP}
setplot noise1
wrdata pump_noise.dat onoise_spectrum
.endc
.end
"""


def vbp_deck(header, netlist, vdd, band, vctrl):
    pumps = "\n".join(f"xcp2_{index} 0 vdd 0 vdd vbp vctrl vbn 0 vdd 0 charge_pump"
                      for index in range(PUMP2_CELLS))
    return common(header, netlist) + f"""* vbp with vctrl held
vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 dc {vctrl:.5f} ac 1
{band_sources(band, vdd)}
xbias vctrl pd vbn vbp vdd 0 bias_gen
xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd 0 vco

* PUMP 2 AT REST
{pumps}

.control
set wr_singlescale
noise v(vbp) vctrl {NOISE_SWEEP}
setplot noise1
wrdata vbp_noise.dat onoise_spectrum
.endc
.end
"""


def pump_and_vbp_noise(folder, header, netlist, vdd, band, vctrl):
    run_ngspice(folder, "pump", pump_deck(header, netlist, vdd, vctrl))
    pump = read_columns(folder / "pump_noise.dat", 2)
    run_ngspice(folder, "vbp", vbp_deck(header, netlist, vdd, band, vctrl))
    vbp = read_columns(folder / "vbp_noise.dat", 2)
    return pump[:, 0], pump[:, 1] ** 2, vbp[:, 0], vbp[:, 1] ** 2


# ESTIMATE

@dataclass
class Estimate:
    offsets_hz: tuple
    vco_dbc_hz: np.ndarray
    pump_a2_hz: np.ndarray
    vbp_v2_hz: np.ndarray
    isf_rms: float
    isf_dc: float
    corner_hz: object
    q_max_c: float
    node_cap_f: float
    ring_hz: float
    linearity: float
    residual_s: float
    pump_duty: float
    feed_balance: float

    def fields(self):
        return {
            "noise_offset_hz": [float(value) for value in self.offsets_hz],
            "vco_phase_noise_dbc_hz": [float(value) for value in self.vco_dbc_hz],
            "pump_noise_a2_hz": [float(value) for value in self.pump_a2_hz],
            "vbp_noise_v2_hz": [float(value) for value in self.vbp_v2_hz],
        }


def estimate(context):
    folder = Path(context["folder"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header, netlist = context["header"], context["netlist"]
    vdd, band, vctrl = float(context["vdd"]), int(context["band"]), float(context["vctrl_v"])
    ref_hz = float(context["ref_hz"])
    offsets = np.array(OFFSETS_HZ)

    kicks = kick_ring(folder, header, netlist, vdd, band, vctrl)
    ring_hz = 1 / kicks.period_s
    frequency_hz, differential, common_mode, node_cap, balance = cell_noise(
        folder, header, netlist, vdd, band, kicks.cycle, ring_hz)
    q_max = node_cap * kicks.swing_v
    isf, linearity = sensitivity(kicks, q_max)

    # The n output of a stage repeats its p output half a cycle later, so its ISF is the
    # p output's shifted by half a cycle.
    patterns = {"differential": lambda phase: isf(phase) - isf(np.asarray(phase) + 0.5),
                "common": lambda phase: isf(phase) + isf(np.asarray(phase) + 0.5)}
    dense = np.logspace(3, 9, 121)
    try:
        ring, wide = [], []
        for mode, spectra in (("differential", differential), ("common", common_mode)):
            white = np.array([log_interpolate(frequency_hz, spectrum, [ring_hz])[0] for spectrum in spectra])
            for offsets_used, out in ((offsets, ring), (dense, wide)):
                baseband = np.array([log_interpolate(frequency_hz, spectrum, offsets_used) for spectrum in spectra])
                out.append(NoiseSource(patterns[mode], STAGES, white, baseband))
        phase_noise = hajimiri_lee(offsets, q_max, ring)
        corner = hajimiri_lee(dense, q_max, wide).corner_hz(dense)

        pump_hz, pump_on, vbp_hz, vbp_density = pump_and_vbp_noise(folder, header, netlist, vdd, band, vctrl)
        duty = PUMP_ON_S * ref_hz
        pump_white = float(np.min(pump_on[(pump_hz >= 1e6) & (pump_hz <= 1e9)]))
        pump = switched_noise(log_interpolate(pump_hz, pump_on, offsets), pump_white, duty)
        vbp = log_interpolate(vbp_hz, vbp_density, offsets)
    except MeasurementError as error:
        raise BenchError(str(error)) from None

    result = Estimate(OFFSETS_HZ, phase_noise.dbc_hz, pump, vbp, isf.rms, isf.dc, corner, q_max, node_cap,
                      ring_hz, linearity, kicks.residual_s, duty, balance)
    (folder / "noise.json").write_text(json.dumps(result.fields(), indent=1) + "\n")
    return result


def measure(context):
    return estimate(context).fields()


def estimate_figures(result):
    """Printed figures of an estimate, all of them estimates."""
    def at(offset_hz, values, log_values=False):
        x = np.log10(result.offsets_hz)
        if log_values:
            return float(np.exp(np.interp(math.log10(offset_hz), x, np.log(values))))
        return float(np.interp(math.log10(offset_hz), x, values))

    return [
        ("vco_pn_10khz_dbc_hz", at(1e4, result.vco_dbc_hz)),
        ("vco_pn_1mhz_dbc_hz", at(1e6, result.vco_dbc_hz)),
        ("vco_pn_10mhz_dbc_hz", at(1e7, result.vco_dbc_hz)),
        ("isf_rms", result.isf_rms),
        ("isf_dc", result.isf_dc),
        ("pn_corner_hz", result.corner_hz if result.corner_hz is not None else math.nan),
        ("ring_mhz", result.ring_hz / 1e6),
        ("q_max_fc", result.q_max_c * 1e15),
        ("node_cap_ff", result.node_cap_f * 1e15),
        ("isf_doubling_pct", 100 * result.linearity),
        ("kick_residual_ps", result.residual_s * 1e12),
        ("feed_balance_pct", 100 * result.feed_balance),
        ("pump_noise_1mhz_a2_hz", at(1e6, result.pump_a2_hz, True)),
        ("vbp_noise_1mhz_v2_hz", at(1e6, result.vbp_v2_hz, True)),
    ]


# STANDALONE BENCH

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        log(f"run under the sign-off tool: {error}")
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    search = folder / "search"
    search.mkdir(exist_ok=True)
    (search / ".spiceinit").write_text(SPICEINIT)
    try:
        band, vctrl = find_point(search, header, netlist, vdd)
        log(f"800 MHz point: band {band}, vctrl {vctrl:.4f} V")
        searched = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = estimate({"header": header, "netlist": netlist, "folder": str(folder), "vdd": vdd,
                           "corner": os.environ.get("SIGNOFF_CORNER", ""), "band": band,
                           "vctrl_v": vctrl, "ref_hz": REF_HZ})
    except (BenchError, MeasurementError, OSError) as error:
        log(str(error))
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = estimate_figures(result) + [
        ("noise_band", band),
        ("noise_vctrl_v", vctrl),
        ("search_cpu_s", searched.ru_utime + searched.ru_stime),
        ("noise_cpu_s", usage.ru_utime + usage.ru_stime - searched.ru_utime - searched.ru_stime),
    ]
    if result.corner_hz is None:
        log("flicker stays under the white noise down to 1 kHz: no 1/f^3 corner in the sweep")
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            log(f"figure {name} is not a number")
            return 1
    print("# These are estimates. ngspice has no periodic noise analysis, so the phase noise is device noise"
          " from .noise at frozen points of the cycle, weighted by the ISF of a kicked transient.")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
