#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pushing.py   oscillator frequency against a 1 % supply step
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands
import measure
import spicerun

CODES   = (0, 16, 31)
STEP    = 0.01
GUESSES = {0: 0.55e9, 16: 1.4e9, 31: 2.05e9}

# Windows, in periods of the code being measured. From a cold start the
# ring settles with a time constant of about nine of its own periods at every
# code, from up to 6% high, and the three supplies do not settle alike: at ss
# and -40 C on a 4.6 ps step code 16's step down read 0.114 %/% from the
# 24th period and 0.051 %/% from the 64th, within 0.004 %/% of the 96th. The
# supplies are measured from the 64th period. The first run only sets their
# time step and length, so it is measured from the 24th.
PROBE   = 24
COLD    = 64
WINDOW  = 6

# The three supplies run with the same time step and windows, taken from the
# first run at the nominal supply, because the ring's frequency moves with
# the time step by about as much as a 1% supply step moves it. That error
# also differs between the supplies, so their step holds POINTS points a
# period: at ss and -40 C, 50 points read code 16's steps as +0.007 and
# +0.076 %/%, where 100 and 200 points agreed within 0.001 %/% on +0.051 and
# +0.049 %/%. The step is also held to LONGEST, because the output's edges take
# about 70 ps whatever the code: at tt and -40 C code 0's step up read
# 0.094 %/% on a 20 ps step and 0.085 and 0.084 %/% on 10 and 5 ps. The
# bench takes 20 ps to hold its CPU, which leaves code 0 about 0.01 %/% off.
# Margins are (time step, run length) factors on the guess.
POINTS  = 100
LONGEST = 20e-12
FIRST   = (1.35, 0.72)
CLOSE   = (1.05, 0.93)


def code_runs(guesses, margins, cold, middle, points):
    """One run a code, each from cold with points a period of its guess, at most LONGEST apart."""
    runs = []
    for code in CODES:
        guess = guesses.get(code) if isinstance(guesses, dict) else None
        if isinstance(guess, bool) or not isinstance(guess, (int, float)) or not math.isfinite(guess) or guess <= 0:
            raise measure.MeasureError(f"code {code} needs a positive frequency guess, not {guess!r}")
        run = bands.Run([bands.Segment(f"code_{code}", code, middle, guess)], *margins, cold=cold, window=WINDOW)
        run.pinned = min(1 / (points * margins[0] * guess), LONGEST)
        runs.append(run)
    return runs


def main():
    corner = spicerun.Corner()
    includes = corner.includes()
    folder = corner.folder / "pushing"
    folder.mkdir(parents=True, exist_ok=True)

    # Fine input held at the nominal Vmid while the supply moves
    middle = bands.MID_SHARE * corner.vdd
    supplies = {"down": corner.vdd * (1 - STEP), "nominal": corner.vdd, "up": corner.vdd * (1 + STEP)}
    sweeps = {name: bands.Sweep(includes, folder, volts) for name, volts in supplies.items()}

    # Each process holds the three codes, each from cold
    first = bands.Sweep(includes, folder, corner.vdd)
    first.measure_runs(code_runs(GUESSES, FIRST, PROBE, middle, bands.POINTS))
    probe = {code: first.found[f"code_{code}"] for code in CODES}
    runs = first.runs
    for name in ("nominal", "down", "up"):
        sweep = sweeps[name]
        sweep.runs = runs
        sweep.measure_runs(code_runs(probe, CLOSE, COLD, middle, POINTS))
        runs = sweep.runs

    # A retried code would run on another step than its other supplies
    for name, sweep in sweeps.items():
        if sweep.retries:
            raise measure.MeasureError(f"{sweep.retries} codes retried at the {name} supply, "
                                       f"off the time step of the other supplies")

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
