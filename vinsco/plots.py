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
