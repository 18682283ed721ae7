#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

# Nothing may be written outside the run folder.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulate import SimulationError, run_cases  # noqa: E402

COLD_BUDGET = 600
RELOCK_BUDGET = 200
CASES = [
    ("cold_lock_50", "cold_lock_cycles", COLD_BUDGET, 50),
    ("cold_lock_100", "cold_lock_cycles", COLD_BUDGET, 100),
    ("relock_short_standby", "relock_cycles", RELOCK_BUDGET, 100),
    ("relock_long_standby", "relock_cycles", RELOCK_BUDGET, 100),
    ("relock_short_standby_50", "relock_cycles", RELOCK_BUDGET, 50),
    ("relock_long_standby_50", "relock_cycles", RELOCK_BUDGET, 50),
]
REFERENCE_CASES = ["reference_stopped", "reference_short_loss", "reference_long_loss", "reference_lost_in_search"]


def reference_loss_failures(outcomes):
    """The lost-reference cases that failed. One that crashed or did not run is an error."""
    ran = {outcome.case: outcome for outcome in outcomes}
    missing = [name for name in REFERENCE_CASES if name not in ran]
    if missing:
        raise SimulationError(f"{', '.join(missing)} did not run")
    crashed = [name for name in REFERENCE_CASES if ran[name].crashed]
    if crashed:
        raise SimulationError(f"the bench crashed in {', '.join(crashed)}")
    return [ran[name] for name in REFERENCE_CASES if not ran[name].passed]


def main():
    parser = argparse.ArgumentParser(description="Lock and relock times of pll_ctrl around the loop model")
    parser.add_argument("--parameters", required=True, help="the corner's parameter file")
    parser.add_argument("--folder", required=True, help="folder for the simulation")
    arguments = parser.parse_args()

    names = [name for name, _, _, _ in CASES] + ["slow_reference"] + REFERENCE_CASES
    try:
        outcomes, figures = run_cases(arguments.parameters, arguments.folder, names)
    except SimulationError as error:
        print(f"acquire: {error}", file=sys.stderr)
        return 1
    results = {outcome.case: (outcome.passed, outcome.message) for outcome in outcomes}

    for name, figure, budget, reference_mhz in CASES:
        passed, message = results[name]
        cycles = figures.get(name, {}).get(figure)
        print(f"# {figure} below is from {name} at a {reference_mhz} MHz reference")
        if passed and cycles is not None:
            print(f"{figure} = {cycles}")
        else:
            # A failed lock reads over the budget, never as a missing line.
            print(f"{figure} = {budget + 1}")
            print(f"acquire: {name} failed: {message.splitlines()[0] if message else 'no figure'}",
                  file=sys.stderr)

    passed, message = results["slow_reference"]
    reference = figures.get("slow_reference", {}).get("ref_hz")
    named = f"{reference / 1e6:.2f} MHz" if reference else "unrecorded"
    print(f"# slow_reference_failure below is from slow_reference at a {named} reference")
    print(f"slow_reference_failure = {int(passed)}")
    if not passed:
        print(f"acquire: slow_reference failed: {message.splitlines()[0]}", file=sys.stderr)
    crashed = [outcome.case for outcome in outcomes if outcome.crashed]
    if crashed:
        print(f"acquire: the bench crashed in {', '.join(crashed)}", file=sys.stderr)
        return 1

    try:
        failed = reference_loss_failures(outcomes)
    except SimulationError as error:
        print(f"acquire: {error}", file=sys.stderr)
        return 1
    for outcome in failed:
        print(f"acquire: {outcome.case} failed: {outcome.message.splitlines()[0]}", file=sys.stderr)
    print(f"# reference_loss_failures below counts {', '.join(REFERENCE_CASES)} at a 100 MHz reference")
    print(f"reference_loss_failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
