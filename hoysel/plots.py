import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hoysel.figures import JITTER_BAND_HZ, output_phase_noise  # noqa: E402


def plot_transfers(transfers, path, title):
    """Jitter transfer of every band at each reference, from closed_loop_transfer results."""
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    references = sorted({transfer.ref_hz for transfer in transfers})
    for axis, ref_hz in zip(axes, references):
        for transfer in transfers:
            if transfer.ref_hz != ref_hz:
                continue
            frequency = np.geomspace(transfer.frequency_hz[0], ref_hz / 2, 200)
            gain = 20 * np.log10(np.abs(transfer.response(frequency)))
            axis.semilogx(100 * frequency / ref_hz, gain,
                          label=f"band {transfer.band}: {transfer.bandwidth_pct:.2f}%, {transfer.peaking_db:.2f} dB")
        axis.axhline(-3, color="grey", linewidth=0.5)
        axis.set_title(f"{ref_hz / 1e6:.0f} MHz reference")
        axis.set_xlabel("offset (% of fref)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("|H| (dB)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_jitter(parameters, band, transfer, path, title):
    """Output phase noise of each source and their sum, as L(f) in dBc/Hz."""
    frequency = np.geomspace(*JITTER_BAND_HZ, 400)
    densities = output_phase_noise(parameters, band, transfer, frequency)
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, density in densities.items():
        axis.semilogx(frequency, 10 * np.log10(density / 2), label=name)
    axis.semilogx(frequency, 10 * np.log10(sum(densities.values()) / 2), color="black", label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
