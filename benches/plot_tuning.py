#!/usr/bin/env python3
"""Tuning curves from the vco bench's run logs, one panel a corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^f_c(\d+)_v(\d)p(\d)_ghz = (\S+)$", re.M)
CORNERS = ("tt", "ss_hot", "ff_cold")


def curves(log):
    found = {}
    for code, whole, tenth, value in FIGURE.findall(log.read_text()):
        found.setdefault(int(code), {})[int(whole) + int(tenth) / 10] = float(value)
    if not found:
        raise SystemExit(f"{log}: no f_cCODE_vX_ghz figures")
    return found


def main(folder, output):
    logs = {corner: Path(folder, "spec", "vco", corner, "run.log") for corner in CORNERS}
    missing = [str(log) for log in logs.values() if not log.is_file()]
    if missing:
        raise SystemExit(f"missing vco runs: {', '.join(missing)}; run `make benches` first")
    figure, axes = plt.subplots(1, 3, figsize=(8.0, 3.0), sharey=True)
    for axis, (corner, log) in zip(axes, logs.items()):
        for code, points in sorted(curves(log).items()):
            voltages = sorted(points)
            axis.plot(voltages, [points[v] for v in voltages], ".-", linewidth=0.8, label=f"code {code}",
                      color=plt.cm.viridis(code / 31))
        axis.axhspan(4.99, 5.25, color="0.9")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=5, loc="upper right")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("NAPLO oscillator tuning, vco bench (schematic); shaded: 4.99 to 5.25 GHz", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
