#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pushing.py   oscillator frequency against a 1 % supply step
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands
import measure
import spicerun

CODES   = (0, 16, 31)
STEP    = 0.01
GUESSES = {0: 0.55e9, 16: 1.4e9, 31: 2.05e9}

# The three supplies start from the same state and settle alike, so their
# difference needs fewer periods than the frequency itself. They also run
# with the same time step and windows, taken from a first run at the
# nominal supply, because the ring's frequency moves with the time step by
# about as much as a 1% supply step moves it. Margins are (time step, run
# length) factors on the guess.
COLD    = 24
WINDOW  = 6
FIRST   = (1.35, 0.72)
CLOSE   = (1.05, 0.93)


def main():
    corner = spicerun.Corner()
    includes = corner.includes()
    folder = corner.folder / "pushing"
    folder.mkdir(parents=True, exist_ok=True)

    # Fine input held at the nominal Vmid while the supply moves
    middle = bands.MID_SHARE * corner.vdd
    supplies = {"down": corner.vdd * (1 - STEP), "nominal": corner.vdd, "up": corner.vdd * (1 + STEP)}
    sweeps = {name: bands.Sweep(includes, folder, volts) for name, volts in supplies.items()}

    # Each run holds the three codes, each from cold
    def singles(guesses, margins):
        return [bands.Run([bands.Segment(f"code_{code}", code, middle, guesses[code])], *margins,
                          cold=COLD, window=WINDOW) for code in CODES]

    first = bands.Sweep(includes, folder, corner.vdd)
    first.measure_runs(singles(GUESSES, FIRST))
    probe = {code: first.found[f"code_{code}"] for code in CODES}
    runs = first.runs
    for name in ("nominal", "down", "up"):
        sweep = sweeps[name]
        sweep.runs = runs
        sweep.measure_runs(singles(probe, CLOSE))
        runs = sweep.runs

    figures = {}
    for code in CODES:
        found = {name: sweeps[name].found[f"code_{code}"] for name in supplies}
        steps = measure.pushing_steps(found["down"], found["nominal"], found["up"],
                                      supplies["down"], supplies["nominal"], supplies["up"])
        spicerun.note(f"pushing code {code}: {found['nominal'] / 1e9:.4f} GHz, "
                      f"step down {steps['down']:+.4f} %/%, step up {steps['up']:+.4f} %/%")
        for direction in ("down", "up"):
            figures[(code, direction)] = steps[direction]
            spicerun.figure("pushing_pct", abs(steps[direction]))

    (code, direction), value = measure.worst({key: value for key, value in figures.items()})
    cpu = first.cpu + sum(sweep.cpu for sweep in sweeps.values())
    retries = first.retries + sum(sweep.retries for sweep in sweeps.values())
    spicerun.note(f"pushing: worst {abs(value):.4f} %/% at code {code}, step {direction}")
    spicerun.note(f"pushing at {corner.name}: {runs} runs, {retries} retried, {cpu:.0f} s of CPU")


if __name__ == "__main__":
    spicerun.entry(main, "pushing", measure.MeasureError)
