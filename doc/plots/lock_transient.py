import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, corner):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{source} holds no cycles")
    time = [float(row["time_ns"]) / 1e3 for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(time, error, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-150, 150, color="tab:green", alpha=0.15, label="150 ps lock window")
    top.set_ylabel("fb - ref (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Transistor loop at {corner}, 100 MHz in, 800 MHz out (schematic)", fontsize=9)
    bottom.plot(time, vctrl, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: lock_transient.py LOCK_CSV PNG CORNER")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
