#!/usr/bin/env python3
import os
import sys

# ngspice is built with OpenMP here, so its own rusage reports elapsed time in place of CPU time.
# A deck's control block calls this through `shell` instead, and it prints the CPU minutes of
# the ngspice process that called it, read from /proc.


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "bench_cpu_min"
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        with open(f"/proc/{pid}/comm") as handle:
            command = handle.read().strip()
        if command == "ngspice":
            ticks = int(fields[11]) + int(fields[12])  # utime and stime
            print(f"{name} = {ticks / os.sysconf('SC_CLK_TCK') / 60:.4f}", flush=True)
            return 0
        pid = int(fields[1])
    print("cpu_minutes: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
