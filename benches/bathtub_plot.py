#!/usr/bin/env python3
# ==============================================================================
# bathtub_plot.py: read bathtub from the link model
# ==============================================================================

import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

FLOOR = 1e-18


class TubError(ValueError):
    pass


HEADER = re.compile(r"^#.*rate (\d) Gb/s noise (\S+) V jitter (\S+) s; trained (\d+) ")


def read_tub(path):
    """Rows (phase_ui, code, errors, bits, estimate) and the header's figures from hs_link's bathtub file."""
    lines = Path(path).read_text().splitlines()
    match = HEADER.match(lines[0]) if lines else None
    if not match:
        raise TubError(f"{path}: no header with the rate, noise, jitter and trained code")
    try:
        noise, jitter = float(match[2]), float(match[3])
    except ValueError:
        raise TubError(f"{path}: noise or jitter is not a number") from None
    if not (math.isfinite(noise) and math.isfinite(jitter) and noise >= 0 and jitter >= 0):
        raise TubError(f"{path}: noise or jitter is not a finite, non-negative figure")
    header = {"rate": int(match[1]), "noise": noise, "jitter": jitter, "trained": int(match[4])}
    trained = header["trained"]

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise TubError(f"{path}:{number}: a row holds five numbers")
        try:
            phase, estimate = float(fields[0]), float(fields[4])
            code, errors, bits = (int(word) for word in fields[1:4])
        except ValueError:
            raise TubError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(phase) and 0.0 <= estimate <= 1.0 and 0 <= errors <= bits and bits > 0):
            raise TubError(f"{path}:{number}: values out of range")
        rows.append((phase, code, errors, bits, estimate))

    if len(rows) < 2:
        raise TubError(f"{path}: fewer than two phases")
    phases = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise TubError(f"{path}: phases must rise")
    if trained not in [row[1] for row in rows]:
        raise TubError(f"{path}: no row at the trained code {trained}")
    return rows, header


def main(tub_path, output, title):
    rows, header = read_tub(tub_path)
    trained = header["trained"]
    phase = np.array([row[0] for row in rows])
    errors = np.array([row[2] for row in rows])
    bits = np.array([row[3] for row in rows])
    estimate = np.array([row[4] for row in rows])
    chosen = next(row for row in rows if row[1] == trained)
    counted = errors > 0

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(phase, np.log10(np.maximum(estimate, FLOOR)), color="#4c72b0", lw=1.4, label="Gaussian estimate")
    axes.plot(phase[counted], np.log10(errors[counted] / bits[counted]), "o", color="#c44e52", ms=3.5,
              label=f"counted ({bits.max():,} bits a phase)")
    axes.axvline(chosen[0], color="black", lw=1.0, ls=":", label=f"trained (code {trained})")
    axes.axhline(-12, color="grey", lw=0.8, ls="--")
    axes.set_ylim(math.log10(FLOOR), 0)
    axes.set_xlabel("Sampling phase from the trained point (UI)")
    axes.set_ylabel("log10 BER")
    title += (f", estimate with {header['noise'] * 1e3:g} mV rms noise and {header['jitter'] * 1e12:g} ps rms"
              f" jitter at {header['rate']} Gb/s")
    axes.set_title("\n".join(textwrap.wrap(title, 80)), fontsize=7)
    axes.legend(loc="upper center", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: bathtub_plot.py TUB OUTPUT TITLE")
    try:
        main(*sys.argv[1:])
    except (OSError, TubError) as error:
        sys.exit(f"bathtub_plot.py: {error}")
