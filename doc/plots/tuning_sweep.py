#!/usr/bin/env python3
import csv
import io
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hoysel import spice  # noqa: E402
from hoysel.measure import MeasurementError  # noqa: E402
from model import cpu_minutes  # noqa: E402
from blocks import Blocks  # noqa: E402
from blocks.base import CLAMP_FLOOR, WINDOW_MARGIN, BenchError, Context, log  # noqa: E402
from blocks.ring import Ring, pilot_stop  # noqa: E402
from hoysel.parameters import BANDS  # noqa: E402

WINDOW_LEVELS = 8  # from the fast window edge to the slow one, the clamp floor added below them
TABLE = "tuning.csv"


def grid(vdd):
    levels = [CLAMP_FLOOR] + list(np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, WINDOW_LEVELS))
    return [round(float(level), 4) for level in levels]


def stage(blocks, title, conditions, tag):
    """Runs one stage of ring conditions and returns the reason it failed, or None."""
    log(f"{title}: {len(conditions)} ring points")
    before = sum(run.cpu_seconds for run in blocks.runs)
    begin = time.time()
    try:
        blocks.run_rings(tag, conditions)
        reason = None
    except (BenchError, spice.SpiceError, MeasurementError) as error:
        reason = str(error).replace("\n", " ")
        log(f"{title} failed: {reason}")
    spent = sum(run.cpu_seconds for run in blocks.runs) - before
    log(f"{title}: {spent / 60:.2f} CPU minutes, {(time.time() - begin) / 60:.2f} minutes of wall time")
    return reason


def main():
    context = Context.from_environment()
    blocks = Blocks(context)
    levels = grid(context.vdd)
    log(f"tuning sweep at {context.corner}, vdd {context.vdd} V: vctrl " + " ".join(f"{level:g}" for level in levels))

    # PILOTS OF THE END BANDS
    pilots = [Ring(f"pilot_b{band}_{index}", band, level, pilot=True)
              for band in (0, BANDS - 1) for index, level in enumerate(levels)]
    for pilot in pilots:
        pilot.pilot_stop = pilot_stop(pilot.band, pilot.vctrl, context.vdd)
    stage(blocks, "pilots of bands 0 and 7", pilots, "pilot")
    fastest = [pilot.result["hz"] if pilot.result else None for pilot in pilots[:len(levels)]]
    slowest = [pilot.result["hz"] if pilot.result else None for pilot in pilots[len(levels):]]

    # EVERY BAND
    rows = []
    for band in range(BANDS):
        points, missing = [], []
        for index, level in enumerate(levels):
            if fastest[index] is None or slowest[index] is None:
                missing.append((level, "no pilot frequency at this level"))
                continue
            spread = (fastest[index] / slowest[index] - 1.0) / (BANDS - 1)
            points.append(Ring(f"b{band}_{index}", band, level, guess_hz=fastest[index] / (1.0 + spread * band)))
        reason = stage(blocks, f"band {band}", points, f"band{band}_") if points else None
        for point in points:
            if point.result is not None:
                rows.append((band, point.vctrl, f"{point.result['hz'] / 1e6:.2f}"))
            else:
                rows.append((band, point.vctrl, f"failed: {reason or 'no frequency'}"))
        rows += [(band, level, f"failed: {why}") for level, why in missing]
        measured = [f"{point.result['hz'] / 1e6:.1f}" if point.result else "-" for point in points]
        log(f"band {band}: " + " ".join(measured) + " MHz")

    rows.sort(key=lambda row: (row[0], row[1]))
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["band", "vctrl_v", "mhz"])
    writer.writerows([band, f"{level:.4f}", value] for band, level, value in rows)
    (context.folder / TABLE).write_text(text.getvalue())

    failures = sum(1 for row in rows if row[2].startswith("failed"))
    print(f"tuning_points = {len(rows)}")
    print(f"tuning_failures = {failures}")
    print(f"bench_cpu_min = {cpu_minutes():.4g}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, MeasurementError, OSError, KeyError) as error:
        log(f"tuning sweep failed: {error}")
        sys.exit(1)
