#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_noise.py   generates doc/phase_noise.png from a model run's budget.json
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {"ring": "ring devices", "sources": "ring sources", "dac": "band DAC", "gm": "gm",
          "mirror": "summing mirror", "bias": "bias", "pump": "pump", "resistor": "filter resistor",
          "reference": "reference (assumed)", "detector": "detector and divider (assumed)", "output": "output path"}


def main(run, output):
    record = json.loads((Path(run) / "budget.json").read_text())
    frequency = np.array(record["frequency_hz"])
    curves = record["dbc_per_hz"]
    if set(curves) != set(LABELS) or any(len(curve) != frequency.size for curve in curves.values()):
        raise SystemExit(f"{run}/budget.json: the sources or their lengths are not the budget's")
    details = record["details"]

    figure, axes = plt.subplots(figsize=(8.0, 4.0), dpi=110)
    total = 10 * np.log10(sum(10 ** (np.array(curve) / 10) for curve in curves.values()))
    axes.semilogx(frequency, total, color="black", linewidth=1.6, label=f"total, {record['total_ps']:.2f} ps")
    for name, label in LABELS.items():
        axes.semilogx(frequency, curves[name], linewidth=0.9,
                      label=f"{label}, {record['jitter_ps'][name]:.2f} ps")
    axes.axvspan(10e3, 25e6, color="tab:green", alpha=0.07)
    axes.set_xlim(1e3, 1e8)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {details['divide'] * 50e6 / 1e9:.1f} GHz, {details['corner']}, "
                   f"band {details['band']}, trim {details['trim']}\n"
                   f"estimate from the model bench (.noise and impulse sensitivity), cco {details['cco']}", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py BUDGET_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
