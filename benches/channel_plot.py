#!/usr/bin/env python3
# ==============================================================================
# channel_plot.py: channel insertion loss and impedance plot
# ==============================================================================

import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_check  # noqa: E402
import spice  # noqa: E402

LADDER      = spice.ROOT / "benches" / "reference" / "channel_ladder.spice"
PLOT_MAX_HZ = 4e9
MARK_HZ     = 1e9


def bare_z0(folder, channel):
    channel_check.simulate(folder, channel)
    band, s11, s21, s12, s22 = channel_check.s_parameters(channel_check.read_table(folder / "sparam.txt", 9))
    return band, np.abs(channel_check.image_impedance(s11, s21, s12, s22))


def plot(frequency, s21, band, z0, ladder_z0, path):
    shown = frequency <= PLOT_MAX_HZ
    gain_db = 20 * np.log10(np.abs(s21))
    mark_db = 20 * np.log10(abs(channel_check.s21_at(frequency, s21, MARK_HZ)))
    mark_z0 = channel_check.s21_at(band, z0, MARK_HZ)

    figure, (loss_axes, z0_axes) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)

    # insertion loss
    loss_axes.plot(frequency[shown] / 1e9, gain_db[shown], color="tab:blue")
    loss_axes.plot([MARK_HZ / 1e9], [mark_db], "o", color="tab:red")
    loss_axes.annotate(f"{mark_db:.2f} dB at 1 GHz", (MARK_HZ / 1e9, mark_db),
                       textcoords="offset points", xytext=(8, 6))
    loss_axes.set_ylabel("S21 (dB)")
    loss_axes.set_title("Channel, 40 ohm system, 200 fF at each end", fontsize=9)
    loss_axes.grid(True, alpha=0.4)

    # impedance of the bare channel
    z0_axes.plot(band / 1e9, z0, color="tab:blue", label="fitted channel")
    z0_axes.plot(band / 1e9, ladder_z0, color="tab:orange", label="reference ladder")
    z0_axes.legend(fontsize=8, loc="lower right")
    z0_axes.axhspan(channel_check.Z0_LOW_OHM, channel_check.Z0_HIGH_OHM, color="tab:green", alpha=0.12)
    z0_axes.plot([MARK_HZ / 1e9], [mark_z0], "o", color="tab:red")
    z0_axes.annotate(f"{mark_z0:.1f} ohm at 1 GHz", (MARK_HZ / 1e9, mark_z0),
                     textcoords="offset points", xytext=(8, 6))
    z0_axes.set_ylim(30, 50)
    z0_axes.set_xlim(0, PLOT_MAX_HZ / 1e9)
    z0_axes.set_xlabel("Frequency (GHz)")
    z0_axes.set_ylabel("|Z0| (ohm)")
    z0_axes.grid(True, alpha=0.4)

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    # 64 colours keep the committed image near 10 kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else spice.ROOT / "doc" / "img" / "channel_loss.png"
    folder = spice.ROOT / "build" / "channel"
    try:
        frequency, s21, *_ = channel_check.simulate(folder)
        band, z0 = bare_z0(folder, channel_check.CHANNEL)
        _, ladder_z0 = bare_z0(folder / "ladder", LADDER)
    except (spice.SpiceError, ValueError) as failure:
        print(f"channel_plot: {failure}", file=sys.stderr)
        return 2
    path.parent.mkdir(parents=True, exist_ok=True)
    plot(frequency, s21, band, z0, ladder_z0, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
