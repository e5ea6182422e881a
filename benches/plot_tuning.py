#!/usr/bin/env python3
"""Tuning curves from the vco bench's band tables, one panel a corner."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_save  # noqa: E402
import vco_tuning  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def main(folder, output):
    tables = {corner: Path(folder, "spec", "vco", corner, "tuning.txt") for corner in CORNERS}
    missing = [str(table) for table in tables.values() if not table.is_file()]
    if missing:
        raise SystemExit(f"missing vco runs: {', '.join(missing)}; run `make benches` first")
    figure, axes = plt.subplots(1, 3, figsize=(8.0, 3.0), sharey=True)
    for axis, (corner, table) in zip(axes, tables.items()):
        points = vco_tuning.read_table(table)
        for code in sorted({p.code for p in points}):
            own = sorted((p for p in points if p.code == code), key=lambda p: p.vctrl)
            full = len(own) > 2
            axis.plot([p.vctrl for p in own], [p.frequency / 1e9 for p in own], ".-" if full else "-",
                      linewidth=0.9 if full else 0.4, markersize=3, color=plt.cm.viridis(code / 31),
                      label=f"code {code}" if full else None)
        axis.axhspan(4.99, 5.25, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=5, loc="upper right")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("NAPLO oscillator tuning over 0.3 V to vdd-0.3 V, vco bench (extracted tank); shaded: 4.99 to 5.25 GHz",
                    fontsize=8)
    figure.tight_layout()
    plot_save.save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py BENCH_FOLDER OUTPUT")
    main(*sys.argv[1:3])
