#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py   divider counts, release and limit at the top band
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import loop
import spicerun
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MMD = ROOT / "spice" / "mmd.spice"
OUTPUTS = ROOT / "spice" / "outputs.spice"

# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------
BAND_TOP         = 31
FINE_TOP         = 1.20
MODULI           = {16: 1, 23: 2}
POINTS           = 50

# ---------------------------------------------------------------------------
# Run lengths
# ---------------------------------------------------------------------------
# fout starts up to 20.2 ns after enable (band 31 at ss, extracted cco with
# its small taps, whose output swings 0.44 to 1.56 V there), because standby
# leaves the outbuf's restorer input at VDD and it must fall to its trip
# point first. fout runs fast for its first few cycles, so a
# probe run finds its first edge and its period some cycles later, and every
# count is taken from there on. The start times come from this bench's probe
# deck at tt, ss and ff and at both temperature ends.
ENABLE           = 0.5e-9
START_LATEST     = 26e-9
TOP_LOWEST       = 1.6e9
PROBE_STEP       = 6e-12
SETTLE_CYCLES    = 12
PROBE_CYCLES     = 4
GAP_CYCLES       = 4
EDGE             = 100e-12
MARGIN           = 4
STRETCH          = 1.04

# ---------------------------------------------------------------------------
# Sources and loads
# ---------------------------------------------------------------------------
DRIVE            = "2k"
FILTER_R         = "26.5k"
FILTER_C         = "0.3p"
LOAD             = "100f"
CLOCK_R          = "1k"

# The rise capacitance of the CLK pin of sky130_fd_sc_hd__dfxtp_1 (typical
# Liberty file) stands for the logic's counter flip-flop, which keeps the run
# inside its CPU budget.
FLOP_CLOCK       = "1.88f"

# ---------------------------------------------------------------------------
# Limit search
# ---------------------------------------------------------------------------
LIMIT_LOW        = 1.0e9
LIMIT_HIGH       = 4.0e9
LIMIT_RESOLUTION = 0.03
LIMIT_PERIODS    = 2
# The outbuf's restorer recentres its AC-coupled input with a time constant
# of about 10 ns after the clock starts. Every edge passes from about 3 ns,
# and by 15 ns the duty of fout is within 0.05 of its final value (clock
# deck at 1.5 GHz and tt, schematic).
LIMIT_SETTLE     = 15e-9


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def _edges(edges, name, minimum=1):
    try:
        array = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} edges")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not increasing")
    return array


def launch_edges(divided, stages):
    """For each divided edge, the edge of stages[0] that launched it.

    stages lists the rising edges of each stage from the input clock up to
    the stage that clocks the divided output. Each edge is traced back to
    the last edge of the stage before it.
    """
    divided = _edges(divided, "divided")
    if not stages:
        raise MeasureError("stages is empty")
    stages = [_edges(edges, f"stage {index}") for index, edges in enumerate(stages)]

    launched = []
    for edge in divided:
        time = edge
        for index in range(len(stages) - 1, -1, -1):
            position = np.searchsorted(stages[index], time, side="left") - 1
            if position < 0:
                raise MeasureError(f"divided edge at {edge:.6g} s has no stage {index} edge before it")
            time = stages[index][position]
        launched.append(time)
    return np.array(launched)


def cycles_per_period(clock, marks):
    """Clock edges in each interval (marks[k], marks[k + 1]]."""
    clock = _edges(clock, "clock", 2)
    marks = _edges(marks, "marks", 2)
    if marks[0] < clock[0] or marks[-1] > clock[-1]:
        raise MeasureError("marks reach outside the clock record")
    counts = np.searchsorted(clock, marks, side="right")
    return np.diff(counts).astype(int)


def count_error(counts, modulus):
    """Sum of |cycles in a divided period - modulus|."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < 1:
        raise MeasureError("no divided periods to check")
    if not np.issubdtype(counts.dtype, np.integer):
        raise MeasureError("cycle counts must be integers")
    if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or modulus < 1:
        raise MeasureError("modulus must be a positive integer")
    return int(np.sum(np.abs(counts - modulus)))


def release_cycles(clock, release, launched):
    """Clock edges after release up to and including the first launch edge."""
    clock = _edges(clock, "clock", 2)
    launched = _edges(launched, "launched")
    try:
        release = float(release)
    except (TypeError, ValueError) as error:
        raise MeasureError("release time is not a number") from error
    if not np.isfinite(release):
        raise MeasureError("release time is nan or inf")
    if release < clock[0] - (clock[1] - clock[0]):
        raise MeasureError("release lies before the clock record")
    first = launched[launched > release]
    if first.size == 0:
        raise MeasureError("no divided edge after release")
    return int(np.count_nonzero((clock > release) & (clock <= first[0])))


def duty(time, values, level, start):
    """Mean share of each whole cycle, rise to rise, spent above level."""
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings after start, at least 3 needed")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {first:.6g} s has {inside.size} falling crossings")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def probe_timing(rises):
    """First edge, period at release and fastest period of the probed clock.

    The period is the mean over PROBE_CYCLES cycles that begin SETTLE_CYCLES
    edges after the first, and the fastest period is the shortest cycle up
    to the end of that window.
    """
    rises = _edges(rises, "probe", SETTLE_CYCLES + PROBE_CYCLES + 1)
    early = rises[:SETTLE_CYCLES + PROBE_CYCLES + 1]
    period = (early[-1] - early[SETTLE_CYCLES]) / PROBE_CYCLES
    return float(rises[0]), float(period), float(np.min(np.diff(early)))


def window(rises, falls, index):
    """Start and end of the index-th release of run, the end at its next fall or None."""
    rises = _edges(rises, "run rises")
    if rises.size <= index:
        raise MeasureError(f"run rises {rises.size} times, {index + 1} needed")
    start = rises[index]
    later = np.asarray(falls, dtype=float)
    later = later[later > start]
    return float(start), (float(later[0]) if later.size else None)


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------
def divider_load(modulus):
    """The mmd on fdiv, a flip-flop clock pin on divclk."""
    bits = [(modulus - 16) >> bit & 1 for bit in range(4)]
    selects = "\n".join(f"vn{bit}  nsel{bit}s 0 {{vdd*{bits[bit]}}}\nrn{bit}  nsel{bit}s nsel{bit} {DRIVE}"
                        for bit in range(4))
    return f"""* modulus select
{selects}

* divider and the clock pin of one logic flip-flop
xdiv    VDD 0 run fdiv nsel3 nsel2 nsel1 nsel0 divclk mmd
cflop   divclk 0 {FLOP_CLOCK}
"""


def clocked_outputs():
    """The output path awake from the operating point, fed from its own bias."""
    return f"""* output path awake from the operating point, the duty corrector held
* at mid, the bias's other outputs open
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc 0 ready bias
xout    VDD 0 VDD VDD osc ib_dcc fout fout_n fdiv outputs
cload   fout 0 {LOAD}
cloadn  fout_n 0 {LOAD}
.ic {loop.corrector_preset()}
"""


CHAIN = ["fdiv", "xdiv.x1.ck", "xdiv.fo1", "xdiv.fo2", "xdiv.fo3", "divclk"]
PROBES = ["fout"] + CHAIN + ["run"]


def chain_deck(title, corner, run, selects, controls, divider=True):
    """The cco at the top band through the output path into the mmd, with run and selects as given."""
    lines = "\n".join(f"vn{bit}     nsel{bit}s 0 {selects[bit]}\nrn{bit}     nsel{bit}s nsel{bit} {DRIVE}"
                      for bit in range(4))
    load = "* divider and the clock pin of one logic flip-flop\n"
    load += f"xdiv    VDD 0 run fdiv nsel3 nsel2 nsel1 nsel0 divclk mmd\ncflop   divclk 0 {FLOP_CLOCK}"
    if not divider:
        load = "* fdiv left open"
    bands = "\n".join(f"vb{bit}     band{bit}  0 {{vdd*{BAND_TOP >> bit & 1}}}" for bit in range(5))
    return f"""{title}
{corner.includes(MMD, OUTPUTS)}
.option method=trap num_threads=1

* supplies and enables
vdd     VDD    0 {{vdd}}
vens    ens    0 pwl(0 0 {ENABLE:.4g} 0 {ENABLE + EDGE:.4g} {{vdd}})
ren     ens    en {DRIVE}
vengm   engm   0 {{vdd}}
vcharge charge 0 0

* band and modulus
{bands}
{lines}

* control voltage through the filter resistor
vfine   fines  0 {FINE_TOP:.4f}
rfine   fines  vctrl {FILTER_R}
cfine   vctrl  0 {FILTER_C}

* release, driven through a logic output's impedance
vrun    runs   0 {run}
rrun    runs   run {DRIVE}

* oscillator path, the duty corrector held at mid
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xgm     VDD 0 engm vctrl ib_gm ifine gm
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xout    VDD 0 en VDD osc ib_dcc fout fout_n fdiv outputs
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
cload   fout 0 {LOAD}
cloadn  fout_n 0 {LOAD}
.ic {loop.corrector_preset()}

{load}

.control
set wr_singlescale
{chr(10).join(controls)}
.endc
.end
"""


def probe_deck(corner, folder):
    """The top band from enable, to find its start and period.

    The probe leaves the mmd off fdiv to save CPU. It only sizes the
    counted run, and every count checks its own edges.
    """
    stop = ENABLE + START_LATEST + (SETTLE_CYCLES + PROBE_CYCLES + 1) / TOP_LOWEST
    controls = [f"tran {PROBE_STEP:.4g} {stop:.4g} 0 {PROBE_STEP:.4g}",
                f"wrdata {folder}/probe.txt v(fout)"]
    return chain_deck("divider probe: cco at the top band", corner, "0", ["0"] * 4, controls, divider=False)


def schedule(first, period):
    """Release and hold times of each modulus in one run, and its stop time.

    The first release comes SETTLE_CYCLES periods after the first edge,
    and each later one half a period further round, so run meets the clock
    at a different phase.
    """
    releases = []
    base = first + SETTLE_CYCLES * period
    cycles = 0
    for index, (modulus, periods) in enumerate(MODULI.items()):
        start = base + (cycles + index / 2) * period
        hold = start + (modulus * (periods + 1) + MARGIN) * STRETCH * period
        releases.append((modulus, start, hold))
        cycles = int(np.ceil((hold - base) / period)) + GAP_CYCLES
    return releases, releases[-1][2]


def count_deck(corner, folder, first, period, step):
    """Every modulus released in turn in one run."""
    releases, stop = schedule(first, period)
    points = ["0 0"]
    for _, start, hold in releases:
        points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {{vdd}}", f"{hold:.6g} {{vdd}}", f"{hold + EDGE:.6g} 0"]
    run = f"pwl({' '.join(points)})"

    # Selects change one period into each hold, while every cell is preset.
    selects = []
    for bit in range(4):
        levels = [(modulus - 16) >> bit & 1 for modulus, _, _ in releases]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for (_, _, hold), before, after in zip(releases[:-1], levels[:-1], levels[1:]):
            points += [f"{hold + period:.6g} {{vdd*{before}}}", f"{hold + period + EDGE:.6g} {{vdd*{after}}}"]
        selects.append(f"pwl({' '.join(points)})")

    waves = " ".join(f"v({name})" for name in PROBES)
    controls = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                f"wrdata {folder}/count.txt {waves}"]
    return chain_deck("divider: cco at the top band through outbuf into the mmd", corner, run, selects, controls)


def clock_deck(corner, folder, frequency):
    """The mmd at modulus 16 through the output path, clocked by a source with ring-like edges."""
    period = 1 / frequency
    rise = period / 5
    release = max(2 * period, LIMIT_SETTLE)
    stop = release + (16 * (LIMIT_PERIODS + 1) + MARGIN) * period
    step = period / POINTS
    return f"""divider limit: clock source through the output path into the mmd
{corner.includes(MMD, OUTPUTS)}
.option method=trap num_threads=1

* supply and release
vdd     VDD    0 {{vdd}}
vrun    runs   0 pwl(0 0 {release:.4g} 0 {release + EDGE:.4g} {{vdd}})
rrun    runs   run {DRIVE}

* clock through a source impedance like the ring's last stage
vclock  clocks 0 pulse(0 {{vdd}} {period / 4:.4g} {rise:.4g} {rise:.4g} {period / 2 - rise:.4g} {period:.6g})
rclock  clocks osc {CLOCK_R}

{clocked_outputs()}
{divider_load(16)}
.control
set wr_singlescale
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {folder}/clock.txt v(fdiv) v(divclk) v(run)
.endc
.end
"""


def read(folder, label, names=PROBES):
    return measure.read_wrdata(folder / f"{label}.txt", names)


def rising(time, waves, name, level):
    return measure.crossings(time, waves[name], level, "rise")


def divides(corner, folder, frequency):
    """True when every divided period after release holds 16 clock cycles. Returns (bool, CPU s)."""
    folder = Path(folder)
    _, cpu = spicerun.run(clock_deck(corner, folder, frequency), folder, "clock")
    time, waves = measure.read_wrdata(folder / "clock.txt", ["fdiv", "divclk", "run"])
    level = corner.vdd / 2
    release = measure.crossings(time, waves["run"], level, "rise")
    if release.size != 1:
        raise MeasureError(f"run rises {release.size} times")
    clock = measure.crossings(time, waves["fdiv"], level, "rise")
    if clock.size < 2:
        return False, cpu

    # Above its limit outbuf may stop swinging, so only divided edges inside
    # the clock record are judged.
    divided = measure.crossings(time, waves["divclk"], level, "rise")
    divided = divided[(divided > release[0]) & (divided <= clock[-1])]
    if divided.size < LIMIT_PERIODS + 1:
        return False, cpu
    return count_error(cycles_per_period(clock, divided), 16) == 0, cpu


def divider_limit(corner, folder, low=LIMIT_LOW, high=LIMIT_HIGH, resolution=LIMIT_RESOLUTION):
    """Highest clock frequency in Hz at which the mmd at modulus 16 still divides exactly.

    Bisects between low and high, one ngspice run at a time, until the
    bracket is narrower than resolution times its top. A divider that
    divides at high returns high, one that fails at low raises MeasureError.
    The CPU time of the runs goes to stderr.
    """
    folder = Path(folder)
    cpu = 0.0

    def trial(frequency):
        nonlocal cpu
        passed, seconds = divides(corner, folder / f"clock_{frequency / 1e6:.0f}", frequency)
        cpu += seconds
        spicerun.note(f"divider at {frequency / 1e9:.3f} GHz: {'divides' if passed else 'fails'}")
        return passed

    if trial(high):
        spicerun.note(f"divider limit: {cpu:.1f} s of CPU")
        return high
    tested = False
    while high - low > resolution * high:
        middle = (low + high) / 2
        if trial(middle):
            low, tested = middle, True
        else:
            high = middle
    if not tested and not trial(low):
        raise MeasureError(f"the divider fails at {low / 1e9:.3g} GHz, the bottom of the search")
    spicerun.note(f"divider limit: {cpu:.1f} s of CPU")
    return low


def counts(corner, folder):
    """Per modulus the cycles from release, per period, the top-band duty and frequency."""
    folder = Path(folder)
    level = corner.vdd / 2

    # Probe
    _, cpu = spicerun.run(probe_deck(corner, folder), folder, "probe")
    time, waves = read(folder, "probe", ["fout"])
    first, period, fastest = probe_timing(measure.crossings(time, waves["fout"], level, "rise"))
    spicerun.note(f"probe: first edge {first * 1e9:.3f} ns, period {period * 1e12:.1f} ps, fastest {fastest * 1e12:.1f} ps")

    # Counted run
    # The step follows the probed period, the shortest inside the counted
    # windows. The faster start-up cycles come before release and are not judged.
    _, seconds = spicerun.run(count_deck(corner, folder, first, period, period / POINTS), folder, "count")
    cpu += seconds

    found = {}
    time, waves = read(folder, "count")
    runs = measure.crossings(time, waves["run"], level, "rise")
    if runs.size != len(MODULI):
        raise MeasureError(f"run rises {runs.size} times, {len(MODULI)} expected")
    falls = measure.crossings(time, waves["run"], level, "fall")
    stages = [rising(time, waves, name, level) for name in CHAIN[:-1]]
    output = rising(time, waves, "fout", level)
    top = (duty(time, waves["fout"], level, runs[0]), measure.frequency(time, waves["fout"], level, runs[0]))
    for index, (modulus, periods) in enumerate(MODULI.items()):
        label = f"count_{modulus}"
        release, end = window(runs, falls, index)
        divided = rising(time, waves, "divclk", level)
        divided = divided[(divided > release) & (divided < (end if end is not None else np.inf))]
        if divided.size < periods + 1:
            raise MeasureError(f"{label}: {divided.size} divided edges after release, {periods + 1} needed")
        launched = launch_edges(divided, stages)
        found[modulus] = (release_cycles(stages[0], release, launched),
                          cycles_per_period(output, launched)) + top
    return found, cpu


def main():
    corner = spicerun.Corner()
    folder = corner.folder / "divider"
    folder.mkdir(parents=True, exist_ok=True)

    found, cpu = counts(corner, folder)
    spicerun.note(f"divider at {corner.name}: {cpu:.1f} s of CPU")

    spicerun.figure("fin_ghz", found[23][3] / 1e9)
    for modulus in MODULI:
        after, periods, _, _ = found[modulus]
        spicerun.note(f"divide by {modulus}: {after} cycles from release to the launch of the first divided edge, "
                      f"periods {periods.tolist()}")
        spicerun.figure("count_error", count_error(periods, modulus))
        spicerun.figure("release_slip", after - modulus)
    spicerun.figure("duty_top", found[16][2])

    if os.environ.get("DIVIDER_LIMIT", "0") == "1":
        spicerun.figure("limit_ghz", divider_limit(corner, folder / "limit") / 1e9)


if __name__ == "__main__":
    spicerun.entry(main, "divider", MeasureError)
