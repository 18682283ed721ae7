#!/usr/bin/env python3
"""Loop dynamics bench: the closed loop's bandwidth and peaking at a 100 MHz reference, from
the block measurements that set the loop's small-signal dynamics and no others.

The search picks its band from ring runs at the middle preset level, as pll_ctrl does. That band's
tuning curve, K_v and K_p at its 800 MHz point, both pumps' currents and PFD charges, C1, vbp's
curves and pole and the PFD's reset pulse are measured, and the model's edge-by-edge transfer
gives the figures. Noise, ripple, supply, standby, divider, PFD flags, the other bands and pump 2's
kicks on the ring are left to the model bench: none of them moves the small-step transfer (pump 2's
kicks gave the same peaking to the fourth decimal at tt, design notes, Benches).
"""
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hoysel import spice  # noqa: E402
from hoysel.figures import closed_loop_transfer, loop_numbers  # noqa: E402
from hoysel.measure import MeasurementError  # noqa: E402
from hoysel.model import ModelError  # noqa: E402
from hoysel.parameters import ParameterError, Parameters  # noqa: E402
from blocks import Blocks  # noqa: E402
from blocks.base import TARGET_HZ, BenchError, Context, log  # noqa: E402
from blocks.ring import Ring, pilot_stop  # noqa: E402
from model import parameter_fields  # noqa: E402

REF_HZ = 100e6


def middle_frequency(blocks, code, level):
    """Ring frequency of one band at the middle preset level: a pilot sizes the timed run."""
    pilot = Ring(f"search_pilot_b{code}", code, level, pilot=True)
    pilot.pilot_stop = pilot_stop(code, level, blocks.vdd)
    blocks.run_rings(f"search_pilot{code}_", [pilot])
    ring = Ring(f"search_b{code}", code, level, guess_hz=pilot.result["hz"])
    blocks.run_rings(f"search{code}_", [ring])
    return ring.result["hz"]


def searched_code(blocks, level):
    """The band that the search keeps: each trial bit stays while the ring counts at least the
    target at the middle preset, so the search ends on the slowest band still at or above it."""
    code = 0
    for bit in (4, 2, 1):
        frequency = middle_frequency(blocks, code | bit, level)
        log(f"search: band {code | bit} at {level:.4f} V runs at {frequency / 1e6:.1f} MHz")
        if frequency >= TARGET_HZ:
            code |= bit
    return code


def measure(context):
    blocks = Blocks(context)
    blocks.phase_step = True
    blocks.folder.mkdir(parents=True, exist_ok=True)
    begin = time.time()

    log("stage: middle preset level and band search")
    blocks.preset()
    middle = blocks.preset_levels[0]
    code = searched_code(blocks, middle)

    log(f"stage: tuning curve of band {code} and its 800 MHz point")
    blocks.band_tuning(code, middle)
    if blocks.op_vctrl == middle:
        raise BenchError(f"band {code}, which the search picks, does not reach 800 MHz inside the window")
    blocks.start_level = blocks.op_vctrl

    log("stage: gains, pumps, C1, vbp and the PFD's reset at that point")
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(task) for task in (blocks.gains, blocks.vbp_pole, blocks.vbp_curves)]
        for task in (blocks.pumps, blocks.c1, blocks.pfd_reset_only):
            task()
        for job in jobs:
            job.result()
    blocks.cpu_seconds = sum(run.cpu_seconds for run in blocks.runs)
    blocks.wall_seconds = time.time() - begin
    return blocks, code, middle


def main():
    context = Context.from_environment()
    spice.limit_workers(3)
    blocks, code, middle = measure(context)

    fields = parameter_fields(blocks)
    parameters = Parameters.from_dict(fields)
    parameters.save(context.folder / "parameters.json",
                    f"benches/dynamics.py at {context.corner} (band {code} only: its tuning curve copied to every "
                    f"band, K_p/K_v at its 800 MHz point only, pump, charge and vbp curves only near "
                    f"{blocks.start_level:.4f} V; no kick, acquisition or noise fields)")

    log("stage: the model's transfer at a 100 MHz reference")
    transfer = closed_loop_transfer(parameters, REF_HZ, code)
    numbers = loop_numbers(parameters, REF_HZ, code)
    if numbers is None:
        raise BenchError(f"band {code} does not reach 800 MHz on its own fitted curve")

    print("# bandwidth_ref100_pct and peaking_ref100_db are from the model's edge-by-edge transfer, fitted to "
          "the block measurements of the band that the search picks at the middle preset; damping and "
          "fn_over_fref are the continuous-time estimates at the same point.")
    figures = [
        ("searched_band_ref100", code),
        ("middle_preset_v", middle),
        ("op_vctrl_v", blocks.op_vctrl),
        ("kv_mhz_per_v", blocks.kv / 1e6),
        ("kp_mhz_per_v", blocks.kp / 1e6),
        ("gmr_ms", numbers["gm_r_s"] * 1e3),
        ("vbp_pole_mhz", blocks.vbp_pole_hz / 1e6),
        ("c1_pf", parameters.c1_f[code] * 1e12),
        ("pfd_reset_ps", blocks.pfd_reset * 1e12),
        ("damping", numbers["damping"]),
        ("fn_over_fref_pct", 100 * numbers["fn_over_fref"]),
        ("bandwidth_ref100_pct", transfer.bandwidth_pct),
        ("peaking_ref100_db", transfer.peaking_db),
        ("blocks_cpu_min", blocks.cpu_seconds / 60),
        ("blocks_wall_min", blocks.wall_seconds / 60),
    ]
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise BenchError(f"figure {name} is missing")
        print(f"{name} = {value:.6g}", flush=True)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_min = {sum(part.ru_utime + part.ru_stime for part in usage) / 60:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, MeasurementError, ModelError, ParameterError, OSError, KeyError) as error:
        log(f"dynamics bench failed: {error}")
        sys.exit(1)
