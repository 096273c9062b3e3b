#!/usr/bin/env python3
# ==============================================================================
# pass_map_plot.py: training pass map, Vref against delay
# ==============================================================================

import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402


def read_map(path):
    """(vref, delay, shift) rows and the chosen (vref, delay) from hs_link's map file."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#") or "chosen" not in lines[0]:
        raise ValueError(f"{path}: no header with the chosen codes")
    chosen = tuple(int(word) for word in lines[0].split("chosen")[1].split())
    rows = np.array([[int(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise ValueError(f"{path}: rows must hold three whole numbers")
    return rows, chosen


def main(map_path, output, title):
    rows, (vref, delay) = read_map(map_path)
    codes = sorted(set(rows[:, 0]))
    image = np.full((len(codes), 256), np.nan)
    for row, code, shift in rows:
        image[codes.index(row), code] = 3 - shift if shift >= 0 else np.nan

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    colours = matplotlib.colors.ListedColormap(["#4c72b0", "#55a868", "#c44e52", "#8172b2"])
    shown = axes.imshow(image, origin="lower", aspect="auto", cmap=colours, vmin=-0.5, vmax=3.5,
                        extent=(-0.5, 255.5, codes[0] - 0.5, codes[-1] + 0.5), interpolation="nearest")
    axes.plot([delay], [vref], marker="x", color="black", markersize=9, mew=2, label="chosen")
    bar = figure.colorbar(shown, ticks=[0, 1, 2, 3])
    bar.set_label("UI offset of the passing burst")
    axes.set_xlabel("RX delay code")
    axes.set_ylabel("Vref code")
    axes.set_title("\n".join(textwrap.wrap(title, 72)), fontsize=7)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: pass_map_plot.py MAP OUTPUT TITLE")
    main(*sys.argv[1:])
