#!/usr/bin/env python3

import os
import resource
import sys
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoysel.flow_reports import ReportError, figures, wait_for_flow  # noqa: E402

# make flow builds here, before signoff runs or beside it (make test), and this bench only reads what it left.
FLOW_WORK = ROOT / "build" / "flow"


def main():
    try:
        wait_for_flow()
        values = figures(Path(os.environ.get("HOYSEL_FLOW_WORK", FLOW_WORK)), ROOT)
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_min = {sum(part.ru_utime + part.ru_stime for part in usage) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
