"""Whether a loop bench run under `signoff sim` locked, read from what the run left behind."""

import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HOLD_FIGURE = "hold_phase_ps"
HOLD_RUNS = 2                   # the loop bench's stepped deck and its twin
LOCK_ROWS = ("lock_typical", "lock_corners")
SHOWN = ("hold_phase_ps", "initial_phase_ps", "settle_cycles", "band_code", "start_vctrl_v",
         "out_mhz", "analog_mw", "step_error_pct", "step_peak_pct", "acquisition_rms_ps",
         "stepped_deck_cpu_min", "twin_deck_cpu_min", "fit_cpu_min", "loop_cpu_min")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


@dataclass
class LockResult:
    locked: bool
    reasons: list = field(default_factory=list)
    figures: list = field(default_factory=list)     # (name, text) in the order printed


def figures_of(log_text):
    """Every `name = value` line of a bench log, value kept as text."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def lock_limit(limits_text):
    """The largest hold phase error that the lock rows allow, in ps."""
    limits = tomllib.loads(limits_text)
    bounds = {row["name"]: row.get("max") for row in limits.get("spec", []) if row.get("name") in LOCK_ROWS}
    if set(bounds) != set(LOCK_ROWS) or any(bound is None for bound in bounds.values()):
        raise ValueError("the limits file lacks a max on lock_typical or lock_corners")
    return min(float(bound) for bound in bounds.values())


def decide(log_text, values_text, corner, limit_ps):
    """Locked exactly when the bench printed every run's hold phase error within the limit.

    The bench's log is the authority on what was printed, because the sign-off tool may drop
    the figures of a bench that fails on a later part (the model comparison). values.csv must
    still be readable, and any lock row it holds at this corner must agree.
    """
    result = LockResult(locked=False)
    figures = figures_of(log_text)
    result.figures = [(name, text) for name, text in figures if name in SHOWN]

    holds = [text for name, text in figures if name == HOLD_FIGURE]
    if len(holds) != HOLD_RUNS:
        result.reasons.append(f"{len(holds)} {HOLD_FIGURE} figures printed, {HOLD_RUNS} expected")
    for text in holds:
        value = number(text)
        if value is None:
            result.reasons.append(f"{HOLD_FIGURE} = {text!r} is not a number")
        elif not 0 <= value <= limit_ps:
            result.reasons.append(f"{HOLD_FIGURE} = {value:g} ps is beyond {limit_ps:g} ps")

    try:
        reader = csv.DictReader(io.StringIO(values_text))
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError("no row, where and value columns")
        for record in reader:
            if record.get("row") in LOCK_ROWS and record.get("where") == corner:
                value = number(record.get("value") or "")
                if value is None or not 0 <= value <= limit_ps:
                    result.reasons.append(f"values.csv gives {record['row']} = {record.get('value')!r} at {corner}")
    except (csv.Error, ValueError) as error:
        result.reasons.append(f"values.csv can't be read: {error}")

    result.locked = not result.reasons
    return result


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        return None


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m hoysel.lock_result RUN_FOLDER CORNER LIMITS_TOML", file=sys.stderr)
        return 2
    run_folder, corner, limits_file = Path(argv[1]), argv[2], argv[3]
    limit = lock_limit(Path(limits_file).read_text())
    log_file = run_folder / "spec" / "loop" / corner / "command.log"
    values_file = run_folder / "spec" / "values.csv"
    log_text, values_text = read(log_file), read(values_file)
    if log_text is None or values_text is None:
        missing = log_file if log_text is None else values_file
        print(f"NOT LOCKED at {corner}: {missing} is missing")
        return 1

    result = decide(log_text, values_text, corner, limit)
    print(f"Loop bench at {corner} ({log_file}):")
    for name, text in result.figures:
        print(f"  {name} = {text}")
    if result.locked:
        print(f"LOCKED at {corner}: every {HOLD_FIGURE} within {limit:g} ps")
        return 0
    print(f"NOT LOCKED at {corner}: " + "; ".join(result.reasons))
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
