"""Small PNG figures for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(log, settings, path, corner="tt"):
    """Phase error and fine code of the settling run, cycle by cycle."""
    refs = [entry["time"] for entry in log["ref"]]
    rows = []
    for entry in log["ckr"]:
        cycle = sum(time < entry["time"] for time in refs) - 3
        if cycle >= 0:
            rows.append((cycle, entry["e"] / 256, entry["fine"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, dpi=100)
    upper.step([row[0] for row in rows], [row[1] for row in rows], where="post")
    upper.axhline(0, color="gray", linewidth=0.5)
    upper.set_ylabel("phase error e (LSB)")
    lower.step([row[0] for row in rows], [row[2] for row in rows], where="post", color="tab:orange")
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle of the conversion")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"Settling run at {corner}, {settings.word * 250e6 / 1e9:.4g} GHz: transistor refrx and TDC, "
                    "fitted ring and divider, 8 LSB start error", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def phase_noise(frequencies, sources, path, corner, carrier_hz, total_s):
    """L(f) of each loop-shaped source and of their sum."""
    import numpy as np

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for name, density in sources.items():
        axis.semilogx(frequencies, 10 * np.log10(np.maximum(density, 1e-30) / 2), linewidth=1, label=name)
    total = sum(sources.values())
    axis.semilogx(frequencies, 10 * np.log10(total / 2), color="black", linewidth=2, label="total")
    axis.set_xlim(frequencies[0], frequencies[-1])
    axis.set_ylim(max(10 * np.log10(total.min() / 2) - 40, -200), 10 * np.log10(total.max() / 2) + 10)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Estimated phase noise by source at {corner}, {carrier_hz / 1e9:.4g} GHz, spread off: "
                   f"{total_s * 1e12:.2f} ps rms from 10 kHz to 100 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
