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

LOAD        = Path(__file__).resolve().parents[1] / "spice/outputs_load.spice"
CODES       = range(32)
FINE_LOW    = 0.50
FINE_HIGH   = 1.20
MID_SHARE   = 0.85 / 1.80
DRIFT_CODES = (0, 16, 31)
ENDS        = (-40.0, 125.0)

# Windows, in periods of the segment being measured. After a band step the
# ring settles with a time constant of about SETTLE periods, so each segment
# skips enough of them to bring the step within TOLERANCE. The extracted cco
# settles slower than its schematic: at ff a band still read 1% low 8 to 17
# periods after a one-band step, and with 4.5 periods taken for SETTLE a band
# read below the one under it. TOLERANCE must hold a band that follows a
# step as close as one that opens a run. With 0.8%, at ff, 125 C and 1.71 V,
# band 19 read 0.8% low after band 18 and 0.1% high from a cold start, so
# the least overlap sat at a run boundary and every other pair read high.
# A cold start settles like a step of OVERSHOOT, counted from the first edge
# that the buffer passes, and a step larger than that skips more than
# COLD_SKIP.
OVERSHOOT   = 0.06
COLD_SPARE  = 14      # the first periods run above what the buffer can pass
SETTLE      = 9.0
TOLERANCE   = 0.001
COLD_SKIP   = math.ceil(SETTLE * math.log(OVERSHOOT / TOLERANCE))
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
LONE        = (1.3, 0.45)
DRIFT       = (1.15, 0.82)

# Retries. A staircase trend only follows a step of the expected sign and at
# most LEAP of the last frequency, so a broken band switch cannot drive the
# guesses negative. A segment that stepped further than its skip allowed for
# is measured again once the step leaves more than LATE tolerances.
RETRIES     = 3
LEAP        = 0.25
LATE        = 2

# Starting guesses. Later guesses come from the segments measured before them.
GUESSES       = {"mid_0": 0.55e9, "mid_31": 2.0e9}
DRIFT_GUESSES = {0: 0.55e9, 16: 1.4e9, 31: 2.05e9}

# Drift compares two cold starts against a limit of several percent, so it
# keeps the shorter cold skip, which reads within about 0.1% of the settled
# ring.
DRIFT_COLD    = 26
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
    pinned: float = 0.0

    def skips(self):
        """Periods skipped in each segment: cold in the first, then as many as its step needs."""
        for segment in self.segments:
            guess = segment.guess
            if isinstance(guess, bool) or not isinstance(guess, (int, float)) or not math.isfinite(guess) or guess <= 0:
                raise measure.MeasureError(f"{segment.label} needs a positive frequency guess, not {guess!r}")
        if not self.segments:
            raise measure.MeasureError("a run needs at least one segment")

        # Cold skip, then one a step
        counts = [self.cold]
        for before, after in zip(self.segments, self.segments[1:]):
            jump = abs(after.guess / before.guess - 1)
            counts.append(max(FEWEST, math.ceil(SETTLE * math.log(max(jump, TOLERANCE) / TOLERANCE))))
        return counts

    def step(self):
        if self.pinned:
            return self.pinned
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
        control += [f"tran {run.step():.4g} {stop:.4g} 0 {run.step():.4g}", f"wrdata run{number}.txt v(restored)"]

    codes = "\n".join(f"vb{bit}     bd{bit}     0 pwl(0 0 1 0)\nrb{bit}     bd{bit}     band{bit} {DRIVE}"
                      for bit in range(5))
    return f"""bands: cco with its own bias and gm, codes stepped within each run
{includes}
.include "{LOAD}"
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
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xgm     VDD 0 engm vctrl ib_gm ifine gm
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco

* next stages
xout    VDD 0 osc ib_dcc restored outputs_load
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1

.control
set num_threads=1
set wr_singlescale
{chr(10).join(control)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def ending(edges):
    """Frequency over the last periods a segment held, up to WINDOW of them."""
    count = min(edges.size - 1, WINDOW)
    return count / (edges[-1] - edges[-1 - count])


def estimate(edges, begin, end, before):
    """A new guess for a segment that held too few periods after a step from before Hz.

    Its last periods are still on the way from the frequency before the
    step, so that share is taken out at the ring's settling rate.
    """
    if edges.size < 2:
        return (edges.size + 1) / (end - begin)
    last = ending(edges)
    if before is None:
        return last
    count = min(edges.size - 1, WINDOW)
    share = math.exp(-(edges.size - 0.5 - count / 2) / SETTLE)
    return min(max((last - before * share) / (1 - share), last / 2), last * 2)


def simulate(includes, run, folder, name, vdd):
    """{label: Hz} of the run's segments that passed their checks, new guesses for the rest, CPU s."""
    [(found, again)], cpu = simulate_runs(includes, [run], folder, name, vdd)
    return found, again, cpu


def simulate_runs(includes, runs, folder, name, vdd):
    """Runs in one ngspice process: (found, again) of each, as simulate gives them, and the CPU s."""
    _, cpu = spicerun.run(deck(includes, runs, vdd), folder, name)
    return [measured(folder / f"run{number}.txt", run, name, vdd) for number, run in enumerate(runs)], cpu


def measured(path, run, name, vdd):
    """{label: Hz} of the run's segments that passed their checks, and new guesses for the rest."""
    time, waves = measure.read_wrdata(path, ["restored"])
    rises = measure.crossings(time, waves["restored"], vdd / 2, "rise")
    times, stop = run.switches()
    found, again, before = {}, [], None
    for segment, skip, begin, end in zip(run.segments, run.skips(), [0.0] + times[1:], times[1:] + [stop]):
        edges = rises[(rises >= begin) & (rises < end)]
        try:
            hertz = measure.settled_frequency(time, waves["restored"], vdd / 2, begin, end, skip, run.window)

            # A step larger than the guesses promised is measured further on
            while before and abs(hertz / before - 1) * math.exp(-skip / SETTLE) > LATE * TOLERANCE:
                skip = math.ceil(SETTLE * math.log(abs(hertz / before - 1) / TOLERANCE))
                hertz = measure.settled_frequency(time, waves["restored"], vdd / 2, begin, end, skip, run.window)
        except measure.MeasureError as error:
            spicerun.note(f"{name} {segment.label}: {error}, retried")
            guess = estimate(edges, begin, end, before)
            again.append(Segment(segment.label, segment.code, segment.volts, guess))
            before = ending(edges) if edges.size >= 2 else guess
            continue
        before = ending(edges)

        if hertz * run.step() * POINTS > 1:
            if run.pinned:
                raise measure.MeasureError(f"{name} {segment.label}: {hertz / 1e9:.4g} GHz needs a shorter step "
                                           f"than the {run.pinned * 1e12:.3g} ps it was given")
            spicerun.note(f"{name} {segment.label}: {hertz / 1e9:.4g} GHz needs a shorter step, retried")
            again.append(Segment(segment.label, segment.code, segment.volts, hertz))
            continue
        found[segment.label] = hertz
    return found, again


def trend(history, difference, stride):
    """Step from the last two bands, or the one before if the curve broke there."""
    step = history[-1] - history[-2]
    if 0 < step * math.copysign(1, stride) <= LEAP * history[-1]:
        return step
    return difference


def groups(segments):
    """Segments in order of guess, cut into runs that each span at most SPREAD."""
    runs = []
    for segment in sorted(segments, key=lambda segment: segment.guess):
        if runs and len(runs[-1]) < SEGMENTS and segment.guess <= SPREAD * runs[-1][0].guess:
            runs[-1].append(segment)
        else:
            runs.append([segment])
    return runs


class Sweep:
    """Segments measured in order, each run's guesses drawn from the ones before it."""

    def __init__(self, includes, folder, vdd):
        self.includes, self.folder, self.vdd = includes, folder, vdd
        self.found, self.cpu, self.runs, self.retries = {}, 0.0, 0, 0
        self.failed = []

    def simulate(self, run):
        self.runs += 1
        found, again, cpu = simulate(self.includes, run, self.folder, f"run{self.runs}", self.vdd)
        self.cpu += cpu
        self.found.update(found)
        return found, again

    def retry(self, again, cold=COLD_SKIP, window=WINDOW):
        """Failed segments again, grouped by their new guesses, until every one is measured.

        The last attempt starts each segment cold and alone, with room for
        a guess well above the band, because a broken band switch can leave
        a node that settles far slower than the ring after a code step.
        """
        for attempt in range(RETRIES):
            if not again:
                return
            self.retries += len(again)
            still = []
            if attempt < RETRIES - 1:
                runs = [Run(segments, *RETRY, cold=cold, window=window) for segments in groups(again)]
            else:
                runs = [Run([segment], *LONE, cold=cold, window=window) for segment in again]
            for run in runs:
                still += self.simulate(run)[1]
            again = still
        if again:
            raise measure.MeasureError(f"{again[0].label}: no settled frequency after {RETRIES} retries")

    def measure(self, run):
        self.retry(self.simulate(run)[1], run.cold, run.window)
        return {segment.label: self.found[segment.label] for segment in run.segments}

    def measure_runs(self, runs):
        """Runs that need nothing from each other, in one process, then their failed segments retried.

        One process spares the 2 to 3 s that ngspice takes to read the kit's
        models for each run. The runs share their cold and window counts.
        """
        self.runs += 1
        results, cpu = simulate_runs(self.includes, runs, self.folder, f"run{self.runs}", self.vdd)
        self.cpu += cpu
        again = []
        for found, failed in results:
            self.found.update(found)
            again += failed
        self.retry(again, runs[0].cold, runs[0].window)
        return {segment.label: self.found[segment.label] for run in runs for segment in run.segments}

    def staircase(self, first, jump, stride, labels):
        """first (label, code, volts, guess) alone, then labels stepped in order.

        The first follower is guessed as jump times the first segment and
        each one after it stride times the first segment further on. From
        then on guesses extend the last two frequencies linearly, as long as
        that step keeps the sign of stride and stays within LEAP.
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

            # Failed segments wait for finish, their new guesses standing in meanwhile
            found, again = self.simulate(Run(segments, *margins))
            self.failed += again
            guesses = {segment.label: segment.guess for segment in again}
            history += [found[segment.label] if segment.label in found else guesses[segment.label]
                        for segment in segments]

            difference = trend(history, difference, stride)
            start, limit, margins = history[-1] + difference, SEGMENTS, NARROW

    def finish(self):
        """Every segment the staircases left behind, retried together."""
        failed, self.failed = self.failed, []
        self.retry(failed)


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
    sweep.finish()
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
    here.measure_runs([Run([Segment(f"mid_{code}", code, middle, DRIFT_GUESSES[code])], *WIDE, cold=DRIFT_COLD)
                       for code in DRIFT_CODES])
    other = ENDS[1] if corner.temp == ENDS[0] else ENDS[0]
    away = Sweep(header_at(corner, other), folder, vdd)
    away.runs = here.runs
    away.measure_runs([Run([Segment(f"mid_{code}", code, middle, here.found[f"mid_{code}"])], *DRIFT,
                           cold=DRIFT_COLD)
                       for code in DRIFT_CODES])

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
