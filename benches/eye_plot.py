#!/usr/bin/env python3
# ==============================================================================
# eye_plot.py: read eye at the slicer input against Vref
# ==============================================================================

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import measure                    # noqa: E402


def main(run, output):
    run = Path(run)
    summary = json.loads((run / "eye.json").read_text())
    ui = summary["ui"]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for burst in summary["bursts"]:
        wave = measure.read_wrdata(run / burst["file"])
        t, v = wave["time"], wave["v(dq_in)"] - wave["v(vref)"]
        start = burst["start"]
        stop = start + burst["bits"] * ui
        keep = (t >= start - 0.5 * ui) & (t <= stop)
        phase = ((t[keep] - start + 0.5 * ui) % (2 * ui)) - 0.5 * ui
        trace = np.concatenate(([0], (np.diff(phase) < 0).cumsum()))
        for index in np.unique(trace):
            part = trace == index
            axes.plot(1e12 * phase[part], v[keep][part], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(0.0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("Time in two UI (ps)")
    axes.set_ylabel("Slicer input less Vref (V)")
    axes.set_title(f"Read eye at {summary['corner']}, {summary['bits']} bits, slicer pair extracted: "
                   f"{summary['height_mv']:.0f} mV, {summary['width_ui']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: eye_plot.py RUN_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
