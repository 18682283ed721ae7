#!/usr/bin/env python3
"""The ring deck of signoff/vco.toml (benches/ring.sp: band 0 at the fast window edge, biased and
loaded as in pll_core) on Magic's extraction of the drawn ring and on the netlist with its fingers
joined (hoysel/fingers.py), which every other bench of the loop simulates. It prints both
frequencies and the joined netlist's error against Magic's, in percent."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoysel import spice  # noqa: E402

DECK = ROOT / "benches" / "ring.sp"
NETLISTS = {"magic": ROOT / "build" / "extracted" / "vco.spice",
            "joined": ROOT / "build" / "extracted" / "vco_fingers.spice"}
FIGURE = "band0_fast_mhz"


class BenchError(RuntimeError):
    """A deck that could not be built or read."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_minutes():
    """CPU minutes of this bench, its own and those of both simulators."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage) / 60


def ring_deck(header, netlist):
    """benches/ring.sp with the corner's header and one netlist of the ring included after its title."""
    title, *body = DECK.read_text().splitlines()
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"
    return text.replace("$ROOT", str(ROOT))


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not folder:
        log("fingers: run under the sign-off tool: SIGNOFF_HEADER or SIGNOFF_DIR not set")
        return 1
    missing = [str(path.relative_to(ROOT)) for path in NETLISTS.values() if not path.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing; run make extracted first")
    for path in NETLISTS.values():
        if not re.search(r"^\.subckt vco\s", path.read_text(), re.M):
            raise BenchError(f"{path.relative_to(ROOT)} holds no subcircuit vco")
    spice.limit_workers(2)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.run, Path(folder) / name, "ring", ring_deck(header, path))
                for name, path in NETLISTS.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    mhz = {name: run.value(FIGURE) for name, run in runs.items()}
    for name, run in runs.items():
        print(f"{name}_mhz = {mhz[name]:.6g}")
        log(f"{name}: {run.cpu_seconds:.1f} s of CPU")
    print(f"joined_error_pct = {100 * (mhz['joined'] / mhz['magic'] - 1):.4g}")
    print(f"bench_cpu_min = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, OSError) as error:
        log(f"fingers bench failed: {error}")
        sys.exit(1)
