#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   settling runs, transistor loop and model comparison
# ---------------------------------------------------------------------------
import concurrent.futures
import multiprocessing
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
REFERENCE      = 50e6
PERIOD         = 1 / REFERENCE
STEPPED        = 50.5e6
EDGE           = 100e-12
SOURCE         = 1e3
FIRST_EDGE     = 2e-9

# The reference is a crystal oscillator's output: 1 ns from 10 to 90% (a
# 1.25 ns linear ramp) centred where a 100 ps edge had its midpoint, high
# for 40% of each period.
REFERENCE_RAMP = 1.25e-9
REFERENCE_DUTY = 0.40
RELEASE_LAG    = 0.3e-9
POINTS         = 50

# divclk drives the logic's counter. Its load is the CLK pin of
# sky130_fd_sc_hd__dfrtp_1 from the typical Liberty file.
CLOCK_PIN      = 1.79e-15

LOCK_DIVIDE    = 23
POWER_DIVIDE   = 24
STEP           = 1e-9
BOUND          = 100e-12
HOLD_CYCLES    = 8
TOLERANCE      = 1e-3

# settling runs
RELEASE_CYCLE  = 2
STEP_AT        = 1.0e-6
STOP           = 1.8e-6
LOCKED_RELEASE = 20e-9
LOCKED_STEP_AT = 0.13e-6
FREQUENCY_AT   = 0.9e-6
FREQUENCY_STOP = 1.85e-6

# transistor runs started in lock
# The outbuf's restorer recentres its AC-coupled input with a time constant
# of about 10 ns after the ring starts (divider bench clock deck at tt,
# schematic), so the divider is released only after two of them, as the
# logic's wake step does.
RELEASE        = 20e-9
COUNT_PERIODS  = 10
OFFSET         = 0.5e-9
MINIMUM_OFFSET = 0.25e-9
SPUR_PERIODS   = 4
NEWTON_LIMIT   = 2e-3
LOCKED_CEILING = 1.01

# oscillator runs
# The stage capacitors take the ring about 20 ns to settle from its start
# (it starts up to 20% fast), so every frequency is read after that.
RING_SETTLE    = 20e-9
POINT_WINDOW   = 5e-9
CEILING        = 1.6e9
MARGIN         = 1.25
NEAR_LOCK      = 0.05

# stages run at once
WORKERS        = 2

# calibration, as pll_ctrl does it
PRESET         = {"low": 0.55 / 1.80, "mid": 0.85 / 1.80, "high": 1.15 / 1.80}

# The duty corrector's held node starts at its preset level, R_mid_bot over
# R_mid_top plus R_mid_bot (dcc schematic). From an operating point with en
# high and the preset off, its integrator closes a loop of high gain at DC,
# and gmin and source stepping failed on it: a 2 ns copy of the power run
# was still in the transient's operating point after 900 s of CPU.
CORRECTOR      = ("xout.xdcc.hold", 165 / 300)
SEARCH_WINDOW  = 32
TRIM_WINDOW    = 96
TRIM_TARGET    = 413 / 16
PUMP_FIXED     = 4


class LoopError(ValueError):
    pass


def corrector_preset(prefix=""):
    """Initial condition of the duty corrector's held node at its preset level."""
    return f"v({prefix}{CORRECTOR[0]})={{{CORRECTOR[1]:.4f} * vdd}}"


# ---------------------------------------------------------------------------
# CPU per child
# ---------------------------------------------------------------------------
CPU = {}


def staged(function, *arguments):
    """One stage in a worker process: its result and the CPU its children took."""
    CPU.clear()
    result = function(*arguments)
    return result, dict(CPU)


def in_parallel(stages):
    """{name: result} of stages run WORKERS at a time, each in a forked worker.

    Every worker measures the CPU of its own ngspice children, so the
    charges add up as they would one run at a time. Stages start in the
    order given, so the longest come first.
    """
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:
        futures = {name: pool.submit(staged, *stage) for name, stage in stages.items()}
        results = {}
        for name, future in futures.items():
            result, charged = future.result()
            for stage, seconds in charged.items():
                CPU[stage] = CPU.get(stage, 0.0) + seconds
            results[name] = result
    return results


def simulate(deck, folder, name, stage):
    """One ngspice child, its CPU charged to stage."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text, _ = spicerun.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU[stage] = CPU.get(stage, 0.0) + seconds
    spicerun.note(f"{name}: {seconds:.1f} s of CPU")
    return text


def control_lines():
    return "set num_threads=1\nset wr_singlescale"


def maximum_step(frequency):
    return 1 / (POINTS * frequency)


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------
def search_count(frequency):
    """Both edges of f/16 over the search window, as the divclk counter reads them."""
    return int(np.floor(2 * SEARCH_WINDOW * PERIOD * frequency / 16))


def search_band(frequency_of, divide):
    """Binary search at the Vmid preset, then the nearer neighbour."""
    target = 4 * divide
    code = 0
    for bit in reversed(range(5)):
        if search_count(frequency_of(code | 1 << bit)) <= target:
            code |= 1 << bit
    if code < 31:
        here = abs(search_count(frequency_of(code)) - target)
        above = abs(search_count(frequency_of(code + 1)) - target)
        if above < here:
            code += 1
    return code


def trim_code(frequency_low, frequency_high, divide):
    """Code t for which 16 (t + 4) diff lies nearest to TRIM_TARGET x 16 x N."""
    counts = [int(np.floor(2 * TRIM_WINDOW * PERIOD * frequency / 16))
              for frequency in (frequency_low, frequency_high)]
    difference = counts[1] - counts[0]
    if difference <= 0:
        raise LoopError(f"trim count difference {difference} is not positive")
    goal = TRIM_TARGET * divide
    return min(range(32), key=lambda code: (abs((code + PUMP_FIXED) * difference - goal), code))


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def fit_curve(currents, frequencies):
    """Quadratic frequency against the mirrored current, about the mean current.

    Returns (current0, f0, slope, curve) with f = f0 + slope d + curve d^2
    and d = i - current0.
    """
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.ndim != 1 or currents.shape != frequencies.shape:
        raise LoopError("currents and frequencies must be equal one-dimensional lists")
    if currents.size < 3:
        raise LoopError(f"{currents.size} points, a curve with curvature needs 3")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(frequencies))):
        raise LoopError("curve points hold nan or inf")
    if np.unique(np.round(currents, 12)).size < 3:
        raise LoopError("curve points need 3 distinct currents")
    centre = float(np.mean(currents))
    curve, slope, offset = np.polyfit(currents - centre, frequencies, 2)
    if slope <= 0:
        raise LoopError(f"frequency falls with the mirrored current ({slope:.3g} Hz/A)")
    return centre, float(offset), float(slope), float(curve)


def control_for(target, controls, frequencies):
    """vctrl that gives target, from a quadratic through the three nearest points."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.shape != frequencies.shape or controls.size < 3:
        raise LoopError("control curve needs 3 or more matching points")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise LoopError("control curve holds nan or inf")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise LoopError("frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise LoopError(f"{target / 1e9:.4f} GHz lies outside {frequencies[0] / 1e9:.4f} "
                        f"to {frequencies[-1] / 1e9:.4f} GHz")
    nearest = np.sort(np.argsort(np.abs(frequencies - target))[:3])
    a, b, c = np.polyfit(frequencies[nearest], controls[nearest], 2)
    return float(a * target ** 2 + b * target + c)


# ---------------------------------------------------------------------------
# Summing-node copy
# ---------------------------------------------------------------------------
def subcircuit(text, name):
    """(ports, element lines) of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
            for element in lines[index + 1:]:
                if element.lower().startswith(".ends"):
                    return words[2:], body
                body.append(element)
            break
    raise LoopError(f"no complete .subckt {name} in the netlist")


def elements(body):
    """(name, words, terminals, gate) of each element; gate is None except for MOS."""
    found = []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise LoopError(f"{words[0]}: no kit device")
            if "fet" in words[model]:
                drain, gate, source, bulk = words[1:5]
                found.append((words[0], words, [drain, source, bulk], gate))
            else:
                found.append((words[0], words, words[1:model], None))
        elif kind in "RC":
            found.append((words[0], words, words[1:3], None))
        elif not words[0].startswith("."):
            raise LoopError(f"{words[0]}: element kind {kind} is not expected in the cco")
    return found


def swapped(parameter):
    """A drain parameter as the source's, and the other way round."""
    name, _, value = parameter.partition("=")
    pairs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
    return f"{pairs[name.lower()]}={value}" if value and name.lower() in pairs else parameter


def cco_copy(text):
    """The oscillator's input side in kit devices, with the ring cut away.

    Everything reached from ifine through a channel, resistor or capacitor
    is copied: the summing diode and its cascode, the band DAC with its gate
    filter and the reference diode on ib_cco. The mirrors whose gate is
    ifine are copied too, but their drains, which feed the ring, are joined
    at the port mirrored so that the bench can sense the ring's current.
    """
    ports, body = subcircuit(text, "cco")
    rails = {"VDD", "VSS"}
    if not rails | {"ifine", "ib_cco"} <= set(ports):
        raise LoopError("the cco subcircuit lacks VDD, VSS, ifine or ib_cco")
    boundary = rails | (set(ports) - {"ifine", "ib_cco"})
    found = elements(body)

    # Input side
    # A capacitor does not carry the search, because the extraction couples
    # every net to its neighbours and would reach the ring through them.
    reached, taken = {"ifine"}, set()
    grown = True
    while grown:
        grown = False
        for name, words, terminals, gate in found:
            if name in taken or not reached & set(terminals) or words[0][0].upper() == "C":
                continue
            taken.add(name)
            for node in terminals + ([gate] if gate else []):
                if node not in boundary and node not in reached:
                    reached.add(node)
                    grown = True
    if not any(gate == "ifine" for name, _, _, gate in found if name in taken):
        raise LoopError("no summing diode: nothing reached from ifine has its gate on ifine")
    if not any("ib_cco" in terminals for name, _, terminals, _ in found if name in taken):
        raise LoopError("nothing on ib_cco is reached from ifine")

    # Mirror outputs, and the wiring capacitance among the copied nets
    lines, mirrors = [], 0
    kept = reached | boundary - {"out"}
    for name, words, terminals, gate in found:
        if name in taken:
            lines.append(" ".join(words))
        elif words[0][0].upper() == "C":
            if set(terminals) <= kept:
                lines.append(" ".join(words))
        elif gate == "ifine":
            # an extraction names drain and source in either order
            drain, source = terminals[0], terminals[1]
            if drain in rails and source not in rails:
                drain, source = source, drain
                words = words[:5] + [swapped(word) for word in words[5:]]
            if source not in rails:
                raise LoopError(f"{name}: a mirror on ifine with its source on {source}")
            if drain != source:
                pfet = "pfet" in " ".join(words)
                drain = "mirrored" if pfet else ("VSS" if source == "VDD" else "VDD")
                mirrors += pfet
            lines.append(" ".join([name, drain, gate, source] + words[4:]))
    if not mirrors:
        raise LoopError("no mirror from ifine feeds the ring")
    header = " ".join(port for port in ports if port != "out") + " mirrored"
    return "\n".join([f".subckt cco_copy {header}", *lines, ".ends cco_copy"])


# ---------------------------------------------------------------------------
# Oscillator runs
# ---------------------------------------------------------------------------
@dataclass
class Point:
    band: int
    control: float
    frequency: float = 0.0
    fine: float = 0.0
    mirrored: float = 0.0


def bits(prefix, value, width):
    return [(f"{prefix}{bit}", value >> bit & 1) for bit in reversed(range(width))]


def logic_input(name, pwl):
    return f"v{name:<8} {name}_src 0 pwl({pwl})\nr{name:<8} {name}_src {name} {SOURCE:g}"


def oscillator_deck(corner, folder, copy, points, divide, step, start=None, settle=RING_SETTLE):
    """Bias, gm and cco with the output path, one transient per point.

    start is None for free-running points, where the first divider cell's
    clock pin alone loads fdiv. Otherwise it is the release time of one run
    with the whole divider, started as the transistor loop is started.
    """
    probes = "v(fout) i(vprobe) i(vmirror)" if start is None else "v(fout) v(divclk) i(vprobe) i(vmirror)"
    runs = []
    for index, point in enumerate(points):
        settings = [f"alter vb{bit} dc={corner.vdd if point.band >> bit & 1 else 0}" for bit in range(5)]
        settings += [f"alter vctrl dc={point.control:.6f}"]
        stop = settle + POINT_WINDOW if start is None else start + 1.3 * PERIOD + 2e-9
        runs += settings + [f"tran 10p {stop:.4e} 0 {step:.4e}",
                            f"wrdata {folder}/point{index}.txt {probes}"]
    nsel = "\n".join(f"v{net:<8} {net:<8} 0 {'{vdd}' if level else '0'}" for net, level in bits("nsel", divide - 16, 4))
    release = "0 0" if start is None else f"0 0 {start:.4e} 0 {start + EDGE:.4e} {{vdd}}"
    if start is None:
        # div23_first's clock pin, 7 fF of charge over swing at tt, ss and
        # ff, in place of the divider, which costs 40% of a run
        divider = "cdiv      fdiv     0 7f"
    else:
        divider = (f"xmmd      VDD 0 run fdiv nsel3 nsel2 nsel1 nsel0 divclk mmd\n"
                   f"cw_div    divclk   0 5f\ncclock    divclk   0 {CLOCK_PIN:.3g}")
    return f"""loop: oscillator path at fixed control, N = {divide}
{corner.includes(ROOT / "spice/mmd.spice", ROOT / "spice/outputs.spice")}
.option method=trap
{copy}

* supplies and codes, the band and fine input set by alter at each point
vdd       VDD      0 {{vdd}}
{logic_input("en", "0 {vdd}")}
{logic_input("run", release)}
vcharge   charge   0 0
vb4       band4    0 0
vb3       band3    0 0
vb2       band2    0 0
vb1       band1    0 0
vb0       band0    0 0
{nsel}
vctrl     vctrl    0 0.85

* oscillator path with the core's wire loads, the corrector held at mid
xbias     VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xgm       VDD 0 en vctrl ib_gm ifine_gm gm
vprobe    ifine    ifine_gm 0
xcco      VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xout      VDD 0 en VDD osc ib_dcc fout fout_n fdiv outputs
{divider}
cw_if     ifine    0 8f
cw_osc    osc      0 5f
cw_fdiv   fdiv     0 5f

* next stages
xpump     ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
cload     fout     0 100f
cloadn    fout_n   0 100f

* ring current read on a copy of the input side held at the same voltages
eifine    copy_if  0 ifine 0 1
eib       copy_ib  0 ib_cco 0 1
xcopy     VDD 0 en charge band4 band3 band2 band1 band0 copy_ib copy_if mirrored cco_copy
vmirror   mirrored 0 0

.ic v(osc)=0 {corrector_preset()}

.control
{control_lines()}
{chr(10).join(runs)}
.endc
.end
"""


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def measure_points(corner, folder, copy, points, name, ceiling, settle, divide=16):
    """Frequency and mean currents over whole cycles after the settle."""
    step = maximum_step(ceiling)
    simulate(oscillator_deck(corner, folder, copy, points, divide, step, settle=settle), folder, name, "oscillator")
    for index, point in enumerate(points):
        time, waves = measure.read_wrdata(folder / f"point{index}.txt", ["fout", "fine", "mirrored"])
        edges = measure.crossings(time, waves["fout"], corner.vdd / 2, "rise")
        edges = edges[edges >= settle]
        point.frequency = measure.frequency(time, waves["fout"], corner.vdd / 2, settle)
        point.fine = window_mean(time, waves["fine"], edges[0], edges[-1])
        point.mirrored = window_mean(time, waves["mirrored"], edges[0], edges[-1])
    return points


class Oscillator:
    """Cached oscillator points at one corner."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.copy = cco_copy(corner.netlist.read_text())
        self.points = {}
        self.runs = 0

    def level(self, name):
        return PRESET[name] * self.corner.vdd

    def measure(self, wanted, settle=RING_SETTLE):
        """Points (band, vctrl), run where not cached at this settle.

        The time step is set for a ceiling frequency. A point found above
        it is run again with a finer step.
        """
        missing = [key for key in dict.fromkeys(wanted) if (*key, settle) not in self.points]
        ceiling = CEILING
        while missing:
            self.runs += 1
            name = f"oscillator{self.runs}"
            found = measure_points(self.corner, self.folder / name, self.copy,
                                   [Point(band, control) for band, control in missing], name, ceiling, settle)
            fast = [point for point in found if point.frequency > ceiling]
            for point in found:
                if point not in fast:
                    self.points[(point.band, point.control, settle)] = point
            missing = [(point.band, point.control) for point in fast]
            if fast:
                ceiling = MARGIN * max(point.frequency for point in fast)
        return [self.points[(*key, settle)] for key in wanted]

    def frequency(self, band, control):
        return self.measure([(band, round(control, 6))])[0].frequency


# ---------------------------------------------------------------------------
# Corner fit
# ---------------------------------------------------------------------------
@dataclass
class Fit:
    divide: int
    band: int
    trim: int
    gain: float
    control: float
    current0: float
    f0: float
    slope: float
    curve: float
    local_gain: float
    curve_control: float = 0.0
    delay: float = 0.0
    latency: float = 0.0
    first_edge: float = 0.0
    start_frequency: float = 0.0
    points: list = field(default_factory=list)


def fit_corner(oscillator, divide):
    """Band and trim as the calibration chooses them, then the band's curve."""
    target = divide * REFERENCE
    mid, low, high = (round(oscillator.level(name), 6) for name in ("mid", "low", "high"))
    band = search_band(lambda code: oscillator.frequency(code, mid), divide)
    ends = oscillator.measure([(band, low), (band, mid), (band, high)])
    trim = trim_code(ends[0].frequency, ends[2].frequency, divide)
    gain = measure.tuning_gain(ends[0].frequency, ends[2].frequency, low, high)

    # Curve about the lock point
    guess = control_for(target, [point.control for point in ends], [point.frequency for point in ends])
    near = [round(min(high, max(low, guess + offset)), 6) for offset in (-NEAR_LOCK, NEAR_LOCK)]
    points = oscillator.measure([(band, low), (band, mid), (band, high), *[(band, volts) for volts in near]])
    points = list({(point.band, point.control): point for point in points}.values())
    control = control_for(target, [point.control for point in points], [point.frequency for point in points])
    current0, f0, slope, curve = fit_curve([point.mirrored for point in points],
                                           [point.frequency for point in points])
    spicerun.note(f"divide by {divide}: band {band}, trim {trim}, {gain / 1e6:.1f} MHz/V, lock at {control:.4f} V, "
                  f"ring current {current0 * 1e6:.2f} uA")
    pair = oscillator.measure([(band, volts) for volts in near])
    local_gain = measure.tuning_gain(pair[0].frequency, pair[1].frequency, pair[0].control, pair[1].control)
    return Fit(divide, band, trim, gain, control, current0, f0, slope, curve, local_gain, control,
               points=points)


def start_run(oscillator, fit):
    """Open-loop start at the fitted vctrl, released as the transistor loop is.

    Gives the first divided edge that comes N cycles after the release, the
    latency of that edge beyond N cycles, and the buffer and divider delay
    from the output edge that triggers it, taken within one output cycle. vctrl then takes one Newton step on the
    fitted gain, which moves that edge by under 10 ps. A start further than
    NEWTON_LIMIT from N x fref is run again from the corrected vctrl.
    """
    corner, target = oscillator.corner, fit.divide * REFERENCE
    step = maximum_step(1.05 * target)
    release = RELEASE + EDGE / 2
    for attempt in range(3):
        name = f"start{fit.divide}_{attempt}"
        deck = oscillator_deck(corner, oscillator.folder / name, oscillator.copy, [Point(fit.band, fit.control)],
                               fit.divide, step, RELEASE)
        simulate(deck, oscillator.folder / name, name, "start")
        time, waves = measure.read_wrdata(oscillator.folder / name / "point0.txt",
                                          ["fout", "divclk", "fine", "mirrored"])
        frequency = measure.frequency(time, waves["fout"], corner.vdd / 2, RING_SETTLE)
        divided = measure.crossings(time, waves["divclk"], corner.vdd / 2, "rise")
        early = divided[(divided > release) & (divided < release + fit.divide / frequency / 2)]
        divided = divided[divided >= release + fit.divide / frequency / 2]
        if divided.size == 0:
            raise LoopError(f"no divided edge N cycles after the release at N = {fit.divide}")
        if early.size:
            spicerun.note(f"divided edge {(early[0] - release) * 1e9:.3f} ns after the release, before N cycles")
        fit.first_edge = float(divided[0])
        fit.latency = fit.first_edge - release - fit.divide / frequency
        outputs = measure.crossings(time, waves["fout"], corner.vdd / 2, "rise")
        fit.delay = fit.first_edge - outputs[outputs < fit.first_edge][-1]
        fit.start_frequency = frequency
        error = frequency / target - 1
        spicerun.note(f"start at divide by {fit.divide}, {fit.control:.5f} V: {frequency / 1e9:.5f} GHz "
                      f"({error * 100:+.4f} %), first divided edge {fit.first_edge * 1e9:.3f} ns")
        fit.control -= (frequency - target) / fit.local_gain
        if abs(error) <= NEWTON_LIMIT:
            break
    else:
        raise LoopError(f"vctrl for N = {fit.divide} not found to {NEWTON_LIMIT:.1e} in three starts")
    if not 0 <= fit.latency < PERIOD / 2:
        raise LoopError(f"first divided edge comes {fit.latency * 1e9:.3f} ns after N cycles, "
                        f"outside 0 to half a reference period")
    return fit


# ---------------------------------------------------------------------------
# Reference and codes
# ---------------------------------------------------------------------------
def reference_edges(stop, first=FIRST_EDGE, shifted=None, period=PERIOD, step_at=None, step=0.0,
                    stepped_period=None):
    """Rising-edge times of the reference.

    Edges run at period from first. shifted = (release, landing) moves every
    edge after the release so that the first of them lands on landing. From
    step_at on, edges are delayed by step and spaced by stepped_period.
    """
    edges, time = [], first
    while time < stop:
        edges.append(time)
        time += period
    edges = np.array(edges)
    if shifted is not None:
        release, landing = shifted
        if landing <= release:
            raise LoopError("the shifted reference edge comes before the release")
        before = edges[edges < release]
        edges = np.concatenate((before, landing + period * np.arange(int((stop - landing) / period) + 1)))
    if step_at is not None:
        late = edges >= step_at
        if np.any(late):
            base = edges[late][0]
            spacing = stepped_period or period
            edges = np.concatenate((edges[~late], base + step + spacing * np.arange(late.sum() + 2)))
    return edges[edges < stop]


def frequency_step_edges(edges, step_at, stop, stepped_period=1 / STEPPED):
    """Edges before step_at kept, then spaced by stepped_period up to stop.

    The first stepped edge comes one stepped period after the last kept
    edge, as in the model's frequency step. Returns (edges, first stepped edge).
    """
    edges = np.asarray(edges, dtype=float)
    kept = edges[edges < step_at]
    if kept.size < 2 or kept[-1] + stepped_period >= stop:
        raise LoopError("no room for a frequency step between the edges and the stop")
    first = kept[-1] + stepped_period
    stepped = first + stepped_period * np.arange(int((stop - first) / stepped_period) + 1)
    return np.concatenate((kept, stepped[stepped < stop])), float(first)


def reference_pwl(edges, high_time=REFERENCE_DUTY * PERIOD):
    points = ["0 0"]
    for time in edges:
        rise = time + EDGE / 2 - REFERENCE_RAMP / 2
        points += [f"{rise:.6e} 0", f"{rise + REFERENCE_RAMP:.6e} {{vdd}}",
                   f"{rise + high_time:.6e} {{vdd}}", f"{rise + high_time + REFERENCE_RAMP:.6e} 0"]
    return " ".join(points)


def code_sources(codes):
    return "\n".join(f"v{net:<8} {net:<8} 0 {'{vdd}' if level else '0'}" for net, level in codes)


# ---------------------------------------------------------------------------
# Settling runs
# ---------------------------------------------------------------------------
def settling_deck(corner, oscillator, fit, title, edges, release, stop, save, centre, locked):
    """Transistor control path closed around the fitted oscillator and divider."""
    codes = bits("band", fit.band, 5) + bits("trim", fit.trim, 5) + [("charge", 0), ("psel1", 0), ("psel0", 0)]
    band_nets = " ".join(net for net, _ in codes[:5])
    trim_nets = " ".join(net for net, _ in codes[5:10])
    preset = "0 0" if locked else f"0 {{vdd}} {release:.4e} {{vdd}} {release + EDGE:.4e} 0"
    start = f".ic v(vctrl)={fit.curve_control:.6f} v(xctl.xpath.vc1)={fit.curve_control:.6f}" if locked else ""
    high = max(REFERENCE, STEPPED)
    return f"""loop: {title}, N = {fit.divide}, band {fit.band}, trim {fit.trim}
{corner.includes(ROOT / "spice/pll_core.spice", ROOT / "spice/behavioural.spice")}

* trtol=1 lets the time-step control see the fitted divider's edges. At
* the default of 7 the solver steps across an edge of divclk that lies away
* from a reference edge, and the detector sees it up to 150 ps out. It costs
* about 5% more CPU.
.option method=trap trtol=1
{oscillator.copy}

* supplies and codes
vdd       VDD      0 {{vdd}}
{logic_input("en", "0 {vdd}")}
{logic_input("run", f"0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}}")}
{logic_input("preset", preset)}
{code_sources(codes)}

* reference through its source impedance
vref      refsrc   0 pwl({reference_pwl(edges, REFERENCE_DUTY / high)})
rref      refsrc   ref {SOURCE:g}

* transistor control path
xctl      VDD 0 en run ref {trim_nets} preset psel1 psel0 divclk ib_cco ifine vctrl pll_control
cw_if     ifine    0 8f

* oscillator input side in kit devices, fitted ring and divider
xcopy     VDD 0 en charge {band_nets} ib_cco ifine mirrored cco_copy
xosc      VDD 0 run mirrored divclk osc_fit
+         f0={fit.f0:.8e} current0={fit.current0:.8e} slope={fit.slope:.8e} curve={fit.curve:.8e}
+         fcentre={centre:.8e} divide={fit.divide} delay={fit.delay:.4e} latency={fit.latency:.4e}
+         trun={release + EDGE / 2:.6e} edge={EDGE:g}
cclock    divclk   0 {CLOCK_PIN:.3g}
{start}

.control
{control_lines()}
tran 10p {stop:.4e} 0 {maximum_step(high):.4e}
wrdata {save} v(ref) v(divclk) v(vctrl) v(xosc.excess)
.endc
.end
"""


def track(corner, save, since):
    """Phase error at each reference edge from since on."""
    time, waves = measure.read_wrdata(save, ["ref", "divclk", "vctrl", "excess"])
    references = measure.crossings(time, waves["ref"], corner.vdd / 2, "rise")
    divided = measure.crossings(time, waves["divclk"], corner.vdd / 2, "rise")
    times, errors = measure.phase_errors(references[references >= since], divided[divided >= since - PERIOD])
    return time, waves, times, errors


def hold_frequency(time, excess, centre, edges):
    """Mean fout of the fitted oscillator between the first and last edges."""
    start, stop = edges[0], edges[-1]
    cycles = centre * (stop - start) + np.interp(stop, time, excess) - np.interp(start, time, excess)
    return cycles / (stop - start)


def preset_run(corner, oscillator, fit, folder):
    """Phase step from the Vmid preset: hold error and settling time."""
    release = FIRST_EDGE + RELEASE_CYCLE * PERIOD + RELEASE_LAG
    edges = reference_edges(STOP, step_at=STEP_AT, step=STEP)
    save = folder / "settling.txt"
    centre = fit.divide * REFERENCE
    deck = settling_deck(corner, oscillator, fit, "phase step from preset", edges, release, STOP, save, centre, False)
    simulate(deck, folder, "settling", "settling")
    time, waves, times, errors = track(corner, save, STEP_AT - 5 * PERIOD)
    hold = times[-HOLD_CYCLES - 1:]
    measure.locked_frequency(hold_frequency(time, waves["excess"], centre, hold), fit.divide, REFERENCE, TOLERANCE)
    step_edge = edges[edges >= STEP_AT][0]
    np.savetxt(folder / "settling_phase.txt", np.column_stack([times, errors]), fmt="%.6e",
               header="reference_edge_s phase_error_s")
    return {"hold_error_ps": measure.hold_error(errors, HOLD_CYCLES) * 1e12,
            "settling_us": measure.settling_time(times, errors, BOUND, step_edge) * 1e6}


def locked_run(corner, oscillator, fit, folder):
    """Phase step, then frequency step, from lock.

    The run from preset may still be pulling in when its step comes (some
    hundreds of ps out at the slow corner), so the responses compared with
    the model come from this run, started in lock as the model's own steps are.
    """
    release = LOCKED_RELEASE
    landing = release + EDGE / 2 + fit.latency + PERIOD
    edges = reference_edges(FREQUENCY_STOP, shifted=(release, landing), step_at=LOCKED_STEP_AT, step=STEP)
    edges, frequency_edge = frequency_step_edges(edges, FREQUENCY_AT, FREQUENCY_STOP)
    save = folder / "frequency.txt"
    centre = fit.divide * STEPPED
    deck = settling_deck(corner, oscillator, fit, "phase step and reference step to 50.5 MHz from lock", edges,
                         release, FREQUENCY_STOP, save, centre, True)
    simulate(deck, folder, "frequency", "settling")
    time, waves, times, errors = track(corner, save, LOCKED_STEP_AT - 5 * PERIOD)
    hold = times[-HOLD_CYCLES - 1:]
    measure.locked_frequency(hold_frequency(time, waves["excess"], centre, hold), fit.divide, STEPPED, TOLERANCE)
    phase_edge = edges[edges >= LOCKED_STEP_AT][0]
    figures = {"frequency_hold_error_ps": measure.hold_error(errors, HOLD_CYCLES) * 1e12,
               "frequency_settling_us": measure.settling_time(times, errors, BOUND, frequency_edge) * 1e6}
    before = times < frequency_edge - PERIOD / 2
    transistor_phase = step_response(times[before], errors[before], phase_edge)
    transistor_frequency = step_response(times, errors, frequency_edge)
    np.savetxt(folder / "frequency_phase.txt", np.column_stack([times, errors]), fmt="%.6e",
               header="reference_edge_s phase_error_s")
    return figures, transistor_phase, transistor_frequency


def step_response(times, errors, step_edge):
    """Phase-error track from the step edge on, as (times less the step edge, errors)."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    after = times >= step_edge - PERIOD / 4
    return times[after] - step_edge, errors[after]


# ---------------------------------------------------------------------------
# Transistor loop started in lock
# ---------------------------------------------------------------------------
def core_deck(corner, fit, title, edges, release, stop, save):
    codes = bits("band", fit.band, 5) + bits("trim", fit.trim, 5) + bits("nsel", fit.divide - 16, 4)
    nets = [net for net, _ in codes]
    codes += [("charge", 0), ("psel1", 0), ("psel0", 0)]
    return f"""loop: {title}, N = {fit.divide}, band {fit.band}, trim {fit.trim}
{corner.includes(ROOT / "spice/mmd.spice", ROOT / "spice/outputs.spice", ROOT / "spice/pll_core.spice")}
.option method=trap

* supplies and codes
vdd       VDD      0 {{vdd}}
{logic_input("en", "0 {vdd}")}
{logic_input("run", f"0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}}")}
{logic_input("preset", "0 0")}
{code_sources(codes)}

* reference through its source impedance
vref      refsrc   0 pwl({reference_pwl(edges)})
rref      refsrc   ref {SOURCE:g}

* core, serializer loads and the logic's clock pin
xpll      VDD 0 en run ref charge {" ".join(nets[:5])} {" ".join(nets[5:10])} {" ".join(nets[10:])}
+         preset psel1 psel0 fout fout_n divclk vctrl ready pll_core
cload     fout     0 100f
cloadn    fout_n   0 100f
cclock    divclk   0 {CLOCK_PIN:.3g}

* Started in lock: the filter holds the fitted vctrl, the corrector its
* preset level, and the ring is kicked off its balanced point.
.ic v(vctrl)={fit.control:.6f} v(xpll.xpath.vc1)={fit.control:.6f} v(xpll.osc)=0 {corrector_preset("xpll.")}

.control
{control_lines()}
tran 10p {stop:.4e} 0 {maximum_step(LOCKED_CEILING * fit.divide * REFERENCE):.4e}
wrdata {save} v(ref) v(divclk) v(vctrl) v(fout) i(vdd)
.endc
.end
"""


def core_run(corner, fit, folder, name, offset, stage, periods):
    """Transistor loop from the fitted lock point, to periods after the first divided edge."""
    landing = fit.first_edge - offset
    stop = fit.first_edge + periods * PERIOD + 2e-9
    edges = reference_edges(stop, first=RELEASE - RELEASE_LAG, shifted=(RELEASE, landing))
    save = folder / f"{name}.txt"
    deck = core_deck(corner, fit, name, edges, RELEASE, stop, save)
    simulate(deck, folder, name, stage)
    time, waves = measure.read_wrdata(save, ["ref", "divclk", "vctrl", "fout", "supply"])
    level = corner.vdd / 2
    references = measure.crossings(time, waves["ref"], level, "rise")
    divided = measure.crossings(time, waves["divclk"], level, "rise")
    outputs = measure.crossings(time, waves["fout"], level, "rise")
    return time, waves, references[references > RELEASE], divided[divided > RELEASE], outputs


def count_run(corner, fit, folder):
    time, waves, references, divided, outputs = core_run(corner, fit, folder, "count", OFFSET, "count", COUNT_PERIODS)
    first = measure.first_offset(references, divided)
    spicerun.note(f"count run: offset at the first comparison {first * 1e9:+.3f} ns")
    if abs(first) < MINIMUM_OFFSET:
        raise LoopError(f"offset at the first comparison is {first * 1e9:.3f} ns, "
                        f"under {MINIMUM_OFFSET * 1e9:.2f} ns in size")
    figures = {"first_offset_ns": first * 1e9}
    figures["count_error"] = measure.count_error(divided, references, outputs, fit.divide, COUNT_PERIODS)
    figures["correction_sign"] = measure.correction_sign(time, waves["vctrl"], references, divided)
    return figures


def spur_run(corner, fit, folder):
    """Ten reference cycles from the fitted lock point, the spur from the last periods.

    The count run starts half a nanosecond off lock and is still pulling in
    at its end, so the spur has a run of its own.
    """
    time, waves, references, divided, outputs = core_run(corner, fit, folder, "spur", 0.0, "spur", COUNT_PERIODS)
    if measure.count_error(divided, references, outputs, fit.divide, COUNT_PERIODS):
        raise LoopError("the spur run lost count, so it is not locked")
    return {"spur_dbc": measure.reference_spur(time, waves["vctrl"], references, fit.gain, REFERENCE,
                                               SPUR_PERIODS)}


def power_stage(oscillator, folder):
    """The N = 24 calibration and start, then the power run."""
    fit = start_run(oscillator, fit_corner(oscillator, POWER_DIVIDE))
    return power_run(oscillator.corner, fit, folder)


def power_run(corner, fit, folder):
    """Ten reference cycles from the release. The window spans the last nine."""
    periods = COUNT_PERIODS - 1
    time, waves, references, divided, outputs = core_run(corner, fit, folder, "power", 0.0, "power", periods)
    if divided.size < periods + 1:
        raise LoopError(f"power run has {divided.size} divided edges, {periods + 1} needed")
    start, stop = divided[0], divided[periods]
    inside = outputs[(outputs >= start) & (outputs <= stop)]
    measure.locked_frequency((inside.size - 1) / (inside[-1] - inside[0]), fit.divide, REFERENCE, TOLERANCE)
    if measure.count_error(divided, references, outputs, fit.divide, periods):
        raise LoopError("the power run lost count, so it is not locked")
    watts = measure.average_power(time, waves["supply"], corner.vdd, start, stop)
    spur = measure.reference_spur(time, waves["vctrl"], references, fit.gain, REFERENCE, SPUR_PERIODS)
    return {"power_mw": watts * 1e3, "spur_dbc": spur}


# ---------------------------------------------------------------------------
# Model comparison
# ---------------------------------------------------------------------------
def model_fit(corner, oscillator, fit, folder):
    """The model's block fits at this corner, its detector table at the loop's trim and vctrl, refined at lock.

    The band's curve and the Vmid points of the bands that the search
    visited come from this bench's own oscillator points, and the divider is
    checked up to the band's top, because the model runs only this band
    here. The other bands of its fit are extrapolated from the searched
    ones; only the fit's check that band frequencies rise with the code
    reads them.
    """
    import model
    middle = round(oscillator.level("mid"), 6)
    searched = {band: (point.frequency, point.fine) for (band, control, settle), point in oscillator.points.items()
                if control == middle and settle == RING_SETTLE}
    points = [point for point in fit.points if point.band == fit.band]
    centre = [(point.frequency, point.fine) for point in points if point.control == middle]
    others = [(point.frequency, point.fine) for point in points if point.control != middle]
    if len(centre) != 1 or len(others) < 2:
        raise LoopError(f"band {fit.band} has {len(centre)} points at Vmid and {len(others)} elsewhere")
    top = MARGIN * max(frequency for frequency, _ in others)
    corner_fit = model.fit_corner(corner, folder, fit.trim, fit.control, {fit.band: (centre[0], others)}, top,
                                  searched)
    corner_fit = model.lock_fit(corner, folder, corner_fit, fit.divide, fit.trim, fit.control)
    spicerun.note(f"model fit at N {fit.divide}: detector zero {corner_fit.detector_zero * 1e12:+.1f} ps, "
                  f"gain {corner_fit.detector_gain:.3f} Icp at lock")
    CPU["model"] = model.CPU.seconds
    return corner_fit


def model_comparison(corner_fit, fit, folder, transistor_phase, transistor_frequency):
    import model
    figures = {}
    before = model.CPU.seconds
    for name, run, transistor in (("phase_step_error_pct", model.phase_step, transistor_phase),
                                  ("frequency_step_error_pct", model.frequency_step, transistor_frequency)):
        times, errors = run(corner_fit, fit.divide, fit.band, fit.trim, folder)
        response = step_response(times, errors, 0.0)
        figures[name] = measure.track_difference(response, transistor, PERIOD) * 100

        # settling to BOUND, interpolated between edges, for the log alone
        settled = [measure.settling_crossing(*track, BOUND, 0.0) * 1e6 for track in (response, transistor)]
        spicerun.note(f"{name}: model peak {np.max(np.abs(response[1])) * 1e12:.0f} ps, settling {settled[0]:.3f} us; "
                      f"settling run peak {np.max(np.abs(transistor[1])) * 1e12:.0f} ps, settling {settled[1]:.3f} us")
    CPU["model"] = CPU.get("model", 0.0) + model.CPU.seconds - before
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def report(figures):
    for name, value in figures.items():
        spicerun.figure(name, value)


def main():
    import wake
    corner = spicerun.Corner()
    folder = corner.folder / "loop"
    oscillator = Oscillator(corner, folder / "oscillator")

    try:
        fit = start_run(oscillator, fit_corner(oscillator, LOCK_DIVIDE))
        report({"band": fit.band, "trim": fit.trim, "kv_mhz_v": fit.gain / 1e6, "vctrl_lock_v": fit.control,
                "divider_delay_ns": fit.delay * 1e9, "release_latency_ns": fit.latency * 1e9})

        # The settling, count, power and model stages are independent, and
        # two run at a time. make check leaves signoff a quarter of the cores
        # fewer than the machine has, for the second stage of each loop
        # corner, because a pfdcp sample among eleven other runs on eight
        # cores took 1.27 times its CPU alone. Power is specified at the
        # typical corner alone, so only there is the N = 24 run spent. Its
        # ten cycles in lock give the spur there, and the other corners run
        # ten cycles at N = 23 for it. Longest first.
        stages = {}
        if corner.name == "tt":
            stages["power"] = (power_stage, oscillator, folder)
        else:
            stages["spur"] = (spur_run, corner, fit, folder)
        stages.update({"count":  (count_run, corner, fit, folder),
                       "wake":   (wake.wake_run, corner, fit, folder),
                       "model":  (model_fit, corner, oscillator, fit, folder / "model"),
                       "preset": (preset_run, corner, oscillator, fit, folder),
                       "locked": (locked_run, corner, oscillator, fit, folder)})
        results = in_parallel(stages)
        settled, transistor_phase, transistor_frequency = results["locked"]
        report(results["preset"])
        report(settled)
        report(results["count"])
        wake_figures, CPU["wake"] = results["wake"]
        report(wake_figures)
        report(results["power"] if "power" in results else results["spur"])
        report(model_comparison(results["model"], fit, folder / "model", transistor_phase, transistor_frequency))
    finally:
        report({f"cpu_{stage}_s": seconds for stage, seconds in CPU.items()})
        report({"cpu_total_s": sum(CPU.values())})


if __name__ == "__main__":
    errors = [measure.MeasureError, LoopError]
    try:
        import loopgain
        errors.append(loopgain.LoopError)
    except ImportError:
        pass
    spicerun.entry(main, "loop", *errors)
