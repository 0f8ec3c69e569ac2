#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# outputs.py   half-rate outputs at the lock points, mismatch and hold
# ---------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop
import measure
import spicerun
from loop import CLOCK_PIN, EDGE, PRESET, REFERENCE, SOURCE, bits, logic_input

MeasureError = measure.MeasureError

ROOT = Path(__file__).resolve().parent.parent
INCLUDES = (ROOT / "spice/mmd.spice", ROOT / "spice/outputs.spice")

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
# lock points of the range ends, N x 50 MHz
POINTS_DIVIDE  = {"low": 16, "high": 24}
POINTS         = 50
LOAD           = 100e-15

# oscillator trials
# The ring starts up to 80% fast. It comes within 0.1% of its period about
# 25 ns after its enable at tt, which serves the band search, but at ss it
# was still 0.7% fast then (extracted cco), so the trials that set the fine
# input read the cycles from 60 ns on.
ENABLE         = 0.5e-9
CHARGE_END     = 10e-9
RING_SETTLE    = 25e-9
FINE_SETTLE    = 60e-9
TRIAL_CYCLES   = 8
TOLERANCE      = 1e-3
PROBE_STEP     = 0.1
CONTROL_RANGE  = (0.5, 1.2)
SECANT_STEPS   = 4
SEARCH_RUNS    = 8

# The band search reads its trials from outbuf without the corrector,
# because dcc cost a quarter of each trial (tt) and the count comes from
# the restored edges either way. The trials that set the fine input carry
# the whole output path, and the last of them is captured.

# The fdiv load of the trials and the settling run is the clock pin of
# div23_first as a capacitor (7 fF of charge over swing at tt, ss and ff),
# because the running divider costs two thirds of a run. The whole-path
# runs carry the divider itself.
CLOCK_INPUT    = 7e-15

# captured oscillator waveform
CAPTURE_CYCLES = 4
HARMONICS      = 24
SAMPLES        = 4096
CAPTURE_ERROR  = 20e-3

# Settling of outbuf and dcc alone
# The bias block stands as a current source of the mean current that it
# drove into ib_dcc over the captured cycles, because its devices cost
# about 40% of the run and ib_dcc ends on a diode in dcc.
# The run lasts 2 us plus three time constants of the corrector from its
# preset. The held node covered 1 - 1/e of its change in 0.25 to 0.41 us
# at tt and ff and in 0.53 to 0.64 us at ss, where a lag of the sense
# filters comes first (outbuf and dcc schematics). Each run checks that its
# duties and spacing have stopped moving over the last TIME_CONSTANT.
PRESET_AT      = 300e-9
SETTLE_BASE    = 2e-6
TIME_CONSTANT  = 0.5e-6
HELD           = "xout.xdcc.hold"

# The sense filters start at the means of the outputs that they sense, as
# the trial with the corrector at its preset left them. The outputs still
# stand for the first 10 ns or so and pulled the filters off by 70 mV (tt,
# schematics), so the preset is held for three of their 100 ns time
# constants.
FILTERS        = {"xout.xdcc.fp": "fout_p", "xout.xdcc.fn": "fout_n"}

# The whole-path run continues the settling run: every net of the output
# path starts where the settling run had it at a rising crossing of the
# drive, and every net of bias, gm and cco where the trial had it at the
# same crossing. Started from the means of the corrector's and restorer's
# capacitor nodes alone, the outbuf came up in another state, and a 100 ns
# run at ff read duty 0.504 where the settled run read 0.497 (outbuf and
# dcc schematics, the settling run's own drive). The continuation read
# 0.4968 against 0.4968.
# The corrector's floating nodes and the restorer's capacitor nodes are
# also read as means, for the record and for the hand-off through standby.
BUFFER         = ("xout.xbuf.u", "xout.xbuf.a", "xout.corr")
STARTED        = (HELD, *FILTERS, *BUFFER)
OUTPUT_NETS    = ("fout_p", "fout_n", "fdiv")
RING_NETS      = ("osc", "ifine", "ib_cco", "ib_gm", "ib_buf", "ib_dcc")

# whole path
# Its frequency is read 80 ns later than a trial's, when the ring has
# settled further (0.26% at tt on the extracted cco), so it is checked
# against the trial's only for a gross error.
WHOLE          = 100e-9
WHOLE_ERROR    = 5e-3
RELEASE        = 20e-9
CYCLES         = 16

# mismatch sample, five time constants from the preset
# It is a settling run from its own last trial's waveform, so its period
# is the trial's and is checked to 2% only as a gross error.
SAMPLE_SETTLE  = 2.5e-6
SAMPLE_ERROR   = 2e-2

# standby
STANDBY        = 100e-6
SLEEP_TAIL     = 5e-9
STOPPED_AFTER  = 2e-9
WAKE_AFTER     = 5e-9
WAKE_RUN       = 100e-9

# bounds of the specification's half_rate_duty and half_rate_spacing rows,
# which the settling time is measured against
DUTY_BOUNDS    = (0.48, 0.52)
SPACING_BOUNDS = (178.0, 182.0)

# Largest drift over the last time constant of a settling run for the
# corrector to count as settled, well inside the 0.2% of duty that the
# corrector's offset may take.
DRIFT          = {"duty_p": 3e-4, "duty_n": 3e-4, "spacing_deg": 0.1}


class OutputsError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------
def header(corner, title):
    return f"""outputs: {title}
{corner.includes(*INCLUDES)}
.option method=trap
"""


def bias_lines(pulse=True):
    charge = f"0 {{vdd}} {CHARGE_END:.4e} {{vdd}} {CHARGE_END + EDGE:.4e} 0" if pulse else "0 0"
    return f"""* bias, the pump buffer's input on ib_buf and ib_dcc into the corrector
* The operating point fails gmin and source stepping, and ngspice's
* transient start then leaves the band DAC's gate filter short of its
* level, which put a trial 14% off its whole-path run at ff on the
* schematics. charge is pulsed as at a cold start, except where the cco
* starts from its running state.
{logic_input("charge", charge)}
xbias     VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xpump     ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
cw_rdy    ready    0 5f"""


def oscillator_lines(corner, band, control, enable=f"0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}}"):
    bands = "\n".join(f"vb{bit:<8} band{bit:<4} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(5))
    return f"""* band and fine input
{bands}
vctrl     vctrl    0 {control:.6f}

* oscillator with the core's wire loads, started by its enable, and a
* probe on the current that it drives into the output path
* The gm is enabled from the operating point because it takes longer to
* start than a trial lasts. It stays on through standby, so that the wake
* comes back to the same frequency and the duty change is the corrector's.
{logic_input("engm", "0 {vdd}")}
{logic_input("enosc", enable)}
xgm       VDD 0 engm vctrl ib_gm ifine gm
xcco      VDD 0 enosc charge band4 band3 band2 band1 band0 ib_cco ifine tap cco
vtap      tap      osc 0
cw_if     ifine    0 8f
cw_osc    osc      0 5f"""


def output_lines(fdiv, bias="ib_dcc"):
    return f"""* output path, serializer loads and the divider's input
xout      VDD 0 en preset osc {bias:<8} fout_p fout_n fdiv outputs
cload_p   fout_p   0 {LOAD:.4g}
cload_n   fout_n   0 {LOAD:.4g}
cw_fdiv   fdiv     0 5f
{fdiv}"""


def divider_lines(divide):
    nsel = "\n".join(f"v{net:<8} {net:<8} 0 {'{vdd}' if level else '0'}" for net, level in bits("nsel", divide - 16, 4))
    return f"""{nsel}
{logic_input("run", f"0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vdd}}")}
xmmd      VDD 0 run fdiv nsel3 nsel2 nsel1 nsel0 divclk mmd
cw_div    divclk   0 5f
cclock    divclk   0 {CLOCK_PIN:.3g}"""


def control(lines):
    return "\n".join([".control", loop.control_lines(), *lines, ".endc", ".end", ""])


def initial(conditions):
    """.ic lines for {net: volts}, a few to a line."""
    items = [f"v({net})={volts:.6f}" for net, volts in conditions.items()]
    rows = [" ".join(items[index:index + 4]) for index in range(0, len(items), 4)]
    return "\n".join([".ic " + rows[0], *("+ " + row for row in rows[1:])]) if rows else ""


def inner_nets(text, name, prefix=""):
    """Full names of the nets inside subcircuit name and the subcircuits that it holds, ports left out."""
    defined = {word.lower() for word in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    ports, body = loop.subcircuit(text, name)
    nets = set()
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "RC":
            terminals = words[1:3]
        elif kind == "X":
            model = next((index for index, word in enumerate(words) if index
                          and (word.startswith("sky130_fd_pr__") or word.lower() in defined)), None)
            if model is None:
                raise OutputsError(f"{name}: {words[0]} names no kit device or subcircuit")
            terminals = words[1:model]
            if words[model].lower() in defined:
                nets.update(inner_nets(text, words[model].lower(), f"{prefix}{words[0].lower()}."))
        else:
            continue
        nets.update(f"{prefix}{net}" for net in terminals if net not in ports and net != "0")
    return sorted(nets)


def oscillator_nets(corner):
    """Every net of bias, gm and cco that the trials read and the whole path starts from."""
    text = corner.netlist.read_text()
    inner = [net for cell in ("bias", "gm", "cco") for net in inner_nets(text, cell, f"x{cell}.")]
    return [*RING_NETS, *inner]


def output_nets(corner):
    text = corner.netlist.read_text() + Path(INCLUDES[1]).read_text()
    return inner_nets(text, "outputs", "xout.")


# ---------------------------------------------------------------------------
# Oscillator trials
# ---------------------------------------------------------------------------
@dataclass
class Trial:
    band: int
    control: float
    frequency: float = 0.0
    wave: Path = None


@dataclass
class Point:
    name: str
    divide: int
    band: int = -1
    guess: float = 0.0
    trials: list = field(default_factory=list)

    @property
    def target(self):
        return self.divide * REFERENCE


def search_lines():
    return f"""* outbuf alone, corr left on its own feedback network, and the loads
xbuf      VDD 0 en osc corr fout_p fout_n fdiv outbuf
cload_p   fout_p   0 {LOAD + 10e-15:.4g}
cload_n   fout_n   0 {LOAD + 10e-15:.4g}
cw_corr   corr     0 3f
cw_fdiv   fdiv     0 5f
cdiv      fdiv     0 {CLOCK_INPUT:.3g}"""


def trial_deck(corner, folder, trials, stop, step, path=True):
    """Bias, gm and cco into the output path, the corrector at its preset, one transient per trial.

    Without path, outbuf alone stands for the output path and only fout_p is written.
    """
    names = trial_names(corner, path)
    saves = [probe(name) for name in names]
    runs = [f"save {' '.join(saves)}"]
    for index, trial in enumerate(trials):
        runs += [f"alter vb{bit} dc={corner.vdd if trial.band >> bit & 1 else 0:g}" for bit in range(5)]
        runs += [f"alter vctrl dc={trial.control:.6f}",
                 f"tran 10p {stop:.4e} 0 {step:.4e}",
                 f"wrdata {folder}/trial{index}.txt {' '.join(saves)}"]
    load = output_lines(f"cdiv      fdiv     0 {CLOCK_INPUT:.3g}", "ib_path") if path else search_lines()
    probe_line = "vdcc      ib_dcc   ib_path 0" if path else ""
    return f"""{header(corner, "oscillator trials at fixed band and fine input")}
* supplies and enables
vdd       VDD      0 {{vdd}}
{logic_input("en", "0 {vdd}")}
{logic_input("preset", "0 {vdd}")}

{bias_lines()}
{probe_line}

{oscillator_lines(corner, 0, PRESET["mid"] * corner.vdd)}

{load}

{control(runs)}"""


CURRENTS = {"tap_current": "i(vtap)", "bias_current": "i(vdcc)"}


def trial_names(corner, path=True):
    if not path:
        return ["fout_p"]
    return ["fout_p", "fout_n", *CURRENTS, *oscillator_nets(corner)]


def probe(name):
    return CURRENTS.get(name, f"v({name})")


class Oscillator:
    """Trials at this corner, each (band, control) run once."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.done = {}
        self.runs = 0

    def run(self, wanted, settle=RING_SETTLE):
        """Trials of (band, control) pairs, each read over TRIAL_CYCLES cycles from settle on.

        Trials from RING_SETTLE serve the band search and carry outbuf alone.
        """
        missing = [key for key in dict.fromkeys(wanted) if (*key, settle) not in self.done]
        if missing:
            self.runs += 1
            name = f"trials{self.runs}"
            folder = self.folder / name
            lowest, highest = (REFERENCE * pick(POINTS_DIVIDE.values()) for pick in (min, max))
            trials = [Trial(band, control) for band, control in missing]
            path = settle != RING_SETTLE
            deck = trial_deck(self.corner, folder, trials, settle + (TRIAL_CYCLES + 2) / lowest,
                              1 / (POINTS * 1.3 * highest), path)
            loop.simulate(deck, folder, name, "trials")
            for index, trial in enumerate(trials):
                trial.wave = folder / f"trial{index}.txt" if path else None
                time, waves = measure.read_wrdata(folder / f"trial{index}.txt", trial_names(self.corner, path))
                rises = measure.crossings(time, waves["fout_p"], self.corner.vdd / 2, "rise")
                rises = rises[rises >= settle][:TRIAL_CYCLES + 1]

                # The divider counts the output path, which restores the
                # cco's output where it no longer swings through mid-supply
                # (low bands at ss). An output that stops reads as no edges
                # in the calibration's counter too, so the band search takes
                # it as a count of zero. Later steps need a running output
                # and fail on it.
                if rises.size < 2:
                    spicerun.note(f"{name}: no output edges at band {trial.band}, {trial.control:.5f} V, "
                                  f"taken as a count of zero")
                else:
                    trial.frequency = (rises.size - 1) / (rises[-1] - rises[0])
                self.done[(trial.band, trial.control, settle)] = trial
        return [self.done[(*key, settle)] for key in wanted]


class Wanted(Exception):
    """A trial that a search needs and that has not been run."""


def lock_points(oscillator, names):
    """({name: (point, trial)}, {name: error}): band and fine input of each point, trials batched across the points.

    The band is found as the calibration finds it.
    """
    corner = oscillator.corner
    middle = round(PRESET["mid"] * corner.vdd, 6)
    points = [Point(name, POINTS_DIVIDE[name]) for name in names]

    # Band search
    # loop.search_band is the calibration's own rule. It is run again on the
    # trials done so far until every point has its band, and the trials that
    # it asks for are run together.
    for _ in range(SEARCH_RUNS):
        wanted = []
        for point in points:
            if point.band >= 0:
                continue

            def frequency_of(band):
                if (band, middle, RING_SETTLE) not in oscillator.done:
                    raise Wanted((band, middle))
                return oscillator.done[(band, middle, RING_SETTLE)].frequency

            try:
                point.band = loop.search_band(frequency_of, point.divide)
            except Wanted as need:
                wanted.append(need.args[0])
        if not wanted:
            break
        oscillator.run(wanted)
    else:
        raise OutputsError(f"band search unfinished after {SEARCH_RUNS} runs")

    # Fine input
    # A probe 0.1 V from Vmid towards the target gives the first slope, and
    # secant steps between the two trials nearest the target follow. A point
    # that fails is left out, so that the other is still run.
    for point, trial in zip(points, oscillator.run([(point.band, middle) for point in points], FINE_SETTLE)):
        point.trials.append(trial)
        point.guess = round(middle + np.sign(point.target - trial.frequency) * PROBE_STEP, 6)
    found, failed = {}, {}
    active = points
    for _ in range(SECANT_STEPS):
        for point, trial in zip(active, oscillator.run([(point.band, point.guess) for point in active], FINE_SETTLE)):
            if trial not in point.trials:
                point.trials.append(trial)
            spicerun.note(f"{point.name}: band {point.band}, {trial.control:.5f} V, "
                          f"{trial.frequency / 1e9:.5f} GHz ({(trial.frequency / point.target - 1) * 100:+.3f} %)")
            try:
                point.guess = secant(point, trial)
            except (MeasureError, OutputsError) as error:
                failed[point.name] = str(error)
                continue
            if point.guess is None:
                found[point.name] = (point, trial)
        active = [point for point in active if point.name not in found and point.name not in failed]
        if not active:
            return found, failed
    failed.update({point.name: f"{point.name}: fine input not found to {TOLERANCE:.0e} in {SECANT_STEPS} steps"
                   for point in active})
    return found, failed


def secant(point, trial):
    """The next fine input for point after trial, None when trial is within TOLERANCE."""
    if trial.frequency <= 0:
        raise OutputsError(f"{point.name}: the output stops at band {point.band}, {trial.control:.5f} V")
    if abs(trial.frequency / point.target - 1) <= TOLERANCE:
        return None
    running = [other for other in point.trials if other.frequency > 0]
    nearest = sorted(running, key=lambda other: abs(other.frequency - point.target))[:2]
    if len(nearest) < 2:
        raise OutputsError(f"{point.name}: one running trial in band {point.band}, a slope needs two")
    gain = measure.tuning_gain(nearest[0].frequency, nearest[1].frequency, nearest[0].control, nearest[1].control)
    if gain <= 0:
        raise OutputsError(f"{point.name}: frequency falls with vctrl in band {point.band}")
    guess = nearest[0].control - (nearest[0].frequency - point.target) / gain
    return round(min(max(guess, CONTROL_RANGE[0]), CONTROL_RANGE[1]), 6)


# ---------------------------------------------------------------------------
# Captured waveform
# ---------------------------------------------------------------------------
# The captured cycles drive the settling run as a sum of their harmonics.
# A repeating PWL source puts a breakpoint at each of its corners, and
# ngspice cuts its step at every one, which took 2.5 times the steps in a
# settling run at tt on the schematics.
# The source is the cco's output plus 1 kOhm times the current that the cco
# drove into it, so that through its 1 kOhm the output path sees the
# captured waveform itself. From the captured voltage alone the settled
# duty came out 0.5% off the whole path's (tt, 0.8 GHz, extracted cco).
def harmonics(time, values, rises, count=HARMONICS, error=CAPTURE_ERROR):
    """(period, mean, amplitudes, phases) of a wave over the whole cycles between the first and last of rises.

    The wave is mean + sum of amplitudes[k] cos(2 pi (k + 1) t / period + phases[k]),
    with t from rises[0]. A series that misses the captured cycles by more
    than error raises.
    """
    count = measure._whole(count, "count")
    time, values = measure._waveform(time, values)
    rises = measure._array(rises, "rises", 2)
    measure._increasing(rises, "rises")
    if rises[0] < time[0] or rises[-1] > time[-1]:
        raise MeasureError("the cycles lie outside the wave")
    cycles = rises.size - 1
    span = rises[-1] - rises[0]
    grid = rises[0] + span * np.arange(SAMPLES) / SAMPLES
    samples = np.interp(grid, time, values)
    spectrum = np.fft.rfft(samples) / SAMPLES
    if cycles * count >= spectrum.size:
        raise MeasureError(f"{count} harmonics need more than {SAMPLES} samples")
    lines = spectrum[cycles * np.arange(1, count + 1)]
    mean, amplitudes, phases = float(spectrum[0].real), 2 * np.abs(lines), np.angle(lines)
    rebuilt = series(grid - rises[0], span / cycles, mean, amplitudes, phases)
    miss = float(np.max(np.abs(rebuilt - samples)))
    if miss > error:
        raise MeasureError(f"{count} harmonics miss the captured wave by {miss * 1e3:.1f} mV")
    return span / cycles, mean, amplitudes, phases


def series(time, period, mean, amplitudes, phases):
    orders = np.arange(1, len(amplitudes) + 1)
    angles = 2 * np.pi * np.outer(time, orders) / period + phases
    return mean + np.cos(angles) @ amplitudes


def harmonic_sources(node, period, mean, amplitudes, phases):
    """Series sine sources from node to ground, one a harmonic, and the mean."""
    lines, top = [], node
    for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        lines.append(f"vh{order:<7} {top:<8} h{order:<7} sin(0 {amplitude:.6e} {order / period:.9e} 0 0 "
                     f"{np.degrees(phase) + 90:.5f})")
        top = f"h{order}"
    lines.append(f"vh0       {top:<8} 0 {mean:.6f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Settling of outbuf and dcc alone
# ---------------------------------------------------------------------------
def settle_deck(corner, wave, current, filters, stop, step, save, snapshot, nets):
    """outbuf and dcc from the captured waveform and bias current, the corrector released from its preset.

    Each of nets is read at snapshot, as snap0, snap1 and so on.
    """
    probes = " ".join(f"v({node})" for node in ("fout_p", "fout_n") + STARTED)
    kept = " ".join(dict.fromkeys([*probes.split(), *(f"v({net})" for net in nets)]))
    reads = [f"meas tran snap{index} find v({net}) at={snapshot:.9e}" for index, net in enumerate(nets)]
    return f"""{header(corner, "outbuf and dcc settling from the captured oscillator waveform")}
* supplies and enables, the preset released after the start
vdd       VDD      0 {{vdd}}
{logic_input("en", "0 {vdd}")}
{logic_input("preset", f"0 {{vdd}} {PRESET_AT:.4e} {{vdd}} {PRESET_AT + EDGE:.4e} 0")}

* bias current into the corrector, as the trial drew it
idcc      VDD      ib_dcc {current:.6e}

* captured oscillator output, repeated, through a source resistance
{harmonic_sources("oscsrc", *wave)}
rosc      oscsrc   osc {SOURCE:g}
cw_osc    osc      0 5f

{output_lines(f"cdiv      fdiv     0 {CLOCK_INPUT:.3g}")}

* sense filters started at the means of the outputs
.ic {" ".join(f"v({node})={volts:.5f}" for node, volts in filters.items())}

{control([f"save {kept}", f"tran 10p {stop:.4e} 0 {step:.4e}", f"wrdata {save} {probes}", *reads])}"""


def sampled(time, values, instants):
    return np.interp(instants, time, values)


def mean(time, values, rises):
    """Mean of values over whole cycles from the first rise to the last."""
    return measure.trapezoid(*measure.window_samples(time, values, rises[0], rises[-1])) / (rises[-1] - rises[0])


def time_constant(time, held, instants, start):
    """Time from start for the held node to cover 1 - 1/e of its change, read at the given instants."""
    instants = instants[instants >= start]
    if instants.size < 2:
        raise MeasureError("no cycles after the preset to read the held node at")
    values = sampled(time, held, instants)
    total = values[-1] - np.interp(start, time, held)
    if abs(total) < 5e-3:
        raise MeasureError(f"the held node moved {total * 1e3:.2f} mV from its preset, too little to time")
    covered = 1 - (values[-1] - values) / total
    reached = np.flatnonzero(covered >= 1 - np.exp(-1))
    return float(instants[reached[0]] - start)


def settling_figures(time, waves, vdd, start, cycles=CYCLES):
    """settle_us, the held node's settled voltage and how far the duties and spacing still move, from a settling run.

    The drift of each is its mean over the last half TIME_CONSTANT less its
    mean over the half TIME_CONSTANT that ended one TIME_CONSTANT earlier,
    long enough to average the slow ripple of the corrector's loop.
    """
    level = vdd / 2
    traces = {"duty_p": measure.duty_trace(time, waves["fout_p"], level, start),
              "duty_n": measure.duty_trace(time, waves["fout_n"], level, start),
              "spacing_deg": measure.spacing_trace(time, waves["fout_p"], waves["fout_n"], level, start)}
    bounds = {"duty_p": DUTY_BOUNDS, "duty_n": DUTY_BOUNDS, "spacing_deg": SPACING_BOUNDS}
    name, settle = measure.latest_settle({key: (*trace, *bounds[key]) for key, trace in traces.items()}, start)
    rises = measure.last_cycles(time, waves["fout_p"], level, cycles)
    figures = {"settle_us": settle * 1e6, "settled_by": name, "held_v": mean(time, waves["held"], rises)}
    try:
        figures["time_constant_us"] = time_constant(time, waves["held"], traces["duty_p"][0], start) * 1e6
    except MeasureError as error:
        spicerun.note(f"time constant not read: {error}")
        figures["time_constant_us"] = float("nan")
    for key, (starts, values) in traces.items():
        late = starts > starts[-1] - TIME_CONSTANT / 2
        early = (starts > starts[-1] - 1.5 * TIME_CONSTANT) & (starts <= starts[-1] - TIME_CONSTANT)
        if starts[0] > starts[-1] - 1.5 * TIME_CONSTANT or np.count_nonzero(early) < cycles:
            raise MeasureError(f"the settling run is shorter than {1.5 * TIME_CONSTANT * 1e6:.2f} us")
        figures[key] = float(np.mean(values[-cycles:]))
        figures[f"{key}_drift"] = float(np.mean(values[late]) - np.mean(values[early]))
    return figures


def bias_current(time, current, rises):
    """Mean current that the bias drove into ib_dcc over the captured cycles."""
    drawn = mean(time, current, rises)
    if not np.isfinite(drawn) or drawn <= 0:
        raise MeasureError(f"the bias drove {drawn:.3g} A into ib_dcc, not a positive current")
    return float(drawn)


def settle(corner, folder, name, trial, stage, length=SETTLE_BASE + 3 * TIME_CONSTANT):
    """The settling run from the trial's waveform: its figures and the state that the whole path starts from.

    The state holds every net of the output path at the last rising crossing
    of the drive in the settling run, and every net of bias, gm and cco at
    the same crossing in the trial.
    """
    ring = oscillator_nets(corner)
    time, waves = measure.read_wrdata(trial.wave, trial_names(corner))
    running = waves["osc"][time >= RING_SETTLE]
    middle = (running.min() + running.max()) / 2
    rises = measure.last_cycles(time, waves["osc"], middle, CAPTURE_CYCLES)
    wave = harmonics(time, waves["osc"] + SOURCE * waves["tap_current"], rises)
    current = bias_current(time, waves["bias_current"], rises)
    filters = {node: mean(time, waves[output], rises) for node, output in FILTERS.items()}
    state = {net: float(np.interp(rises[-1], time, waves[net])) for net in ring}

    # The drive repeats every period from 0, so a whole number of periods
    # ends on the crossing that the trial's state was read at.
    period = wave[0]
    snapshot = np.ceil((PRESET_AT + length) / period) * period
    nets = [*output_nets(corner), *OUTPUT_NETS]
    save = folder / f"{name}.txt"
    deck = settle_deck(corner, wave, current, filters, snapshot + EDGE, 1 / (POINTS * trial.frequency), save,
                       snapshot, nets)
    text = loop.simulate(deck, folder, name, stage)
    found = {int(index): value for index, value in re.findall(r"(?m)^\s*snap(\d+)\s*=\s*(\S+)", text)}
    try:
        state.update({net: float(found[index]) for index, net in enumerate(nets)})
    except (KeyError, ValueError):
        raise OutputsError(f"{name}: the state of the output path was not read at {snapshot:.6e} s") from None

    time, waves = measure.read_wrdata(save, ["fout_p", "fout_n", *STARTED])
    waves["held"] = waves[HELD]
    figures = settling_figures(time, waves, corner.vdd, PRESET_AT + EDGE)
    for key, bound in DRIFT.items():
        if abs(figures[f"{key}_drift"]) > bound:
            raise OutputsError(f"{name}: {key} moved {figures[f'{key}_drift']:+.3g} over the last "
                               f"{TIME_CONSTANT * 1e6:.2f} us, so the corrector has not settled")
    rises = measure.last_cycles(time, waves["fout_p"], corner.vdd / 2, CYCLES)
    means = {node: mean(time, waves[node], rises) for node in STARTED}
    spicerun.note(f"{name}: settled in {figures['settle_us']:.3f} us ({figures['settled_by']} last), "
                  f"ib_dcc {current * 1e6:.3f} uA, held node "
                  f"{figures['held_v']:.4f} V, 1 - 1/e of its change in {figures['time_constant_us']:.3f} us, "
                  f"duty {figures['duty_p']:.4f} and {figures['duty_n']:.4f}, "
                  f"spacing {figures['spacing_deg']:.2f} deg, "
                  f"drift {figures['duty_p_drift']:+.1e}, {figures['duty_n_drift']:+.1e} and "
                  f"{figures['spacing_deg_drift']:+.2f} deg; means "
                  + ", ".join(f"{node} {volts:.4f} V" for node, volts in means.items()))
    return figures, state


# ---------------------------------------------------------------------------
# Whole path
# ---------------------------------------------------------------------------
def whole_deck(corner, point, trial, state, lines, title, enable="0 {vdd}", oscillator="0 {vdd}", pulse=False):
    """Bias, gm, cco, output path and divider, started from state."""
    return f"""{header(corner, f"{title}, band {trial.band}, {trial.control:.5f} V, N = {point.divide}")}
* supplies and enables
vdd       VDD      0 {{vdd}}
{logic_input("en", enable)}
{logic_input("preset", "0 0")}

{bias_lines(pulse)}

{oscillator_lines(corner, trial.band, trial.control, oscillator)}

{output_lines(divider_lines(point.divide))}

* started where the settling run and the trial left it
{initial(state)}

{control(lines)}"""


WHOLE_NAMES = ["fout_p", "fout_n", "held"]


def whole_figures(time, waves, vdd, cycles=CYCLES):
    """Duty, spacing and swing over the last cycles of a whole-path run, and its frequency and held node."""
    missing = [name for name in WHOLE_NAMES if name not in waves]
    if missing:
        raise MeasureError(f"waves lack {', '.join(missing)}")
    level = vdd / 2
    rises = measure.last_cycles(time, waves["fout_p"], level, cycles)
    return {"point_ghz": cycles / (rises[-1] - rises[0]) / 1e9,
            "duty_p": measure.duty(time, waves["fout_p"], level, cycles),
            "duty_n": measure.duty(time, waves["fout_n"], level, cycles),
            "spacing_deg": measure.spacing(time, waves["fout_p"], waves["fout_n"], level, cycles),
            "swing_p": measure.swing(time, waves["fout_p"], vdd, level, cycles),
            "swing_n": measure.swing(time, waves["fout_n"], vdd, level, cycles),
            "corrector_v": mean(time, waves["held"], rises)}


def whole(corner, folder, name, point, trial, state, stage):
    save = folder / f"{name}.txt"
    lines = [f"tran 10p {WHOLE:.4e} 0 {1 / (POINTS * trial.frequency):.4e}",
             f"wrdata {save} v(fout_p) v(fout_n) v({HELD})"]
    loop.simulate(whole_deck(corner, point, trial, state, lines, "whole output path"), folder, name, stage)
    time, waves = measure.read_wrdata(save, WHOLE_NAMES)
    figures = whole_figures(time, waves, corner.vdd)
    error = figures["point_ghz"] * 1e9 / point.target - 1
    if abs(error) > WHOLE_ERROR:
        raise OutputsError(f"{name}: the outputs run at {figures['point_ghz']:.5f} GHz, {error * 100:+.3f} % "
                           f"from the point found by the trials")
    return figures


# ---------------------------------------------------------------------------
# Mismatch sample
# ---------------------------------------------------------------------------
# ngspice draws a sample's mismatch afresh in each run, in an order that the
# whole netlist sets, so a settling run and a whole-path run would not hold
# the same sample. A sample is therefore judged on one settling run of
# outbuf and dcc from its own last trial's waveform and bias current, which
# holds the whole draw of its output path. The trials hold other draws and
# only set band and fine input.
def sample_run(corner, folder, point, trial):
    """Duty, spacing and frequency of outbuf and dcc settled from the preset in one run."""
    settle(corner, folder, "sample", trial, "sample", SAMPLE_SETTLE)
    time, waves = measure.read_wrdata(folder / "sample.txt", ["fout_p", "fout_n", *STARTED])
    waves["held"] = waves[HELD]
    figures = whole_figures(time, waves, corner.vdd)
    error = figures["point_ghz"] * 1e9 / point.target - 1
    if abs(error) > SAMPLE_ERROR:
        raise OutputsError(f"sample: the outputs run at {figures['point_ghz']:.5f} GHz, {error * 100:+.3f} % "
                           f"from the point found by the trials")
    return figures


# ---------------------------------------------------------------------------
# Standby and wake
# ---------------------------------------------------------------------------
# The standby runs alone with its time step free, between two runs of the
# path with the step held to a fiftieth of a cycle, because one run with
# that step through 100 us would take millions of steps. In standby every
# node but the corrector's floating ones settles to its operating point,
# so each run hands those on to the next by initial condition.
def hold_run(corner, folder, point, trial, state):
    """Duty before standby and after the wake, and the held node's drift, from three runs."""
    step = 1 / (POINTS * trial.frequency)
    probes = " ".join(f"v({node})" for node in ("fout_p", "fout_n") + STARTED)
    names = ["fout_p", "fout_n", *STARTED]

    # Before
    sleep = WHOLE
    sleeping = f"0 {{vdd}} {sleep:.6e} {{vdd}} {sleep + EDGE:.6e} 0"
    lines = [f"tran 10p {sleep + SLEEP_TAIL:.4e} 0 {step:.4e}", f"wrdata {folder}/before.txt {probes}"]
    deck = whole_deck(corner, point, trial, state, lines, "path into standby", sleeping, sleeping)
    loop.simulate(deck, folder, "before", "hold")
    time, before = measure.read_wrdata(folder / "before.txt", names)
    floating = {node: float(before[node][-1]) for node in STARTED}

    # Standby
    lines = [f"tran 10p {STANDBY:.4e} 0 {STANDBY / 200:.4e}", f"wrdata {folder}/standby.txt {probes}"]
    deck = whole_deck(corner, point, trial, floating, lines, "standby", "0 0", "0 0", pulse=True)
    loop.simulate(deck, folder, "standby", "hold")
    _, held = measure.read_wrdata(folder / "standby.txt", names)
    woken = {node: float(held[node][-1]) for node in STARTED}

    # After
    wake = CHARGE_END + WAKE_AFTER
    waking = f"0 0 {wake:.4e} 0 {wake + EDGE:.4e} {{vdd}}"
    lines = [f"tran 10p {wake + WAKE_RUN:.4e} 0 {step:.4e}", f"wrdata {folder}/after.txt {probes}"]
    deck = whole_deck(corner, point, trial, woken, lines, "path out of standby", waking, waking, pulse=True)
    loop.simulate(deck, folder, "after", "hold")
    after_time, after = measure.read_wrdata(folder / "after.txt", names)

    figures = hold_figures(time, before, after_time, after, corner.vdd, sleep)
    figures["held_drift_mv"] = (woken[HELD] - floating[HELD]) * 1e3
    return figures


def hold_figures(time, before, after_time, after, vdd, sleep, cycles=CYCLES):
    """(before, after, shift in %) of each output's duty: the last cycles before sleep and after the wake."""
    level = vdd / 2
    running = time <= sleep
    if not np.any(running):
        raise MeasureError("the run into standby has no samples before en falls")
    figures = {}
    for name in ("fout_p", "fout_n"):
        ahead = measure.duty(time[running], before[name][running], level, cycles)
        later = measure.duty(after_time, after[name], level, cycles)
        edges = measure.crossings(time, before[name], level, "rise")
        if np.any(edges > sleep + STOPPED_AFTER):
            raise MeasureError(f"{name} runs on after en falls")
        figures[name] = (ahead, later, measure.duty_shift(ahead, later))
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def prepared(corner, folder, name):
    """(point, trial, settling figures, starting state of the whole path) of one point."""
    found, failed = lock_points(Oscillator(corner, folder / "trials"), [name])
    if failed:
        raise OutputsError(failed[name])
    point, trial = found[name]
    return (point, trial, *settle(corner, folder / name, f"settle_{name}", trial, "settle"))


def outputs(corner, folder):
    found, failed = lock_points(Oscillator(corner, folder / "trials"), list(POINTS_DIVIDE))
    for name, (point, trial) in found.items():
        try:
            settled, state = settle(corner, folder / name, f"settle_{name}", trial, "settle")
            figures = whole(corner, folder / name, f"whole_{name}", point, trial, state, "whole")
        except (MeasureError, OutputsError, spicerun.SimulationError) as error:
            failed[name] = str(error)
            continue
        spicerun.note(f"{name}: band {trial.band}, vctrl {trial.control:.5f} V")
        spicerun.figure("point_ghz", figures["point_ghz"])
        spicerun.figure("duty", figures["duty_p"])
        spicerun.figure("duty", figures["duty_n"])
        spicerun.figure("spacing_deg", figures["spacing_deg"])
        spicerun.figure("swing_frac", figures["swing_p"])
        spicerun.figure("swing_frac", figures["swing_n"])
        spicerun.figure("settle_us", settled["settle_us"])
        spicerun.figure("corrector_v", figures["corrector_v"])
    if failed:
        raise OutputsError("; ".join(failed.values()))


def mismatch(corner, folder):
    found, failed = lock_points(Oscillator(corner, folder / "trials"), ["high"])
    if failed:
        raise OutputsError(failed["high"])
    point, trial = found["high"]
    figures = sample_run(corner, folder / "high", point, trial)
    spicerun.figure("point_ghz", figures["point_ghz"])
    spicerun.figure("duty", figures["duty_p"])
    spicerun.figure("duty", figures["duty_n"])
    spicerun.figure("spacing_deg", figures["spacing_deg"])
    spicerun.figure("corrector_v", figures["corrector_v"])


def hold(corner, folder):
    point, trial, settled, state = prepared(corner, folder, "high")
    figures = hold_run(corner, folder / "high", point, trial, state)
    for name in ("fout_p", "fout_n"):
        before, after, shift = figures[name]
        spicerun.note(f"{name}: duty {before:.5f} before standby, {after:.5f} after the wake")
        spicerun.figure("duty_shift_pct", shift)
    spicerun.figure("held_drift_mv", figures["held_drift_mv"])


MODES = {"outputs": outputs, "mismatch": mismatch, "hold": hold}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "outputs"
    if mode not in MODES or len(sys.argv) > 2:
        raise OutputsError(f"usage: outputs.py [{' | '.join(MODES)}]")
    corner = spicerun.Corner()
    try:
        MODES[mode](corner, corner.folder / mode)
    finally:
        for stage, seconds in loop.CPU.items():
            spicerun.note(f"{mode}: {stage} took {seconds:.1f} s of CPU")
        spicerun.note(f"{mode}: {sum(loop.CPU.values()):.1f} s of CPU in all")


if __name__ == "__main__":
    spicerun.entry(main, "outputs", MeasureError, OutputsError, loop.LoopError)
