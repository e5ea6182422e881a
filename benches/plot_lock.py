#!/usr/bin/env python3
"""Lock transient plot from a loop bench run folder: phase error and tuning voltage per reference cycle."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_save  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    # the plot is of the typical corner: a folder of several corners holds one run a corner
    found = sorted(path for path in folder.rglob("phase_error.csv") if path.parent.name == "tt")
    if not found:
        raise SystemExit(f"no phase_error.csv of corner tt under {folder}; run the loop bench at tt first")
    phase = np.loadtxt(found[0], delimiter=",", skiprows=1, ndmin=2)
    tuning = np.loadtxt(found[0].with_name("vctrl.csv"), delimiter=",", skiprows=1, ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, ".-", markersize=2, linewidth=0.8)
    judged = phase[-20:, 1].mean() * 1e12
    top.axhspan(judged - 20, judged + 20, color="0.92")
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(tuning[:, 0] * 1e6, tuning[:, 1], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after the first reference edge (us)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"NAPLO closed loop on transistors from a {phase[0, 1] * 1e12:.0f} ps step, typical (extracted tank)",
                  fontsize=9)
    figure.tight_layout()
    plot_save.save(figure, output, palette=False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
