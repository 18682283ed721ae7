#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hoysel import spice  # noqa: E402
from hoysel.measure import MeasurementError  # noqa: E402
from hoysel.figures import figure_lines, model_figures  # noqa: E402
from hoysel.parameters import GAIN_POINTS_HZ, RELEASE_CODES, ParameterError, Parameters  # noqa: E402
from blocks import Blocks  # noqa: E402
from blocks.base import CLAMP_FLOOR, LEVEL_MARGIN, TARGET_HZ, BenchError, Context, log  # noqa: E402
from blocks.base import subcircuit_ports  # noqa: E402,F401  (benches/power.py takes it from here)
from blocks.ripple import worst_ripple  # noqa: E402


def measure(context, beside_gains=None, phase_step=False, band=None):
    """Every block figure at one corner, or with phase_step only those of a phase-step model:
    no divider, standby, supply, preset or PFD flag runs. band, if given, returns the band code
    and vctrl of the loop's fit, for which the ring runs wait, and only that band is timed."""
    if isinstance(context, dict):
        context = Context(**context)
    blocks = Blocks(context)
    blocks.phase_step = phase_step
    blocks.folder.mkdir(parents=True, exist_ok=True)
    begin = time.time()

    # Chains that depend on the tuning curves run in one thread and the rest beside them, and
    # the runner's slots bound the simulators that they start between them
    def ring_chain():
        if band is None:
            blocks.tuning()
            blocks.operating_point()
        else:
            blocks.band_tuning(*band())
        with ThreadPoolExecutor(max_workers=4) as pool:
            tasks = [blocks.gains, blocks.vbp_pole, blocks.kicks]
            if not phase_step:
                tasks += [blocks.standby, blocks.supply, blocks.divider]
            if beside_gains is not None:
                tasks.insert(0, lambda: beside_gains(blocks))
            jobs = [pool.submit(task) for task in tasks]
            for job in jobs:
                job.result()

    def block_chain():
        if phase_step and band is not None:
            blocks.start_level = band()[1]
        tasks = [blocks.pumps, blocks.c1, blocks.vbp_curves]
        tasks += [blocks.pfd_reset_only] if phase_step else [blocks.preset, blocks.pfd]
        for task in tasks:
            task()

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ring_chain), pool.submit(block_chain)]
        for job in jobs:
            job.result()

    blocks.cpu_seconds = sum(run.cpu_seconds for run in blocks.runs)
    blocks.wall_seconds = time.time() - begin
    if blocks.start_level is not None:
        blocks.check_near_start("the kicks' level", [blocks.op_vctrl])
    return blocks


def measure_blocks(context):
    """Every field of the loop model's parameters but the noise estimates, at one corner."""
    return parameter_fields(measure(context))


def parameter_fields(blocks):
    context = blocks.context
    fields = {
        "corner": context.corner,
        "vdd_v": context.vdd,
        "window_v": [blocks.low, blocks.high],
        "clamp_v": CLAMP_FLOOR,
        "tuning_vctrl_v": blocks.tuning_vctrl,
        "tuning_hz": blocks.tuning_hz,
        "kp_over_kv_hz": list(GAIN_POINTS_HZ),
        "kp_over_kv": blocks.kp_over_kv_table(),
        "vbp_vctrl_v": blocks.vbp_vctrl,
        "vbp_offset_v": blocks.vbp_offsets,
        "vbp_current_a": blocks.vbp_current,
        "vbp_cap_f": blocks.vbp_cap,
        "pump_vctrl_v": blocks.pump_vctrl,
        "pump1_up_a": blocks.pump_current["pump1_up"],
        "pump1_dn_a": blocks.pump_current["pump1_dn"],
        "pump2_up_a": blocks.pump_current["pump2_up"],
        "pump2_dn_a": blocks.pump_current["pump2_dn"],
        "pfd_reset_s": blocks.pfd_reset,
        "c1_f": blocks.c1_f,
    } | blocks.pfd_charge_fields()
    if blocks.kick_pulses is not None:
        fields |= {"kick_band": blocks.op_band, "kick_vctrl_v": round(blocks.op_vctrl, 4),
                   "kick_pulse_s": blocks.kick_pulses, "kick_delay_s": blocks.kick_delays}
    if blocks.phase_step:
        return fields
    return fields | {
        "supply_per_v": blocks.supply_per_v,
        "pfd_wide_s": blocks.pfd_wide,
        "pfd_window_s": blocks.pfd_window,
        "divider_max_hz": blocks.divider_max,
        "preset_v": blocks.preset_levels,
        "preset_settle_s": blocks.preset_settle,
        "preset_release_v": blocks.preset_release,
        "droop_v_per_s": blocks.droop_rate,
        "droop_rest_v": blocks.droop_rest,
    }


def block_figures(blocks):
    def at_operating_point(points, values):
        return float(np.interp(blocks.op_vctrl, points, values))

    gm = at_operating_point(blocks.vbp_vctrl, blocks.vbp_gm)
    figures = [
        ("op_band", blocks.op_band),
        ("op_vctrl_v", blocks.op_vctrl),
        ("op_mhz", blocks.op_hz / 1e6),
        ("kv_mhz_per_v", blocks.kv / 1e6),
        ("kp_mhz_per_v", blocks.kp / 1e6),
        ("kp_over_kv", blocks.kp / blocks.kv),
    ]
    for (band, target), point in sorted(blocks.gain_table.items()):
        name = f"band{band}_{target / 1e6:.0f}"
        figures += [(f"{name}_vctrl_v", point["vctrl"]),
                    (f"{name}_kv_mhz_per_v", point["kv"] / 1e6),
                    (f"{name}_kp_mhz_per_v", point["kp"] / 1e6),
                    (f"{name}_kp_over_kv", point["kp"] / point["kv"])]
    figures += [
        ("gmr_ms", gm * 1e3),
        ("vbp_rest_offset_mv", at_operating_point(blocks.vbp_vctrl, blocks.vbp_rest) * 1e3),
        ("vbp_pole_mhz", blocks.vbp_pole_hz / 1e6),
        ("vbp_cap_ff", blocks.vbp_cap * 1e15),
        ("vbp_draw_max_ua", max(max(row) for row in blocks.vbp_current) * 1e6),
        ("vbp_source_max_ua", -min(min(row) for row in blocks.vbp_current) * 1e6),
    ]
    for name, values in blocks.pump_current.items():
        figures.append((f"{name}_ua", at_operating_point(blocks.pump_vctrl, values) * 1e6))
    figures.append(("pfd_reset_ps", blocks.pfd_reset * 1e12))
    for pulse, delay in zip(blocks.kick_pulses, blocks.kick_delays):
        side = "up" if pulse < 0 else "dn"
        figures.append((f"kick_{side}{round(abs(pulse) * 1e12)}_ps", delay * 1e12))
    figures += [(f"c1_code{code}_pf", value * 1e12) for code, value in enumerate(blocks.c1_f)]
    if not blocks.phase_step:
        figures.append(("ring_max_mhz", blocks.ring_max["hz"] / 1e6))
        figures += [("pfd_wide_late_ps", blocks.pfd_flags[("wide", "late")] * 1e12),
                    ("pfd_wide_early_ps", blocks.pfd_flags[("wide", "early")] * 1e12)]
        if blocks.pfd_window_measured:
            figures += [("pfd_window_late_ps", blocks.pfd_flags[("outside", "late")] * 1e12),
                        ("pfd_window_early_ps", blocks.pfd_flags[("outside", "early")] * 1e12)]
        figures.append(("divider_max_mhz", blocks.divider_max / 1e6))
        if blocks.preset_measured:
            figures += [(f"preset_{name}_v", level) for name, level in
                        zip(("middle", "fast", "slow"), blocks.preset_levels)]
            figures.append(("preset_settle_ns", blocks.preset_settle * 1e9))
            for code, row in zip(RELEASE_CODES, blocks.preset_release):
                figures += [(f"preset_{name}_code{code}_release_v", level) for name, level in
                            zip(("middle", "fast", "slow"), row)]
        figures += [
            ("droop_mv_per_us", blocks.droop_rate * 1e-3),
            ("droop_rest_v", blocks.droop_rest),
            ("supply_pct_per_v", blocks.supply_per_v * 100),
            ("supply_drift_pct", blocks.supply_drift * 100),
        ]
    figures += [
        ("model_blocks_cpu_min", blocks.cpu_seconds / 60),
        ("model_blocks_wall_min", blocks.wall_seconds / 60),
    ]
    return figures


def searched_point(fields):
    """Band that pll_ctrl's search picks for 800 MHz on the model fitted to these blocks, and its vctrl."""
    from hoysel.figures import operating_vctrl, searched_band

    parameters = Parameters.from_dict(fields)
    band = searched_band(parameters, TARGET_HZ)
    vctrl = operating_vctrl(parameters, band, TARGET_HZ)
    if vctrl is None:
        raise BenchError(f"band {band}, which the search picks, does not reach 800 MHz inside the window")
    return band, vctrl


def noise_estimate(blocks, band, vctrl):
    """The noise fields at the searched band's 800 MHz point, with their printed figures (estimates)."""
    import noise

    log(f"noise: band {band} at {vctrl:.4f} V, where the search leaves the loop")
    result = noise.estimate({"header": blocks.context.header, "netlist": blocks.context.netlist,
                             "folder": str(blocks.context.folder), "vdd": blocks.context.vdd,
                             "corner": blocks.context.corner, "band": band,
                             "vctrl_v": vctrl, "ref_hz": TARGET_HZ / 8})
    figures = noise.estimate_figures(result) + [("noise_band", band), ("noise_vctrl_v", vctrl)]
    return result.fields(), figures


def ripple_figures(blocks, worst):
    ripples = [sample["ripple_v"] for sample in blocks.ripple_samples]
    return [("spur_samples", len(ripples)),
            ("spur_worst_seed", worst["seed"]),
            ("spur_worst_offset_ps", worst["offset_s"] * 1e12),
            ("spur_worst_vctrl_ripple_uv", worst["vctrl_ripple_v"] * 1e6),
            ("spur_ripple_least_uv", min(ripples) * 1e6),
            ("spur_lock_residual_fc", max(abs(sample["residual_c"]) for sample in blocks.ripple_samples) * 1e15),
            ("spur_cpu_min", blocks.ripple_cpu_seconds / 60)]


ACQUISITION_FIGURES = 8   # cold lock at 50 and 100 MHz, four relocks, the slow reference, lost references


def acquisition(parameters_file, folder):
    """Lock, relock and calibration failure of pll_ctrl around the model, as name = value lines,
    each cycle count after a comment line naming its case and reference."""
    folder.mkdir(parents=True, exist_ok=True)
    # Icarus and the model take a core of their own beside the noise and ripple decks, so they
    # hold a simulator slot as an ngspice run does.
    with spice.slot():
        process = subprocess.run([sys.executable, str(ROOT / "tb" / "acquire.py"), "--parameters",
                                  str(parameters_file), "--folder", str(folder)], capture_output=True, text=True)
    sys.stderr.write(process.stderr)
    if process.returncode != 0:
        raise BenchError(f"the logic's acquisition cases did not run (exit {process.returncode})")
    lines = [line for line in process.stdout.splitlines()
             if re.match(r"^\w+ = [-+0-9.eE]+$", line) or line.startswith("# ")]
    count = sum(not line.startswith("#") for line in lines)
    if count != ACQUISITION_FIGURES:
        raise BenchError(f"the acquisition cases gave {count} figures, not {ACQUISITION_FIGURES}")
    return lines


def require_fit_blocks(blocks):
    missing = []
    if not blocks.pfd_window_measured:
        missing.append("the pfd's outside flag")
    if not blocks.preset_measured:
        missing.append("the preset block")
    if missing:
        raise BenchError(f"{' and '.join(missing)} not in the netlist, so the model can't be fitted")


def loop_bench_main(context, loop):
    """The loop bench: the fit of band and level on transistors, then the phase-step blocks beside
    ten transistor cycles from lock, then the settling decks on the ring model fitted to those
    blocks, the model run from the same start and the phase-step responses compared (the two
    runs that the specification allows in place of a transistor loop of over 30 minutes)."""
    if os.environ.get("HOYSEL_LOOP_FULL") == "1":
        return full_loop_bench_main(context, loop)
    loop_context = loop.LoopContext(header=context.header, netlist=context.netlist, folder=context.folder,
                                    vdd=context.vdd, corner=context.corner, temp=context.temp)
    spice.limit_workers(int(os.environ.get("HOYSEL_BENCH_WORKERS", 3)))
    try:
        cells_file, fit, measured, fit_seconds = loop.prepare(loop_context)
    except loop.LoopError as error:
        raise BenchError(str(error)) from None
    code, level = fit["band_code"], fit["start_vctrl_v"]

    # The ring's loads and the ten transistor cycles run beside the blocks, which time the fitted
    # band alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        loads_job = pool.submit(loop.ring_loads, loop_context, cells_file, code, level)
        in_lock_job = pool.submit(loop.in_lock_run, loop_context, cells_file, code, level)
        blocks = measure(Context(context.header, context.netlist, context.folder / "blocks", context.vdd,
                                 context.corner, context.temp), phase_step=True, band=lambda: (code, level))
        try:
            loads, loads_seconds = loads_job.result()
            in_lock_figures, in_lock_seconds, in_lock_trace = in_lock_job.result()
        except loop.LoopError as error:
            raise BenchError(str(error)) from None
    log(f"ten transistor cycles from lock, phase error (ps): {in_lock_trace}")

    parameters = save_phase_step_parameters(context, blocks)
    try:
        runs = loop.settling_runs(loop_context, parameters, fit, loads)
        blocks.check_near_start("vctrl in the settling run", np.concatenate([run.vctrl for run in runs]))
        figures = loop.loop_figures(runs, fit, measured, fit_seconds, ring_model=True)
        model_lines, trajectories = loop.compare_with_model(runs, parameters, fit)
    except loop.LoopError as error:
        raise BenchError(str(error)) from None
    print("# hold_phase_ps, the steps, step_error_pct, step_peak_pct and acquisition_rms_ps are from the "
          "settling run: PFD, pumps, loop_cap, preset and bias generator as transistors, the ring and "
          "dividers as the ring model fitted at this corner. The in_lock_ figures are from ten reference "
          "cycles of the whole transistor loop with the extracted ring, started in lock with the reference "
          "80 ps before the feedback edge (late) and 80 ps after it (early).", flush=True)
    for name, value in figures + in_lock_figures:
        print(f"{name} = {value}", flush=True)
    print(f"ring_vbn_load_ff = {loads['vbn'] * 1e15:.4g}", flush=True)
    print(f"ring_vbp_load_ff = {loads['vbp'] * 1e15:.4g}", flush=True)
    for name, value in block_figures(blocks):
        print(f"{name} = {value:.6g}", flush=True)
    for name, value in pump_charge_figures(parameters, code, level):
        print(f"{name} = {value:.6g}", flush=True)
    for run, model, (_, _, file_name) in zip(runs, trajectories, loop.DECKS):
        loop.write_trajectory(run, context.folder / file_name, model)
    for name, value in model_lines:
        print(f"{name} = {value}", flush=True)
    cpu = fit_seconds + loads_seconds + in_lock_seconds + sum(run.seconds for run in runs) + blocks.cpu_seconds
    print(f"loop_cpu_min = {round(cpu / 60, 2)}", flush=True)
    return 0


def save_phase_step_parameters(context, blocks):
    parameters = Parameters.from_dict(parameter_fields(blocks))
    parameters.save(context.folder / "parameters.json",
                    f"benches/model.py --loop at {context.corner} (phase-step blocks only, no acquisition or "
                    f"noise fields, tuning curve of band {blocks.op_band} only and copied to every band, K_p/K_v at "
                    f"its 800 MHz point only, pump "
                    f"and vbp curves only at the points that bracket {LEVEL_MARGIN * 1e3:.0f} mV either side of "
                    f"the start level {blocks.start_level:.4f} V)")
    return parameters


def full_loop_bench_main(context, loop):
    """The loop bench on transistors alone (HOYSEL_LOOP_FULL=1): the block measurements beside
    the corner's transistor decks, then the model run from the same start and the phase-step
    responses compared."""
    loop_context = loop.LoopContext(header=context.header, netlist=context.netlist, folder=context.folder,
                                    vdd=context.vdd, corner=context.corner, temp=context.temp)

    # The blocks and the transistor runs share three simulators. The blocks are only those that
    # the phase-step model needs, because the model bench measures the rest at the same corner.
    # They wait for the fit, the ring's for its band and the pump and vbp curves for its start
    # level, and run beside the decks.
    spice.limit_workers(3)
    fit_known = Future()

    def transistor_loop():
        try:
            return loop.run_transistor_loop(loop_context, fitted=fit_known.set_result)
        except BaseException as error:
            if not fit_known.done():
                fit_known.set_exception(error)
            raise

    def fitted_band():
        try:
            fit = fit_known.result()
        except loop.LoopError as error:
            raise BenchError(str(error)) from None
        return fit["band_code"], fit["start_vctrl_v"]

    log("stage: block measurements beside the transistor loop")
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(transistor_loop)
        blocks = measure(Context(context.header, context.netlist, context.folder / "blocks", context.vdd,
                                 context.corner, context.temp), phase_step=True, band=fitted_band)
        try:
            figures, runs, fit = transistor.result()
        except loop.LoopError as error:
            raise BenchError(str(error)) from None
    blocks.check_near_start("vctrl in the transistor loop", np.concatenate([run.vctrl for run in runs]))
    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    for name, value in block_figures(blocks):
        print(f"{name} = {value:.6g}", flush=True)

    parameters = save_phase_step_parameters(context, blocks)
    for name, value in pump_charge_figures(parameters, fit["band_code"], fit["start_vctrl_v"]):
        print(f"{name} = {value:.6g}", flush=True)

    log("stage: comparison with the model")
    model_lines, trajectories = loop.compare_with_model(runs, parameters, fit)
    for run, model, (_, _, file_name) in zip(runs, trajectories, loop.DECKS):
        loop.write_trajectory(run, context.folder / file_name, model)
    for name, value in model_lines:
        print(f"{name} = {value}", flush=True)
    cpu = sum(run.seconds for run in runs) + blocks.cpu_seconds
    print(f"loop_cpu_min = {round(cpu / 60 + dict(figures)['fit_cpu_min'], 2)}", flush=True)
    return 0


def pump_charge_figures(parameters, code, start_level):
    """Each pump's charge with aligned inputs at the start level, measured and from its DC
    currents over the reset pulse, and pump 1's current between pulses."""
    from hoysel.model import Loop

    loop = Loop(parameters, TARGET_HZ / 8, code, start_level)
    direct = (loop.pump1_dn(start_level) - loop.pump1_up(start_level)) * parameters.pfd_reset_s
    measured = direct + loop._charge_correction(0.0)
    direct2 = (loop.pump2_dn(start_level) - loop.pump2_up(start_level)) * parameters.pfd_reset_s
    measured2 = direct2 + loop._charge_correction(0.0, pump=2)
    return [("pump1_aligned_fc", measured * 1e15), ("pump1_aligned_dc_fc", direct * 1e15),
            ("pump1_rest_na", loop.pump1_rest(start_level) * 1e9),
            ("pump2_aligned_fc", measured2 * 1e15), ("pump2_aligned_dc_fc", direct2 * 1e15)]


def cpu_minutes():
    """CPU minutes of this bench so far, its own and those of every simulator and script it ran."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage) / 60


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--loop"]):
        raise BenchError("usage: model.py [--loop]")
    loop_bench = arguments == ["--loop"]
    blocks_only = os.environ.get("HOYSEL_MODEL_BLOCKS_ONLY") == "1"
    if loop_bench:
        import loop

        if os.environ.get("HOYSEL_BEHAVIOURAL", "").strip():
            return loop.main()
        status = loop_bench_main(Context.from_environment(), loop)
        print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)
        return status
    context = Context.from_environment()

    blocks = measure(context)
    fields = parameter_fields(blocks)
    for name, value in block_figures(blocks):
        if value is None or not math.isfinite(value):
            raise BenchError(f"figure {name} is missing")
        print(f"{name} = {value:.6g}")
    log(f"block measurements: {blocks.cpu_seconds / 60:.2f} CPU minutes in {len(blocks.runs)} ngspice runs, "
        f"{blocks.wall_seconds / 60:.2f} minutes of wall time")

    if blocks_only:
        Parameters.from_dict(fields)
        data = {"generated_by": "benches/model.py (block measurements only, no noise fields)"} | fields
        Path(context.folder, "params_blocks.json").write_text(json.dumps(data, indent=1) + "\n")
        print(f"bench_cpu_min = {cpu_minutes():.4g}")
        return 0

    require_fit_blocks(blocks)

    # NOISE AND RIPPLE AT THE SEARCHED BAND
    # Both run after the fit, because the jitter and spur rows are judged on the band that the
    # search picks, which at a corner can be another than the one whose crossing lies nearest
    # mid-window.
    # The acquisition cases read no noise field, so they run on the block parameters beside both.
    band, vctrl = searched_point(fields)
    block_file = context.folder / "parameters_blocks.json"
    Parameters.from_dict(fields).save(block_file, f"benches/model.py at {context.corner} (block measurements, "
                                      "no noise fields; the acquisition cases read it)")
    with ThreadPoolExecutor(max_workers=2) as pool:
        acquire_job = pool.submit(acquisition, block_file, context.folder / "acquire")
        ripple_job = pool.submit(blocks.pump_ripple, band, vctrl)
        noise_fields, noise_figures = noise_estimate(blocks, band, vctrl)
        ripple = worst_ripple(ripple_job.result())
        acquisition_lines = acquire_job.result()

    print("# The noise figures and jitter_rms_ps are estimates: ngspice has no periodic noise analysis and its "
          "devices are silent in a transient, so device noise from .noise at frozen points of the cycle is "
          "weighted by the impulse sensitivity of a kicked transient and shaped by the model's transfers.")
    for name, value in noise_figures:
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            log(f"{name} was not found in the sweep")
    parameters = Parameters.from_dict(fields | noise_fields)
    parameters_file = context.folder / "parameters.json"
    parameters.save(parameters_file, f"benches/model.py at {context.corner} (block measurements and noise estimate)")

    # MODEL FIGURES
    figures = model_figures(parameters, spur_ripple_v=ripple["ripple_v"])
    if figures["band_ref100"] != band:
        raise BenchError(f"the spur is judged on band {figures['band_ref100']}, but the ripple ran on band {band}")
    print(f"# spur_dbc and spur_ripple_uv are from the worst of {len(blocks.ripple_samples)} mismatch samples of a "
          "transistor deck of the loop without the ring, held in lock at 100 MHz at pump 1's zero-charge offset. "
          "spur_model_dbc and spur_model_ripple_uv are from the model's own vbp ripple.")
    for name, value in figure_lines(figures) + ripple_figures(blocks, ripple):
        if value is None or not math.isfinite(value):
            raise BenchError(f"model figure {name} is missing")
        print(f"{name} = {value:.6g}")

    # LOGIC AROUND THE MODEL
    for line in acquisition_lines:
        print(line)
    print(f"bench_cpu_min = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, MeasurementError, ParameterError, OSError, KeyError) as error:
        log(f"model bench failed: {error}")
        sys.exit(1)
