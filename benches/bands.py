#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bands.py   oscillator tuning curves over every band code
# ---------------------------------------------------------------------------
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

CODES       = range(32)
FINE_LOW    = 0.50
FINE_HIGH   = 1.20
MID_SHARE   = 0.85 / 1.80
DRIFT_CODES = (0, 16, 31)
ENDS        = (-40.0, 125.0)

# Windows, in periods of the segment being measured. After a step the ring
# settles with a time constant of about SETTLE periods, so each segment skips
# enough of them to bring the step within TOLERANCE.
COLD_SKIP   = 16
COLD_SPARE  = 14      # the first periods run above what the buffer can pass
SETTLE      = 4.5
TOLERANCE   = 0.008
FEWEST      = 6
WINDOW      = 3

# Time step and run shape
POINTS      = 50
SPREAD      = 1.5
SEGMENTS    = 16
EDGE        = 100e-12
START       = 0.2e-9
DRIVE       = "1k"

# Margins on a guess, (time step, segment length)
WIDE        = (1.4, 0.7)
SECOND      = (1.15, 0.85)
NARROW      = (1.04, 0.93)
RETRY       = (1.3, 0.7)
DRIFT       = (1.15, 0.82)

# Starting guesses. Later guesses come from the segments measured before them.
GUESSES       = {"mid_0": 0.55e9, "mid_31": 2.0e9}
DRIFT_GUESSES = {0: 0.55e9, 16: 1.4e9, 31: 2.05e9}
LOW_FROM_MID  = (0.8, 0.11)
HIGH_FROM_MID = (1.04, -0.016)


@dataclass
class Segment:
    label: str
    code: int
    volts: float
    guess: float


@dataclass
class Run:
    segments: list
    fast: float
    slow: float
    cold: int = COLD_SKIP
    window: int = WINDOW

    def skips(self):
        counts = [self.cold]
        for before, after in zip(self.segments, self.segments[1:]):
            jump = abs(after.guess / before.guess - 1)
            counts.append(min(self.cold, max(FEWEST, math.ceil(SETTLE * math.log(max(jump, TOLERANCE) / TOLERANCE)))))
        return counts

    def step(self):
        return 1 / (POINTS * self.fast * max(segment.guess for segment in self.segments))

    def switches(self):
        """Times at which each segment's code and fine input take over, and the stop time."""
        times, now = [], START + EDGE
        for skip, segment in zip(self.skips(), self.segments):
            times.append(now)
            now += (skip + self.window + 1 + (COLD_SPARE if not times[:-1] else 0)) / (self.slow * segment.guess)
        return times, now


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def staircase(levels, times):
    """PWL points holding levels[k] from times[k], with EDGE ramps between them."""
    points = [0.0, levels[0]]
    for k in range(1, len(levels)):
        points += [times[k], levels[k - 1], times[k] + EDGE, levels[k]]
    return " ".join(f"{value:.9g}" for value in points)


def deck(includes, runs, vdd):
    """One ngspice process, one tran a run, each written to runN.txt."""
    control = []
    for number, run in enumerate(runs):
        times, stop = run.switches()
        control.append(f"alter @vctrl[pwl] = [ {staircase([s.volts for s in run.segments], times)} ]")
        for bit in range(5):
            levels = [vdd * (segment.code >> bit & 1) for segment in run.segments]
            control.append(f"alter @vb{bit}[pwl] = [ {staircase(levels, times)} ]")
        control += [f"tran {run.step():.4g} {stop:.4g} 0 {run.step():.4g}", f"wrdata run{number}.txt v(fout)"]

    codes = "\n".join(f"vb{bit}     bd{bit}     0 pwl(0 0 1 0)\nrb{bit}     bd{bit}     band{bit} {DRIVE}"
                      for bit in range(5))
    return f"""bands: cco with its own bias and gm, codes stepped within each run
{includes}
.option method=trap

* supplies, enable and fine input
vdd     VDD     0 {vdd}
ven     end     0 pwl(0 0 {START} 0 {START + EDGE} {vdd})
ren     end     en {DRIVE}
vengm   engm    0 {vdd}
vcharge charge  0 0
vctrl   vctrl   0 pwl(0 0.85 1 0.85)

* band code through the logic's drive
{codes}

* oscillator path
xbias   VDD 0 ib_cco ib_gm ib_buf bias
xgm     VDD 0 engm vctrl ib_gm ifine gm
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xbuf    VDD 0 osc fout fdiv outbuf

* next stages
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdiv    VDD 0 VDD fdiv 0 VDD half modout div23_first
cload   fout 0 100f
chalf   half 0 5f

.control
set wr_singlescale
{chr(10).join(control)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def estimate(segment, time, wave, level, begin, end):
    """A new guess for a segment that held too few periods or too few steps a cycle."""
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[(edges >= begin) & (edges < end)]
    hertz = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else segment.guess / 2
    return Segment(segment.label, segment.code, segment.volts, hertz)


def simulate(includes, run, folder, name, vdd):
    """{label: Hz} of the run's segments that passed their checks, new guesses for the rest, CPU s."""
    _, cpu = spicerun.run(deck(includes, [run], vdd), folder, name)
    time, waves = measure.read_wrdata(folder / "run0.txt", ["fout"])
    times, stop = run.switches()
    found, again = {}, []
    for segment, skip, begin, end in zip(run.segments, run.skips(), [0.0] + times[1:], times[1:] + [stop]):
        try:
            hertz = measure.settled_frequency(time, waves["fout"], vdd / 2, begin, end, skip, run.window)
        except measure.MeasureError as error:
            spicerun.note(f"{name} {segment.label}: {error}, retried")
            again.append(estimate(segment, time, waves["fout"], vdd / 2, begin, end))
            continue
        if hertz * run.step() * POINTS > 1:
            spicerun.note(f"{name} {segment.label}: {hertz / 1e9:.4g} GHz needs a shorter step, retried")
            again.append(Segment(segment.label, segment.code, segment.volts, hertz))
            continue
        found[segment.label] = hertz
    return found, again, cpu


class Sweep:
    """Segments measured in order, each run's guesses drawn from the ones before it."""

    def __init__(self, includes, folder, vdd):
        self.includes, self.folder, self.vdd = includes, folder, vdd
        self.found, self.cpu, self.runs, self.retries = {}, 0.0, 0, 0

    def measure(self, run):
        self.runs += 1
        found, again, cpu = simulate(self.includes, run, self.folder, f"run{self.runs}", self.vdd)
        self.cpu += cpu
        for segment in again:
            self.runs += 1
            self.retries += 1
            retry = Run([segment], *RETRY, cold=run.cold, window=run.window)
            more, still, cpu = simulate(self.includes, retry, self.folder, f"run{self.runs}", self.vdd)
            self.cpu += cpu
            if still:
                raise measure.MeasureError(f"{segment.label}: no settled frequency after a retry")
            found.update(more)
        self.found.update(found)
        return found

    def staircase(self, first, jump, stride, labels):
        """first (label, code, volts, guess) alone, then labels stepped in order.

        The first follower is guessed as jump times the first segment and
        each one after it stride times the first segment further on. From
        then on guesses extend the last two measured frequencies linearly.
        """
        label, code, volts, guess = first
        self.measure(Run([Segment(label, code, volts, guess)], *WIDE))
        history = [self.found[label]]
        pending = list(labels)
        start, difference, limit, margins = history[0] * jump, history[0] * stride, 3, SECOND
        while pending:
            segments = []
            while pending and len(segments) < limit:
                guess = start + len(segments) * difference
                if segments and max(guess, segments[0].guess) / min(guess, segments[0].guess) > SPREAD:
                    break
                label, code, volts = pending.pop(0)
                segments.append(Segment(label, code, volts, guess))
            found = self.measure(Run(segments, *margins))
            history += [found[segment.label] for segment in segments]
            difference = history[-1] - history[-2]
            start, limit, margins = history[-1] + difference, SEGMENTS, NARROW


def header_at(corner, temp):
    """The corner's header with its temperature replaced."""
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", corner.header.read_text(), flags=re.M)
    if count != 1:
        raise spicerun.SimulationError(f"{corner.header} holds {count} .temp lines, expected one")
    path = corner.folder / f"header_{temp:g}.spice"
    path.write_text(text)
    return f'.include "{path}"\n.include "{corner.netlist}"'


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    corner = spicerun.Corner()
    vdd = corner.vdd
    middle = MID_SHARE * vdd
    folder = corner.folder / "bands"
    folder.mkdir(parents=True, exist_ok=True)
    sweep = Sweep(corner.includes(), folder, vdd)

    # Low ends rising from band 0, high ends falling from band 31
    sweep.staircase(("mid_0", 0, middle, GUESSES["mid_0"]), *LOW_FROM_MID,
                    [(f"low_{code}", code, FINE_LOW) for code in CODES])
    sweep.staircase(("mid_31", 31, middle, GUESSES["mid_31"]), *HIGH_FROM_MID,
                    [(f"high_{code}", code, FINE_HIGH) for code in reversed(CODES)])
    found = sweep.found

    low = [found[f"low_{code}"] for code in CODES]
    high = [found[f"high_{code}"] for code in CODES]
    with open(corner.folder / "bands.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "low_hz", "high_hz"])
        for code in CODES:
            writer.writerow([code, low[code], high[code]])

    spicerun.figure("fmin_ghz", low[0] / 1e9)
    spicerun.figure("fmax_ghz", high[-1] / 1e9)
    spicerun.figure("fmin_mid_ghz", found["mid_0"] / 1e9)
    spicerun.figure("fmax_mid_ghz", found["mid_31"] / 1e9)
    for share in measure.band_overlap(low, high):
        spicerun.figure("overlap_min", share)
    spicerun.figure("kv_mhz_v", measure.tuning_gain(low[16], high[16], FINE_LOW, FINE_HIGH) / 1e6)
    spicerun.figure("step_mhz", (low[20] - low[12]) / 8 / 1e6)

    spicerun.note(f"bands at {corner.name}: {sweep.runs} runs, {sweep.retries} retried, {sweep.cpu:.0f} s of CPU")


def drift():
    """Frequency at fixed codes and Vmid here and at the other temperature end."""
    corner = spicerun.Corner()
    if corner.temp not in ENDS:
        raise spicerun.SimulationError(f"drift runs at a temperature end, not at {corner.temp:g} C")
    vdd = corner.vdd
    middle = MID_SHARE * vdd
    folder = corner.folder / "drift"
    folder.mkdir(parents=True, exist_ok=True)

    here = Sweep(corner.includes(), folder, vdd)
    for code in DRIFT_CODES:
        here.measure(Run([Segment(f"mid_{code}", code, middle, DRIFT_GUESSES[code])], *WIDE))
    other = ENDS[1] if corner.temp == ENDS[0] else ENDS[0]
    away = Sweep(header_at(corner, other), folder, vdd)
    away.runs = here.runs
    for code in DRIFT_CODES:
        label = f"mid_{code}"
        away.measure(Run([Segment(label, code, middle, here.found[label])], *DRIFT))

    drifts = {}
    for code in DRIFT_CODES:
        label = f"mid_{code}"
        cold, hot = (here.found[label], away.found[label])
        if corner.temp != ENDS[0]:
            cold, hot = hot, cold
        drifts[code] = measure.frequency_drift(cold, hot) * 100
        spicerun.note(f"drift code {code}: {cold / 1e9:.4f} GHz at {ENDS[0]:g} C, {hot / 1e9:.4f} GHz at {ENDS[1]:g} C")
        spicerun.figure("drift_pct", drifts[code])
    code, value = measure.worst(drifts)
    spicerun.note(f"drift: worst {value:.2f} % at code {code}")
    spicerun.note(f"drift at {corner.name}: {away.runs} runs, {here.retries + away.retries} retried, "
                  f"{here.cpu + away.cpu:.0f} s of CPU")


if __name__ == "__main__":
    if sys.argv[1:] == ["drift"]:
        spicerun.entry(drift, "drift", measure.MeasureError)
    else:
        spicerun.entry(main, "bands", measure.MeasureError)
