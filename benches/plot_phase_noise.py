#!/usr/bin/env python3
"""Closed-loop phase noise by source from the model bench's jitter budget at typical."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_save  # noqa: E402


def read_table(path):
    """Columns of phase_noise.csv by name: offset in Hz, the rest in dBc/Hz."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"missing {path}; run the model bench at tt first")
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    if names[0] != "offset_hz" or "total" not in names or "reference_assumed" not in names:
        raise SystemExit(f"{path.name}: not a phase noise table")
    try:
        values = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SystemExit(f"{path.name}: garbled line") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        raise SystemExit(f"{path.name}: rows of the wrong length")
    return {name: values[:, index] for index, name in enumerate(names)}


def main(table, output):
    columns = read_table(table)
    offsets = columns.pop("offset_hz")
    total = columns.pop("total")
    reference = columns.pop("reference_assumed")
    figure, axis = plt.subplots(figsize=(7.0, 4.2))
    order = sorted(columns, key=lambda name: -np.max(columns[name]))
    for index, name in enumerate(order):
        axis.semilogx(offsets, columns[name], linewidth=0.9, color=plt.cm.tab20(index % 20),
                      linestyle="-" if index < 6 else "-.", label=name.replace("_", " "))
    axis.semilogx(offsets, total, color="black", linewidth=1.8, label="total of the IP's sources")
    axis.semilogx(offsets, reference, color="0.5", linestyle="--", linewidth=1.2,
                  label="assumed 160 MHz crystal reference (not the IP's)")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_ylim(max(-190, np.floor(np.min(total) / 10) * 10 - 30), np.ceil(np.max(total) / 10) * 10 + 5)
    axis.set_xlabel("offset from 5.12 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    axis.set_title("NAPLO closed-loop phase noise by source at tt, model bench jitter budget\n"
                   "an estimate from charge kicks and .noise, schematic blocks with the extracted tank", fontsize=8)
    figure.tight_layout()
    plot_save.save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py PHASE_NOISE_CSV OUTPUT")
    main(*sys.argv[1:3])
