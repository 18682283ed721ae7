#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# Nothing may be written outside the run folder.
sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from simulate import SimulationError, run_cases  # noqa: E402

PARAMETERS = ROOT / "tb" / "model_tt.json"
DRIVER = ROOT / "driver" / "hoysel_driver.c"
WARNINGS = ["-Wall", "-Wextra", "-Werror", "-pedantic", "-O2"]
FIGURES = {
    "cold_lock_50": "cold_lock_cycles",
    "cold_lock_100": "cold_lock_cycles",
    "relock_short_standby": "relock_cycles",
    "relock_long_standby": "relock_cycles",
    "relock_short_standby_50": "relock_cycles",
    "relock_long_standby_50": "relock_cycles",
    "band_override_locked": "relock_cycles",
    "band_override_cold": "cold_lock_cycles",
    "band_0_fast_edge": "cold_lock_cycles",
    "band_7_slow_edge": "cold_lock_cycles",
    "override_cleared_50": "cold_lock_cycles",
    "override_cleared_100": "cold_lock_cycles",
    "override_cleared_in_standby": "cold_lock_cycles",
    "override_cleared_in_preset": "cold_lock_cycles",
    "loss_without_slip": "relock_cycles",
    "reference_short_loss": "relock_cycles",
    "reference_long_loss": "cold_lock_cycles",
    "reference_lost_in_search": "cold_lock_cycles",
    "driver_lock_50": "driver_cycles",
    "driver_lock_100": "driver_cycles",
}

# Cases that fail for a known reason outside the logic. Each is run and printed every time, and
# one that passes fails the bench, so that the list never outlives its reason.
MISSES = {
    "divider_drops_edges_original": "on the tt parameter file regenerated at 045741e its divider limit, 948 MHz, lies "
                                    "inside the ring's pull-in overshoot, so the first lock is never flagged within "
                                    "600 cycles (with or without the preset's release step)",
}


def build_driver(folder):
    """Compiles the driver as C, and as C++ into the shared library that the driver cases load."""
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "libhoysel_driver.so"
    commands = [
        ["gcc", "-std=c11", *WARNINGS, "-c", str(DRIVER), "-o", str(folder / "hoysel_driver.o")],
        ["g++", "-x", "c++", "-std=c++17", *WARNINGS, "-fPIC", "-shared", str(DRIVER), "-o", str(library)],
    ]
    log = []
    for command in commands:
        build = subprocess.run(command, capture_output=True, text=True)
        log.append(" ".join(command) + "\n" + build.stdout + build.stderr)
        if build.returncode:
            (folder / "build.log").write_text("\n".join(log))
            raise SimulationError(f"the driver did not build:\n{build.stderr}")
    (folder / "build.log").write_text("\n".join(log))
    return library


def tally(outcomes, misses):
    """Lines to print, and the count of failures that the row judges.

    A listed miss that fails is printed with its reason and is not a failure. A listed miss that
    passes, or one that did not run, is a failure.
    """
    lines = []
    failures = 0
    ran = {outcome.case for outcome in outcomes}
    for outcome in outcomes:
        reason = misses.get(outcome.case)
        if reason is None and outcome.passed:
            lines.append(f"passed  {outcome.case}")
        elif reason is None:
            failures += 1
            lines.append(f"FAILED  {outcome.case}  {outcome.message.splitlines()[0]}")
        elif outcome.passed:
            failures += 1
            lines.append(f"FAILED  {outcome.case}  passed although listed as a miss ({reason})")
        else:
            lines.append(f"missed  {outcome.case}  {outcome.message.splitlines()[0]}  (listed: {reason})")
    for case in sorted(set(misses) - ran):
        failures += 1
        lines.append(f"FAILED  {case}  listed as a miss and not run")
    return lines, failures


def reset_test(folder):
    """Runs the Icarus reset test and returns the count of unknown output bits."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         str(ROOT / "rtl" / "pll_ctrl.sv"), str(ROOT / "tb" / "pll_ctrl_reset.sv")],
        capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise SimulationError(f"Icarus could not build the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode or not found:
        raise SimulationError(f"the reset test did not finish:\n{run.stdout}{run.stderr}")
    return int(found.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    parameters = Path(os.environ.get("HOYSEL_PARAMETERS", PARAMETERS))
    try:
        unknown = reset_test(folder / "reset")
        driver = build_driver(folder / "driver")
        outcomes, figures = run_cases(parameters, folder / "cases", driver=driver)
    except SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if not outcomes:
        print("logic: no case ran", file=sys.stderr)
        return 1

    print(f"parameters: {parameters.name}")
    lines, failures = tally(outcomes, MISSES)
    for outcome, line in zip(outcomes, lines):
        cycles = figures.get(outcome.case, {}).get(FIGURES.get(outcome.case))
        if cycles is not None and outcome.passed:
            line += f"  ({cycles} cycles to the lock flag)"
        print(line)
    for line in lines[len(outcomes):]:
        print(line)

    print(f"failures = {failures}")
    print(f"listed_misses = {sum(outcome.case in MISSES for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")
    print(f"unknown_outputs = {unknown}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_min = {sum(part.ru_utime + part.ru_stime for part in usage) / 60:.4g}")

    crashed = [outcome.case for outcome in outcomes if outcome.crashed]
    if crashed:
        print(f"logic: the bench crashed in {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
