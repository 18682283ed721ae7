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
FIGURES = {
    "cold_lock_50": "cold_lock_cycles",
    "cold_lock_100": "cold_lock_cycles",
    "relock_short_standby": "relock_cycles",
    "relock_long_standby": "relock_cycles",
    "band_override_locked": "relock_cycles",
    "band_override_cold": "cold_lock_cycles",
    "band_0_fast_edge": "cold_lock_cycles",
    "band_7_slow_edge": "cold_lock_cycles",
}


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
        outcomes, figures = run_cases(parameters, folder / "cases")
    except SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if not outcomes:
        print("logic: no case ran", file=sys.stderr)
        return 1

    print(f"parameters: {parameters.name}")
    for outcome in outcomes:
        cycles = figures.get(outcome.case, {}).get(FIGURES.get(outcome.case))
        line = f"{'passed' if outcome.passed else 'FAILED'}  {outcome.case}"
        if cycles is not None:
            line += f"  ({cycles} cycles to the lock flag)"
        if not outcome.passed:
            line += f"  {outcome.message.splitlines()[0]}"
        print(line)

    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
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
