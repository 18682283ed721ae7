import sys
from pathlib import Path

import matplotlib
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hoysel.figures import JITTER_BAND_HZ, closed_loop_transfer, output_phase_noise, searched_band  # noqa: E402
from hoysel.model import N  # noqa: E402
from hoysel.parameters import Parameters  # noqa: E402
from hoysel.phase_noise import log_interpolate, rms_jitter_ps  # noqa: E402
from hoysel.spice import parse_values  # noqa: E402

REF_HZ = 100e6
TOLERANCE = 0.02  # plotted total against the printed jitter_rms_ps
FREE_RUNNING_DB = 0.1  # parameter file against the printed free-running points
POINTS = 400
SOURCES = {"vco": "ring", "pump": "pump 1 into C1", "pump2": "pump 2 into vbp", "bias": "bias generator (vbn, vbp)"}
PRINTED_POINTS = {"vco_pn_10khz_dbc_hz": 1e4, "vco_pn_1mhz_dbc_hz": 1e6, "vco_pn_10mhz_dbc_hz": 1e7}


def free_running_dbc_hz(parameters, offsets_hz):
    levels = 10 ** (np.asarray(parameters.vco_phase_noise_dbc_hz) / 10)
    return 10 * np.log10(log_interpolate(parameters.noise_offset_hz, levels, offsets_hz))


def printed(log_path):
    values = parse_values(Path(log_path).read_text(errors="replace"))
    wanted = ["jitter_rms_ps", "searched_band_ref100"] + [f"jitter_{name}_ps" for name in SOURCES] \
        + list(PRINTED_POINTS)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SystemExit(f"{log_path} printed no {', '.join(missing)}")
    return values


def main(log_path, parameters_path, target):
    values = printed(log_path)
    parameters = Parameters.load(parameters_path)
    problems = []

    # SAME RUN CHECKS
    band = searched_band(parameters, N * REF_HZ)
    if band != int(values["searched_band_ref100"]):
        problems.append(f"the parameter file searches band {band}, the log band {values['searched_band_ref100']:g}")
    offsets = np.array(list(PRINTED_POINTS.values()))
    for (name, offset), level in zip(PRINTED_POINTS.items(), free_running_dbc_hz(parameters, offsets)):
        print(f"free-running ring at {offset:g} Hz: {level:.2f} dBc/Hz, printed {values[name]:.2f}")
        if abs(level - values[name]) > FREE_RUNNING_DB:
            problems.append(f"{name} differs by {level - values[name]:.2f} dB")

    # CLOSED-LOOP PROFILES
    transfer = closed_loop_transfer(parameters, REF_HZ, band)
    frequency = np.geomspace(*JITTER_BAND_HZ, POINTS)
    densities = output_phase_noise(parameters, band, transfer, frequency)
    total = sum(densities.values())
    carrier = N * REF_HZ
    rms = {name: rms_jitter_ps(frequency, density, carrier, *JITTER_BAND_HZ) for name, density in densities.items()}
    total_ps = rms_jitter_ps(frequency, total, carrier, *JITTER_BAND_HZ)
    for name, value in rms.items():
        print(f"{SOURCES[name]}: {value:.3f} ps, printed {values[f'jitter_{name}_ps']:.3f} ps")
    difference = total_ps / values["jitter_rms_ps"] - 1
    print(f"total: {total_ps:.3f} ps from {JITTER_BAND_HZ[0]:g} to {JITTER_BAND_HZ[1]:g} Hz, "
          f"printed jitter_rms_ps {values['jitter_rms_ps']:.3f} ps, {100 * difference:+.2f}%")
    if abs(difference) > TOLERANCE:
        problems.append(f"the plotted total is {100 * difference:+.2f}% off the printed jitter_rms_ps")

    # PLOT
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, density in densities.items():
        axis.semilogx(frequency, 10 * np.log10(np.maximum(density, 1e-300) / 2), linewidth=1.0,
                      label=f"{SOURCES[name]}, {rms[name]:.2f} ps")
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.4,
                  label=f"total, {total_ps:.2f} ps rms")
    axis.semilogx(frequency, free_running_dbc_hz(parameters, frequency), color="grey", linestyle=":", linewidth=1.0, label="ring free-running")
    axis.plot(offsets, [values[name] for name in PRINTED_POINTS], "o", color="grey", markersize=4,
              label="ring free-running, printed")
    axis.axvline(transfer.bandwidth_hz, color="grey", linewidth=0.5, linestyle="--")
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -180))
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Closed-loop phase noise by source, band {band}, {REF_HZ / 1e6:.0f} MHz reference",
                   fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)

    for problem in problems:
        print(f"phase_noise: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: phase_noise.py MODEL_LOG PARAMETERS PNG")
    sys.exit(main(*sys.argv[1:]))
