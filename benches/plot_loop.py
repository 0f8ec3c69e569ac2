#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loop.py   lock transient plot from the settling run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop
import measure


def main(run, output, vdd):
    run = Path(run)
    time, waves = measure.read_wrdata(run / "settling.txt", ["ref", "divclk", "vctrl", "excess"])
    references = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    divided = measure.crossings(time, waves["divclk"], vdd / 2, "rise")
    since = loop.FIRST_EDGE + (loop.RELEASE_CYCLE + 1) * loop.PERIOD
    times, errors = measure.phase_errors(references[references >= since], divided[divided >= since - loop.PERIOD])
    corner = run.parent.name

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    upper.plot(time * 1e6, waves["vctrl"], color="tab:blue", linewidth=0.7)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Settling run at {corner}: transistor detector, pump, filter, gm and bias,\n"
                    f"fitted oscillator and divider, N = {loop.LOCK_DIVIDE}, 1 ns step at "
                    f"{loop.STEP_AT * 1e6:.1f} us, schematic", fontsize=8)
    lower.plot(times * 1e6, errors * 1e12, marker=".", color="tab:red", linewidth=0.7)
    lower.axhspan(-100, 100, color="tab:green", alpha=0.12, label="100 ps")
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-1500, 1500)
    lower.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_loop.py LOOP_FOLDER OUTPUT.png VDD")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
