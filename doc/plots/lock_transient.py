import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def trajectory(source):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{source} holds no cycles")
    columns = {name: [float(row[name]) for row in rows]
               for name in ("cycle", "phase_error_ps", "vctrl_v")}
    model = [row.get("model_phase_error_ps") for row in rows]
    columns["model_phase_error_ps"] = [float(value) for value in model] if all(model) else None
    steps = [float(row.get("step_ps") or 0) for row in rows]
    first = next((index for index, step in enumerate(steps) if step), None)
    columns["step_cycle"] = columns["cycle"][first] if first is not None else None
    columns["step_ps"] = steps[first] if first is not None else 0.0
    return columns


def main(source, target, corner, large_source=None):
    runs = [trajectory(source)] + ([trajectory(large_source)] if large_source else [])
    small = runs[0]

    panels = 3 if large_source else 2
    figure, axes = plt.subplots(panels, 1, sharex=True, figsize=(6, 2 * panels + 0.5), dpi=100)
    top, bottom = axes[0], axes[-1]
    top.plot(small["cycle"], small["phase_error_ps"], ".-", markersize=3, linewidth=0.8)
    top.axhspan(-150, 150, color="tab:green", alpha=0.15, label="150 ps lock window")
    top.set_ylabel("fb - ref (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Transistor loop at {corner}, 100 MHz in, 800 MHz out (schematic)", fontsize=9)

    # STEP RESPONSES
    # The reference is delayed at the step, so the error jumps by minus the step and decays.
    if large_source:
        middle = axes[1]
        for run in runs:
            if run["step_cycle"] is None:
                continue
            shown = slice(max(run["cycle"].index(run["step_cycle"]) - 5, 0), None)
            cycles = run["cycle"][shown]
            line, = middle.plot(cycles, [error / run["step_ps"] for error in run["phase_error_ps"][shown]],
                                ".-", markersize=3, linewidth=0.8, label=f"{run['step_ps']:.0f} ps step")
            if run["model_phase_error_ps"]:
                middle.plot(cycles, [error / run["step_ps"] for error in run["model_phase_error_ps"][shown]],
                            "--", linewidth=0.8, color=line.get_color(), label="model")
        middle.set_ylabel("error / step")
        middle.set_ylim(-1.4, 0.6)
        middle.legend(loc="lower right", fontsize=8)

    for run in runs:
        label = f"{run['step_ps']:.0f} ps step" if run["step_cycle"] is not None else None
        bottom.plot(run["cycle"], run["vctrl_v"], linewidth=0.8, label=label)
        if run["step_cycle"] is not None:
            for axis in axes:
                axis.axvline(run["step_cycle"], color="grey", linewidth=0.5, linestyle=":")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle after the PFD's release")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: lock_transient.py LOCK_CSV PNG CORNER [STEP_LARGE_CSV]")
    main(*sys.argv[1:])
