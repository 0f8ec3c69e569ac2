#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_bands.py   tuning-curve plot from a bands run
# ---------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(run, output):
    table = Path(run) / "bands.csv"
    with open(table) as file:
        rows = list(csv.DictReader(file))
    if len(rows) != 32:
        raise SystemExit(f"{table}: {len(rows)} band rows, 32 expected")

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for row in rows:
        values = [float(row[key]) / 1e9 for key in ("low_hz", "high_hz")]
        axes.plot([0.50, 1.20], values, color="tab:blue", linewidth=0.8)
    axes.axhspan(0.8, 1.2, color="tab:green", alpha=0.12, label="output range")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Band tuning curves, {Path(run).name}, extracted cco", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_bands.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
