#!/usr/bin/env python3
# ==============================================================================
# channel_plot.py: channel insertion loss plot
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_check  # noqa: E402
import spice  # noqa: E402

PLOT_MAX_HZ = 4e9
MARK_HZ     = 1e9


def plot(frequency, s21, path):
    shown = frequency <= PLOT_MAX_HZ
    gain_db = 20 * np.log10(np.abs(s21))
    mark_db = 20 * np.log10(abs(channel_check.s21_at(frequency, s21, MARK_HZ)))

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(frequency[shown] / 1e9, gain_db[shown], color="tab:blue")
    axes.plot([MARK_HZ / 1e9], [mark_db], "o", color="tab:red")
    axes.annotate(f"{mark_db:.2f} dB at 1 GHz", (MARK_HZ / 1e9, mark_db),
                  textcoords="offset points", xytext=(8, 6))
    axes.set_xlim(0, PLOT_MAX_HZ / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("Channel, 40 ohm system, 200 fF at each end", fontsize=9)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else spice.ROOT / "doc" / "img" / "channel_loss.png"
    try:
        frequency, s21, *_ = channel_check.simulate(spice.ROOT / "build" / "channel")
    except (spice.SpiceError, ValueError) as failure:
        print(f"channel_plot: {failure}", file=sys.stderr)
        return 2
    path.parent.mkdir(parents=True, exist_ok=True)
    plot(frequency, s21, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
