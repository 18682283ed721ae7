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

    # Each rise of the step_ps column is one reference step, of that size
    delays = [float(row.get("step_ps") or 0) for row in rows]
    columns["steps"] = [(int(columns["cycle"][index]), delays[index] - (delays[index - 1] if index else 0.0))
                        for index in range(len(rows)) if delays[index] != (delays[index - 1] if index else 0.0)]
    return columns


def main(source, target, corner, origin, twin_source=None):
    stepped = trajectory(source)
    twin = trajectory(twin_source) if twin_source else None

    panels = 3 if twin else 2
    figure, axes = plt.subplots(panels, 1, sharex=True, figsize=(6, 2 * panels + 0.5), dpi=100)
    top, bottom = axes[0], axes[-1]
    top.plot(stepped["cycle"], stepped["phase_error_ps"], ".-", markersize=3, linewidth=0.8)
    top.axhspan(-150, 150, color="tab:green", alpha=0.15, label="150 ps lock window")
    top.set_ylabel("fb - ref (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"{origin} at {corner}, 100 MHz in, 800 MHz out", fontsize=9)

    # STEP RESPONSES
    # Stepped less twin, scaled by each step. The reference is delayed at the step, so the
    # response jumps to minus one and decays.
    if twin:
        middle = axes[1]
        starts = [cycle for cycle, _ in stepped["steps"]] + [int(stepped["cycle"][-1]) + 1]
        for (cycle, size), end in zip(stepped["steps"], starts[1:]):
            shown = [index for index, value in enumerate(stepped["cycle"]) if cycle <= value < end]
            cycles = [stepped["cycle"][index] for index in shown]
            response = [(stepped["phase_error_ps"][index] - twin["phase_error_ps"][index]) / size
                        for index in shown]
            line, = middle.plot(cycles, response, ".-", markersize=3, linewidth=0.8, label=f"{size:.0f} ps step")
            if stepped["model_phase_error_ps"] and twin["model_phase_error_ps"]:
                model = [(stepped["model_phase_error_ps"][index] - twin["model_phase_error_ps"][index]) / size
                         for index in shown]
                middle.plot(cycles, model, "--", linewidth=0.8, color=line.get_color(), label="model")
        middle.set_ylabel("response / step")
        middle.set_ylim(-1.4, 0.6)
        middle.legend(loc="lower right", fontsize=8)

    bottom.plot(stepped["cycle"], stepped["vctrl_v"], linewidth=0.8, label="stepped")
    if twin:
        bottom.plot(twin["cycle"], twin["vctrl_v"], linewidth=0.8, label="twin")
        bottom.legend(loc="lower right", fontsize=8)
    for cycle, _ in stepped["steps"]:
        for axis in axes:
            axis.axvline(cycle, color="grey", linewidth=0.5, linestyle=":")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle after the PFD's release")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        raise SystemExit("usage: lock_transient.py LOCK_CSV PNG CORNER SOURCE [TWIN_CSV]")
    main(*sys.argv[1:])
