#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   block fits and the loop model with the real logic
# ---------------------------------------------------------------------------
import concurrent.futures
import multiprocessing
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent))
import budget
import gatefit
import loop
import loopgain
import measure
import spicerun

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
REFERENCE    = 50e6
PERIOD       = 1 / REFERENCE
MID_SHARE    = 0.85 / 1.80
LOW_SHARE    = 0.55 / 1.80
HIGH_SHARE   = 1.15 / 1.80
CONTROL_LOW  = 0.50
CONTROL_HIGH = 1.20
DIVIDES      = (16, 20, 24)

# block runs at once, as the loop bench's stages
WORKERS      = 2

# ib_cco's next stage in the pump and detector decks
REFERENCE_LOAD = """* the cco's reference diode, Mn_ref and R_deg_ref, on ib_cco
xref    ib_cco ib_cco ref_source 0 sky130_fd_pr__nfet_01v8 l=4 w=2.2 mult=4 m=4
xdegen  0 ref_source 0 sky130_fd_pr__res_high_po w=0.35 l=50 mult=4 m=4"""

# ib_dcc's next stage in the decks without the output path
CORRECTOR_LOAD = """* the duty corrector's input diode, Mn_ib, on ib_dcc
xdccin  ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 l=2 w=2 mult=5 m=5"""
OUTPUTS      = ROOT / "spice/outputs.spice"
OUTPUTS_LOAD = ROOT / "spice/outputs_load.spice"
EDGE         = 100e-12
BOUND        = 100e-12
HOLD         = 8
CHECK_STEP   = 30e-12

# gm table of the fit file
GM_POINTS    = 15
GM_STEP      = 0.05

# oscillator runs
SEARCH_BANDS = (0, 8, 16, 24, 31)
FIRST_DWELL  = 50e-9
DWELL        = 30e-9
LAST_DWELL   = 70e-9
POINT_WINDOW = 0.6
FINE_WINDOW  = 4e-9
SEARCH_STEP  = 7e-12
STEP         = 10e-12

# detector runs
# The coarse table covers the range of the loop's errors at trim 6 and
# Vmid, each point after a quiet cycle. The fine table holds 10 ps steps
# around the coarse zero at the trim and vctrl of a lock point, because the
# gain near the zero can be twice the gain 100 ps away.
DETECTOR_TRIM  = 6
COARSE_OFFSETS = (-3e-9, -1e-9, -0.5e-9, -0.3e-9, -0.2e-9, -0.1e-9, 0.0,
                  0.1e-9, 0.2e-9, 0.3e-9, 0.5e-9, 1e-9, 3e-9)
QUIET          = 1
FINE_STEP      = 10e-12
FINE_REACH     = 70e-12
LOCK_MARGIN    = 50e-12
FIRST_EDGE     = 5e-9

# Time steps of at most 25 ps read the fine table's gain up to 3% high at
# tt, against runs at 10 and 15 ps that agree within 0.1%. At 20 ps ngspice
# stopped on a step too small at a reference edge.
COARSE_STEP    = 25e-12
FINE_STEP_MAX  = 15e-12
PIN_SPREAD     = 3e-12

# divclk's source: the last divider cell's output stage, MPO1 and MNO1
DIVIDER_EDGE   = 60e-12
DIVIDER_STAGE  = """xdivp   div divin VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.6
xdivn   div divin 0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=0.8"""

# pump codes: zero, each bit alone, all bits
PUMP_CODES   = (0, 1, 2, 4, 8, 16, 31)

# divider timing run, clocked from a source at mid-range
DIVIDER_MODULI = tuple(range(16, 25))
TIMING_CLOCK   = 1.0e9
TIMING_STEPS   = 10
SELECT_AFTER   = 4

# gate runs
START_STOP     = 6e-6
CHARGE_OPEN    = 2e-6
RELEASE_CHECKS = (1e-6, 4e-6)
PLAIN_FROM     = 1e-6
MINIMUM_TAU    = 1e-9
SUPPLY_RAMP    = 1e-6
READY_STOP     = 2e-6


# ---------------------------------------------------------------------------
# CPU of child processes
# ---------------------------------------------------------------------------
class Clock:
    """CPU seconds of every child, one child at a time."""

    def __init__(self):
        self.seconds = 0.0
        self.runs = []

    def charge(self, name, seconds):
        self.seconds += seconds
        self.runs.append((name, seconds))


CPU = Clock()


def measured(function, *arguments):
    """One measurement in a worker: its result and the CPU its children took."""
    CPU.seconds, CPU.runs = 0.0, []
    result = function(*arguments)
    return result, list(CPU.runs)


def in_parallel(tasks, workers):
    """{name: result} of independent measurements, workers at a time in forked workers.

    Each worker charges its own children, and the charges are added here in
    the order given. With one worker the tasks run here in that order.
    """
    if workers <= 1:
        return {name: function(*arguments) for name, (function, *arguments) in tasks.items()}
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = {name: pool.submit(measured, *task) for name, task in tasks.items()}
        results = {}
        for name, future in futures.items():
            results[name], runs = future.result()
            for run, seconds in runs:
                CPU.charge(run, seconds)
    return results


def child(command, folder, name):
    """Run one child process and charge its CPU. Returns the finished process and its seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU.charge(name, seconds)
    return done, seconds


def spice(deck, folder, name):
    """One ngspice batch run, checked as spicerun does, CPU measured per child."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done, seconds = child(["ngspice", "-b", f"{name}.sp"], folder, name)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    found = spicerun.ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit {done.returncode}"
        raise spicerun.SimulationError(f"{name}: ngspice failed ({reason}), see {folder / name}.log")
    spicerun.note(f"{name}: {seconds:.1f} s of CPU")
    return text


# ---------------------------------------------------------------------------
# Shared netlist pieces
# ---------------------------------------------------------------------------
def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def code_sources(prefix, width, parameter):
    """Static code bits set from a deck parameter (0 to 31)."""
    lines = []
    for bit in reversed(range(width)):
        level = f"{{vdd * (floor({parameter} / {2 ** bit}) - 2 * floor({parameter} / {2 ** (bit + 1)}))}}"
        lines.append(f"v{prefix}{bit:<6} {prefix}{bit:<6} 0 {level}")
    return "\n".join(lines)


def oscillator_path(band_sources, whole=True):
    """Bias, gm and cco with the output path and the first divider cell's pin as loads.

    charge is held high. It changes nothing at DC, and it keeps the DAC gate
    on its diode, so a band step cannot leave a charge on the gate filter
    that would take microseconds to leak away. The text includes the output
    path's level itself, because the noise budget's decks take it whole.
    Runs that read only the frequency take whole=False, which puts the
    output path's input network in place of the path.
    """
    if whole:
        include, output = OUTPUTS, f"xout    VDD 0 en VDD osc ib_dcc fout fout_n fdiv outputs\n.ic {loop.corrector_preset()}"
        stages = """* cdiv: div23_first's clock pin, 7 fF of charge over swing at tt, ss and
* ff, in place of the divider, which costs 40% of a run
cdiv    fdiv  0 7f
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
cload   fout  0 100f
cloadn  fout_n 0 100f
cw_if   ifine 0 8f
cw_osc  osc   0 5f
cw_fdiv fdiv  0 5f"""
    else:
        include, output = OUTPUTS_LOAD, "xout    VDD 0 osc ib_dcc restored outputs_load"
        stages = """xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
cw_if   ifine 0 8f
cw_osc  osc   0 5f"""
    return f""".include "{include}"

* codes and control
{band_sources}
vcharge charge 0 {{vdd}}
vengm   engm   0 {{vdd}}

* oscillator path, gm current sensed into the summing node
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc 0 ready bias
xgm     VDD 0 engm vctrl ib_gm fine gm
vsense  ifine fine 0
xcco    VDD 0 en charge {bus("band", 5)} ib_cco ifine osc cco
{output}

* next stages and wire loads as in the core
{stages}
"""


# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------
def boundaries(count):
    """End time of each point: a long first point to start the ring, a longer last one.

    At ss and -40 C the ring overshoots band 31 by 0.7% about 15 ns after
    its start and is within 0.1% of its final frequency from about 40 ns,
    so the first point holds 50 ns. The last,
    band 0 after band 8 at ss, falls from 0.75 to 0.44 GHz with a time
    constant of about 9 ns, so it holds 70 ns.
    """
    ends = [FIRST_DWELL + index * DWELL for index in range(count)]
    if count > 1:
        ends[-1] += LAST_DWELL - DWELL
    return ends


def stepped(points, ends, level):
    """PWL text of a value held per point, with 50 ps steps between points."""
    values = [f"0 {level(points[0]):.4f}"]
    for index in range(1, len(points)):
        before, after = level(points[index - 1]), level(points[index])
        if after != before:
            values += [f"{ends[index - 1]:.4e} {before:.4f}", f"{ends[index - 1] + 50e-12:.4e} {after:.4f}"]
    return f"pwl({' '.join(values)})"


def oscillator_deck(corner, points, save, step):
    ends = boundaries(len(points))
    bits = "\n".join(
        f"vband{bit:<6} band{bit:<6} 0 "
        + stepped(points, ends, lambda point, bit=bit: corner.vdd * (point[0] >> bit & 1))
        for bit in reversed(range(5)))
    return f"""model: oscillator frequency and fine current, one point after another
{corner.includes()}
.option method=trap

vdd     VDD    0 {{vdd}}
ven     en     0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vctrl   vctrl  0 {stepped(points, ends, lambda point: point[1])}
{oscillator_path(bits, whole=False)}
.control
set num_threads=1
set wr_singlescale
tran {step:.3e} {ends[-1]:.4e} 0 {step:.3e}
wrdata {save} v(restored) i(vsense)
.endc
.end
"""


def curve_points(corner, folder, bands, levels, step=STEP):
    """{(band, vctrl): (frequency, fine current)} from one run through every point.

    The ring is started once and the points follow each other, because a
    fresh start costs more than a settled ring takes to move to the next
    point. The ring takes some 10 ns to follow a step of band or vctrl, so
    each point's frequency is extrapolated from the periods of the last 60%
    of its dwell.
    """
    folder.mkdir(parents=True, exist_ok=True)
    # Fast points first, because the ring starts soonest at a high current
    # and settles slowest at a low one. The bands snake at each level, so a
    # step changes either the band or vctrl, never both.
    points = []
    for index, volts in enumerate(sorted(levels, reverse=True)):
        order = sorted(bands, reverse=index % 2 == 0)
        points += [(band, volts) for band in order]
    save = folder / "points.txt"
    spice(oscillator_deck(corner, points, save, step), folder, folder.name)
    time, waves = measure.read_wrdata(save, ["restored", "fine"])
    edges = measure.crossings(time, waves["restored"], corner.vdd / 2, "rise")
    found = {}
    ends = boundaries(len(points))
    for point, start, stop in zip(points, [0.0] + ends[:-1], ends):
        window = POINT_WINDOW * (stop - start)
        frequency = loopgain.settled_frequency(edges[edges <= stop], stop - window, skip=0)
        if frequency * step * 50 > 1.0:
            raise loopgain.LoopError(f"{frequency / 1e9:.3f} GHz at band {point[0]} is too fast for the time step")
        stop = min(stop, time[-1])
        found[point] = (frequency, loopgain.window_mean(time, waves["fine"], stop - FINE_WINDOW, stop))
    return found


# ---------------------------------------------------------------------------
# Pump current per trim code
# ---------------------------------------------------------------------------
def pump_deck(corner, folder):
    runs = []
    last = len(PUMP_CODES) - 1
    for direction, up, down, sweep in (("up", 1, 0, f"0 {last} 1"), ("down", 0, 1, f"0 {last} 1"),
                                       ("idle", 0, 0, f"{last} {last} 1")):
        runs += [f"alter vup dc={up * corner.vdd:g}", f"alter vupb dc={(1 - up) * corner.vdd:g}",
                 f"alter vdn dc={down * corner.vdd:g}", f"alter vdnb dc={(1 - down) * corner.vdd:g}",
                 f"dc vcode {sweep}", f"wrdata {folder}/pump_{direction}.txt i(vhold)"]
    runs = "\n".join(runs)

    # The sweep index picks the code from a table, so only zero, each bit
    # alone and 31 are solved. The other codes follow from the bit weights.
    table = ", ".join(f"{index}, {code}" for index, code in enumerate(PUMP_CODES))
    code = f"pwl(v(code), {table})"
    bits = "\n".join(f"btrim{bit} trim{bit} 0 v = {corner.vdd:g} * (floor(({code} + 0.01) / {2 ** bit}) - "
                     f"2 * floor(({code} + 0.01) / {2 ** (bit + 1)}))" for bit in reversed(range(5)))
    return f"""model: pump current per trim code, DC sweep of the code
{corner.includes()}
.option method=trap

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vup     up     0 0
vupb    upb    0 {{vdd}}
vdn     dn     0 0
vdnb    dnb    0 {{vdd}}
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 0
vcode   code   0 0
{bits}

* pump into the filter node held at Vmid
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc 0 ready bias
xcp     VDD 0 en up upb dn dnb {bus("trim", 5)} preset psel1 psel0 ib_buf vctrl vc1 cp
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm fine gm
vhold   vctrl  0 {MID_SHARE * corner.vdd:.4f}
vfine   fine   0 {corner.vdd - 0.7:.3f}
{REFERENCE_LOAD}
{CORRECTOR_LOAD}

.control
set num_threads=1
set wr_singlescale
{runs}
.endc
.end
"""


def pump_currents(corner, folder):
    """Icp per trim code for up and down (A, both positive) and the idle leakage (A, into vctrl)."""
    spice(pump_deck(corner, folder), folder, "pump")
    return read_pump(folder)


def read_pump(folder):
    """Pump tables from the three sweep files in folder."""
    found = {}
    for direction in ("up", "down"):
        steps, waves = measure.read_wrdata(Path(folder) / f"pump_{direction}.txt", ["current"])
        if steps.size != len(PUMP_CODES) or np.any(np.abs(steps - np.arange(len(PUMP_CODES))) > 1e-6):
            raise loopgain.LoopError(f"pump sweep {direction} does not hold {len(PUMP_CODES)} codes")
        found[direction] = dict(zip(PUMP_CODES, waves["current"]))
    _, idle = measure.read_wrdata(Path(folder) / "pump_idle.txt", ["current"])
    up, down = loopgain.pump_table(found["up"], found["down"])
    return up, down, float(idle["current"][0])


# ---------------------------------------------------------------------------
# Filter impedance and gm
# ---------------------------------------------------------------------------
def filter_deck(corner, folder):
    ac = []
    for index, level in enumerate(gm_levels(corner)):
        ac += [f"alter vlevel dc={level:.4f}", "ac dec 20 1k 1g", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
               "let gr = real(i(vsense))", "let gi = imag(i(vsense))", f"wrdata {folder}/node_ac_{index}.txt zr zi gr gi"]
    ac = "\n".join(ac)
    return f"""model: filter node impedance and gm transfer, idle pump
{corner.includes()}
.option method=trap

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vup     up     0 0
vupb    upb    0 {{vdd}}
vdn     dn     0 0
vdnb    dnb    0 {{vdd}}
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 0
vcharge charge 0 0
{code_sources("trim", 5, 16)}
{code_sources("band", 5, 16)}

* the node as in the core: pump, filter, gm and wire
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xcp     VDD 0 en up upb dn dnb {bus("trim", 5)} preset psel1 psel0 ib_buf vctrl vc1 cp
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm fine gm
vsense  ifine fine 0
xcco    VDD 0 en charge {bus("band", 5)} ib_cco ifine osc cco
cw_vc   vctrl  0 10f
cw_if   ifine  0 8f
cw_osc  osc    0 5f
{CORRECTOR_LOAD}

* The node is held at its level through a choke, open above a few hertz, so
* the test current sees only the node's own impedance.
vlevel  level  0 dc {MID_SHARE * corner.vdd:.4f}
lchoke  level  vctrl 1e6
itest   0 vctrl dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
dc vlevel {CONTROL_LOW:.3f} {CONTROL_LOW + GM_STEP * (GM_POINTS - 0.5):.3f} {GM_STEP:.3f}
wrdata {folder}/fine_dc.txt v(vctrl) i(vsense)
{ac}
.endc
.end
"""


def gm_levels(corner):
    """Control levels of the AC runs, Vmid first."""
    return (MID_SHARE * corner.vdd, CONTROL_LOW, CONTROL_HIGH)


def filter_and_gm(corner, folder):
    """gm DC curve, node impedance at Vmid, and gm transfer at each AC level."""
    folder.mkdir(parents=True, exist_ok=True)
    spice(filter_deck(corner, folder), folder, "filter")
    _, waves = measure.read_wrdata(folder / "fine_dc.txt", ["vctrl", "fine"])
    transfers = []
    for index, _ in enumerate(gm_levels(corner)):
        frequency, ac = measure.read_wrdata(folder / f"node_ac_{index}.txt", ["zr", "zi", "gr", "gi"])
        impedance = ac["zr"] + 1j * ac["zi"]
        transfers.append((ac["gr"] + 1j * ac["gi"]) / impedance)
        if index == 0:
            node = (frequency, impedance)
    if np.any(np.diff(waves["fine"]) < 0) or waves["fine"][-1] <= waves["fine"][0]:
        raise loopgain.LoopError("gm current falls with vctrl")
    return waves["vctrl"], waves["fine"], node[0], node[1], transfers


# ---------------------------------------------------------------------------
# Detector into the real pump
# ---------------------------------------------------------------------------
def divided_pwl(edges, vdd, high):
    """Input of the divider's output stage, falling where divclk is to rise."""
    points = [f"0 {vdd:g}"]
    for edge in edges:
        start = edge - DIVIDER_EDGE / 2
        points += [f"{start:.5e} {vdd:g}", f"{start + DIVIDER_EDGE:.5e} 0",
                   f"{start + high:.5e} 0", f"{start + high + DIVIDER_EDGE:.5e} {vdd:g}"]
    return " ".join(points)


def coarse_schedule():
    """Offset of every cycle and the cycles measured: each coarse offset after QUIET cycles at zero."""
    offsets, measured = [], []
    for offset in COARSE_OFFSETS:
        offsets += [0.0] * QUIET + [offset]
        measured.append(len(offsets) - 1)
    return offsets, measured


def fine_schedule(centre):
    """One quiet cycle at centre, then a ramp of FINE_STEP from FINE_REACH below it to FINE_REACH above."""
    steps = int(round(FINE_REACH / FINE_STEP))
    ramp = [centre + FINE_STEP * index for index in range(-steps, steps + 1)]
    return [centre] + ramp, list(range(1, len(ramp) + 1))


def detector_deck(corner, save, trim, level, offsets, step=COARSE_STEP):
    """The detector and pump as pll_path wires them, into the free filter from level."""
    reference = [FIRST_EDGE + index * PERIOD for index in range(len(offsets))]
    divided = [edge + offset for edge, offset in zip(reference, offsets)]
    high = loop.REFERENCE_DUTY * PERIOD
    stop = FIRST_EDGE + len(offsets) * PERIOD
    return f"""model: detector characteristic into the real filter, trim {trim}, vctrl from {level:.3f} V
{corner.includes()}
.option method=trap

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 0
{code_sources("trim", 5, trim)}

* crystal reference through its source impedance, divclk from its own stage
vref    refsrc 0 pwl({loop.reference_pwl(edges=reference, high_time=high)})
rref    refsrc ref {loop.SOURCE:g}
vdiv    divin  0 pwl({divided_pwl(divided, corner.vdd, high)})
{DIVIDER_STAGE}
cw_div  div    0 5f
cclock  div    0 {loop.CLOCK_PIN:.3g}

* detector and pump into the free filter, the pump's current through vprobe
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc 0 ready bias
xpfd    VDD 0 en ref div up upb dn dnb pfd
xcp     VDD 0 en up upb dn dnb {bus("trim", 5)} preset psel1 psel0 ib_buf pumped vc1 cp
vprobe  pumped vctrl 0
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm fine gm
vfine   fine   0 {corner.vdd - 0.7:.3f}
{REFERENCE_LOAD}
{CORRECTOR_LOAD}
cw_up   up     0 4f
cw_dn   dn     0 4f
cw_upb  upb    0 4f
cw_dnb  dnb    0 4f
cw_vc   vctrl  0 10f
.ic v(vctrl)={level:.4f} v(vc1)={level:.4f}

.control
set num_threads=1
set wr_singlescale
tran 5p {stop:.4e} 0 {step * 1e12:.0f}p
wrdata {save} v(ref) v(div) v(up) v(dn) i(vprobe)
.endc
.end
"""


@dataclass
class DetectorRun:
    offsets: np.ndarray
    charges: np.ndarray
    widths: np.ndarray
    sources: np.ndarray
    delay: float = 0.0


def detector(corner, folder, name, trim, level, offsets, measured, step=COARSE_STEP):
    """Offset at the pins, net charge and up and dn widths of each measured cycle, in order of offset.

    The offset is divclk's rising edge less the reference's, both at half
    the supply. The delay is the reference's edge to up in the last
    measured cycle, where divclk comes last.
    """
    save = folder / f"{name}.txt"
    spice(detector_deck(corner, save, trim, level, offsets, step), folder, name)
    time, waves = measure.read_wrdata(save, ["ref", "div", "up", "dn", "pump"])
    level = corner.vdd / 2
    references = measure.crossings(time, waves["ref"], level, "rise")
    divided = measure.crossings(time, waves["div"], level, "rise")
    pins, charges, widths = [], [], []
    for index in measured:
        start = FIRST_EDGE + index * PERIOD - 0.4 * PERIOD
        stop = start + PERIOD
        reference = references[(references >= start) & (references < stop)]
        division = divided[(divided >= start) & (divided < stop)]
        if reference.size != 1 or division.size != 1:
            raise loopgain.LoopError(f"{name}: cycle {index} holds {reference.size} reference and "
                                     f"{division.size} divided edges, one each expected")
        pins.append(division[0] - reference[0])
        charges.append(loopgain.window_mean(time, waves["pump"], start, stop) * PERIOD)
        widths.append([loopgain.pulse_width(time, waves[pulse], level, start, stop) for pulse in ("up", "dn")])
    start = FIRST_EDGE + measured[-1] * PERIOD - 0.4 * PERIOD
    reference = references[(references >= start) & (references < start + PERIOD)]
    up = measure.crossings(time, waves["up"], level, "rise")
    up = up[(up >= start) & (up < start + PERIOD)]
    if up.size != 1:
        raise loopgain.LoopError(f"{name}: {up.size} up edges in the last measured cycle, one expected")
    sources = np.array([offsets[index] for index in measured])
    order = np.argsort(sources)
    run = DetectorRun(offsets=np.array(pins)[order], charges=np.array(charges)[order],
                      widths=np.array(widths)[order], sources=sources[order], delay=float(up[0] - reference[0]))

    # Each cycle's crossings are read to about a picosecond at the run's
    # time step, while the shift from the sources to the pins is the same
    # every cycle, so the table takes the sources moved by the mean shift.
    run.offsets = run.sources + pin_shift(run)
    return run


def coarse_detector(corner, folder, trim, level):
    offsets, measured = coarse_schedule()
    return detector(corner, folder, "detector", trim, level, offsets, measured)


def pin_shift(run):
    """Offset at the pins less the offset set at the sources, the same every cycle."""
    shifts = run.offsets - run.sources
    if np.ptp(shifts) > PIN_SPREAD:
        raise loopgain.LoopError(f"pin offsets move against the sources by {np.ptp(shifts) * 1e12:.1f} ps")
    return float(np.mean(shifts))


def reset_width(run):
    """Width of the later pulse, up or dn, in the measured cycle nearest the zero of the charge."""
    nearest = int(np.argmin(np.abs(run.charges)))
    return float(np.min(run.widths[nearest]))


# ---------------------------------------------------------------------------
# DAC gate charging
# ---------------------------------------------------------------------------
def start_deck(corner, save, run):
    """One gate run: "ready" ramps the supply, "charged" and "plain" start with the bias running."""
    if run == "ready":
        supply = f"pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})"
        held, stop, initial = "VDD", READY_STOP, ""
        saved = "v(ready) v(VDD)"
    else:
        supply = "{vdd}"
        held = f"pwl(0 {{vdd}} {CHARGE_OPEN:.4e} {{vdd}} {CHARGE_OPEN + EDGE:.4e} 0)" if run == "charged" else "0"
        stop, initial = START_STOP, ".ic v(xcco.ngate)=0"
        saved = "i(vprobe) v(xcco.ngate) v(ib_cco)"
    return f"""model: DAC gate charging from empty, {run} run
{corner.includes()}
.option method=trap

vdd     VDD    0 {supply}
ven     en     0 0
vcharge charge 0 {held}
{code_sources("band", 5, 16)}

* the ring is held off, so only the DAC gate moves
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xcco    VDD 0 en charge {bus("band", 5)} ib_cco ifine osc cco
xgm     VDD 0 en vctrl ib_gm ifine gm
vctrl   vctrl  0 {MID_SHARE * corner.vdd:.4f}
xload   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
{CORRECTOR_LOAD}
cready  ready  0 5f

* A replica of one degenerated DAC unit on the gate reads the share of the
* final current, which does not follow the gate voltage linearly.
xprobe  probe xcco.ngate probe_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xdegen  0 probe_source 0 sky130_fd_pr__res_high_po w=0.35 l=50
vprobe  VDD probe 0

* The gate runs start with the gate empty, as after power-up, and the
* supply and bias settled. The ready run ramps the supply from zero.
{initial}

.control
set num_threads=1
set wr_singlescale
tran 1n {stop:.4e} 0 2n
wrdata {save} {saved}
.endc
.end
"""


def start_up(corner, folder):
    """Ready delay from a supply ramp, and the DAC gate charge with charge held and without.

    Returns the fit values bias_start_ns, dac_charge_slew_per_us,
    dac_charge_tau_ns and dac_gate_tau_ns.
    """
    save = folder / "start_ready.txt"
    spice(start_deck(corner, save, "ready"), folder, "start_ready")
    time, waves = measure.read_wrdata(save, ["ready", "supply"])
    ready = gatefit.first_rise(time, waves["ready"], corner.vdd / 2)
    found = {}
    for name in ("charged", "plain"):
        save = folder / f"start_{name}.txt"
        spice(start_deck(corner, save, name), folder, f"start_{name}")
        time, waves = measure.read_wrdata(save, ["unit", "gate", "reference"])
        found[name] = (time, waves["unit"], waves["gate"], waves["reference"])

    # Charge held: the unit current's share slews, then settles. Released,
    # the gate must stay within 1% of its target, the reference node.
    time, unit, gate, reference = found["charged"]
    held = time < CHARGE_OPEN
    final_unit = float(np.interp(CHARGE_OPEN - 10e-9, time, unit))
    final_gate = float(np.interp(CHARGE_OPEN - 10e-9, time, gate))
    if final_unit <= 0 or final_gate <= 0:
        raise loopgain.LoopError("the DAC gate does not charge, the bias reference is missing")
    slew, charge_tau = gatefit.charge_fit(time[held], unit[held], final_unit)
    target = float(reference[-1])
    settled = gatefit.settled_at(time[held], gate[held], target)
    after = [gatefit.error_at(time, gate, target, CHARGE_OPEN + wait) for wait in RELEASE_CHECKS]
    spicerun.note(f"start: ready {ready * 1e9:.0f} ns from the supply ramp, gate within 1% at "
                  f"{settled * 1e9:.0f} ns with charge held, "
                  + ", ".join(f"{error:+.3%} at {wait * 1e6:g} us" for error, wait in zip(after, RELEASE_CHECKS))
                  + " after release")

    # Without charge the gate voltage is fitted, because the current stays
    # under threshold for most of the run.
    time, _, gate, _ = found["plain"]
    gate_tau = loopgain.time_constant(time, gate, final_gate, PLAIN_FROM, START_STOP)
    return {"bias_start_ns":          ready * 1e9,
            "dac_charge_slew_per_us": slew * 1e-6,
            "dac_charge_tau_ns":      max(charge_tau, MINIMUM_TAU) * 1e9,
            "dac_gate_tau_ns":        gate_tau * 1e9}


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
@dataclass
class Fit:
    path: Path
    corner: str
    vdd: float
    vlo: float
    vmid: float
    vhi: float
    resistance: float
    c1: float
    c2: float
    pump: list
    pump_up: list
    pump_down: list
    reset_pulse: float
    detector_delay: float
    errors: list
    charges: list
    gm_pole: float
    control: list
    fine: list
    mid: list
    divider_limit: float
    start_time: float
    values: dict = field(default_factory=dict)
    detector_shift: float = 0.0

    @property
    def detector_gain(self):
        """Gain of detector and pump at the table's zero, in units of Icp."""
        return loopgain.detector_gain(self.errors, self.charges)

    @property
    def detector_zero(self):
        """Error at which the table's charge crosses zero (s)."""
        return loopgain.detector_zero(self.errors, self.charges) * 1e-9

    def fine_current(self, vctrl):
        """ifine in uA at vctrl, as the model reads its gm table."""
        return float(np.interp(vctrl, self.control, np.array(self.fine) * 1e6))

    def frequency(self, band, vctrl):
        current = self.fine_current(vctrl)
        return (self.values[f"osc_f0_hz_{band}"] + self.values[f"osc_f1_hz_per_ua_{band}"] * current
                + self.values[f"osc_f2_hz_per_ua2_{band}"] * current ** 2)


def tuning_gain(fit, band, vctrl, step=0.005):
    """Local Kv in Hz/V of the fitted model at that band and vctrl."""
    return (fit.frequency(band, vctrl + step) - fit.frequency(band, vctrl - step)) / (2 * step)


def candidate_bands(mid_codes, mid_frequencies):
    """The band nearest each target at Vmid, where the search ends."""
    estimate = np.interp(np.arange(32), mid_codes, mid_frequencies)
    return sorted({int(np.argmin(np.abs(estimate - divide * REFERENCE))) for divide in DIVIDES})


def oscillator_fit(mid, curves):
    """f0, f1 and f2 of every band from Vmid points and the measured curves.

    mid is {band: (frequency, fine)} at Vmid, curves {band: [(frequency, fine),
    ...]} over the control range. A measured band gets its own quadratic in
    ifine (uA). Between measured bands f1 and f2 are interpolated in the
    code, and f0 is set so that the band meets its Vmid frequency, which
    comes from a cubic in the code where it was not measured.
    """
    measured = sorted(curves)
    if not measured:
        raise loopgain.LoopError("no band was measured over the control range")
    coefficients = {}
    for band in measured:
        points = curves[band] + [mid[band]]
        coefficients[band] = loopgain.quadratic([fine * 1e6 for _, fine in points], [f for f, _ in points])

    codes = sorted(mid)
    cubic = np.polyfit(codes, [mid[code][0] for code in codes], 3)
    fine_mid = float(np.mean([mid[code][1] for code in codes])) * 1e6
    values = {}
    for band in range(32):
        if band in coefficients:
            f0, f1, f2 = coefficients[band]
        else:
            f1 = float(np.interp(band, measured, [coefficients[code][1] for code in measured]))
            f2 = float(np.interp(band, measured, [coefficients[code][2] for code in measured]))
            target = mid[band][0] if band in mid else float(np.polyval(cubic, band))
            current = mid[band][1] * 1e6 if band in mid else fine_mid
            f0 = target - f1 * current - f2 * current ** 2
        values[f"osc_f0_hz_{band}"] = f0
        values[f"osc_f1_hz_per_ua_{band}"] = f1
        values[f"osc_f2_hz_per_ua2_{band}"] = f2
    return values


def divider_limit(corner, folder, highest):
    """Divider limit from the divider bench's own search, near the top frequency."""
    import divider
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    limit = divider.divider_limit(corner, folder, low=0.9 * highest, high=1.15 * highest)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU.charge("divider", seconds)
    return float(limit)


def timing_deck(corner, save, moduli):
    """The mmd from a clock source through the output path, released once, one divided period at each modulus.

    A new modulus is selected a few cycles into the high time of the period
    that is to use it, before the cells take their selects for that period.
    """
    import divider
    period = 1 / TIMING_CLOCK
    release = divider.LIMIT_SETTLE

    # The first period runs from the release, so the first modulus is held
    # for two periods. launches are the nominal divided rises.
    sequence = (moduli[0],) + tuple(moduli)
    launches = release + period * np.cumsum(sequence)
    stop = launches[-1] + SELECT_AFTER * period
    selects = []
    for bit in range(4):
        levels = [corner.vdd * ((modulus - 16) >> bit & 1) for modulus in sequence]
        points = [f"0 {levels[0]:g}"]
        for launch, before, after in zip(launches, levels[:-1], levels[1:]):
            change = launch + SELECT_AFTER * period
            points += [f"{change:.5e} {before:g}", f"{change + EDGE:.5e} {after:g}"]
        selects.append(f"vn{bit}     nsel{bit}s 0 pwl({' '.join(points)})\n"
                       f"rn{bit}     nsel{bit}s nsel{bit} {divider.DRIVE}")
    selects = "\n".join(selects)
    waves = " ".join(f"v({name})" for name in ["fout"] + divider.CHAIN)
    rise = period / 5
    step = period / TIMING_STEPS
    return f"""model: divider delay and high time, clock source through the output path into the mmd
{corner.includes(divider.MMD, divider.OUTPUTS)}
.option method=trap

vdd     VDD    0 {{vdd}}
vclock  clocks 0 pulse(0 {{vdd}} {period / 4:.4g} {rise:.4g} {rise:.4g} {period / 2 - rise:.4g} {period:.6g})
rclock  clocks osc {divider.CLOCK_R}
vrun    runs   0 pwl(0 0 {release:.5e} 0 {release + EDGE:.5e} {{vdd}})
rrun    runs   run {divider.DRIVE}
{selects}

{divider.clocked_outputs()}
* one logic flip-flop's clock pin on divclk
xdiv    VDD 0 run fdiv nsel3 nsel2 nsel1 nsel0 divclk mmd
cflop   divclk 0 {divider.FLOP_CLOCK}

.control
set num_threads=1
set wr_singlescale
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {save} {waves}
.endc
.end
"""


def divider_timing(corner, folder, moduli=DIVIDER_MODULI):
    """Divider delay (s) and the high time of each modulus (output cycles), from one run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    save = folder / "timing.txt"
    spice(timing_deck(corner, save, moduli), folder, "timing")
    import divider
    names = ["fout"] + divider.CHAIN
    time, waves = measure.read_wrdata(save, names)
    rises = [measure.crossings(time, waves[name], corner.vdd / 2, "rise") for name in names]
    falls = measure.crossings(time, waves["divclk"], corner.vdd / 2, "fall")
    return divider_periods(rises[0], rises[1:-1], rises[-1], falls, moduli)


def divider_periods(output, stages, rises, falls, moduli):
    """Delay and high times from the edges of a run with one divided period at each modulus.

    output holds the rising edges of fout, stages those of fdiv and each
    cell's clock up to the last (divider.CHAIN), rises and falls the
    divided clock's. The divided rises after the first must hold exactly
    the moduli in turn. The delay runs from the fout rise before the fdiv
    edge that launched a divided rise, because the model counts fout rises,
    and is the mean over the moduli. A high time is the divided fall less
    the rise, over the mean output period, and must lie within a quarter
    cycle of a whole number.
    """
    import divider
    try:
        output = divider._edges(output, "output", 3)
        rises = divider._edges(rises, "divided rises", len(moduli) + 1)
        falls = divider._edges(falls, "divided falls", len(moduli))
        launched = divider.launch_edges(rises, stages)
        counts = divider.cycles_per_period(output, launched)
    except measure.MeasureError as error:
        raise loopgain.LoopError(f"divider timing: {error}") from None
    found = list(counts[-len(moduli):])
    if found != list(moduli):
        raise loopgain.LoopError(f"divided periods hold {found} output cycles, {list(moduli)} expected")
    cycle = float(np.mean(np.diff(output)))
    delays, highs = [], {}
    for modulus, rise, launch, following in zip(moduli, rises[-len(moduli) - 1:-1], launched[-len(moduli) - 1:-1],
                                              rises[-len(moduli):]):
        before = output[output <= launch]
        if before.size == 0:
            raise loopgain.LoopError(f"no output edge before the launch of the divided edge at N = {modulus}")
        delays.append(rise - before[-1])
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size != 1:
            raise loopgain.LoopError(f"{fall.size} divided falls in the period at N = {modulus}, one expected")
        cycles = (fall[0] - rise) / cycle
        if abs(cycles - round(cycles)) > 0.25 or not 1 <= round(cycles) < modulus:
            raise loopgain.LoopError(f"divided clock high for {cycles:.2f} output cycles at N = {modulus}")
        highs[modulus] = int(round(cycles))
    return float(np.mean(delays)), highs


def oscillator_points(corner, folder, mid, curves):
    """Band frequencies at Vmid and the curves of the bands near each target, as fit_corner takes them."""
    vmid = MID_SHARE * corner.vdd
    if mid is None:
        points = curve_points(corner, folder / "search", SEARCH_BANDS, [vmid], SEARCH_STEP)
        mid = {band: points[(band, vmid)] for band in SEARCH_BANDS}
    elif len(mid) < 4:
        raise loopgain.LoopError(f"{len(mid)} bands at Vmid, the code cubic needs four")
    mid = dict(mid)
    if curves is None:
        bands = candidate_bands(list(mid), [mid[band][0] for band in mid])
        points = curve_points(corner, folder / "curves", bands, [CONTROL_LOW, vmid, CONTROL_HIGH])
        mid.update({band: points[(band, vmid)] for band in bands})
        curves = {band: [points[(band, CONTROL_LOW)], points[(band, CONTROL_HIGH)]] for band in bands}
    else:
        mid.update({band: centre for band, (centre, _) in curves.items()})
        curves = {band: list(others) for band, (_, others) in curves.items()}
    return mid, curves


def fit_corner(corner, folder, detector_trim=DETECTOR_TRIM, detector_level=None, curves=None, divider_top=None,
               mid=None, workers=1):
    """Measure every block at the corner, fit, and write folder/model.fit.

    The detector table is taken at detector_trim with the filter starting
    from detector_level (Vmid unless given), because the pump's charge
    depends on its current and on where vctrl sits. A bench that has
    measured some bands over the control range already passes them as
    curves, {band: (Vmid point, [other points])} with each point a
    (frequency, fine current) pair, and the divider is then checked up to
    divider_top alone. Its points at Vmid, {band: point} over four bands or
    more, stand in for the search points as mid. The block runs other than
    the divider limit are independent, and run workers at a time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    vlo, vmid, vhi = LOW_SHARE * vdd, MID_SHARE * vdd, HIGH_SHARE * vdd
    level = vmid if detector_level is None else detector_level

    # Block runs, longest first
    found = in_parallel({"detector":   (coarse_detector, corner, folder / "detector", detector_trim, level),
                         "oscillator": (oscillator_points, corner, folder, mid, curves),
                         "timing":     (divider_timing, corner, folder / "timing"),
                         "filter":     (filter_and_gm, corner, folder / "filter"),
                         "pump":       (pump_currents, corner, folder / "pump"),
                         "start":      (start_up, corner, folder / "start")}, workers)

    # Oscillator at Vmid, then over the control range near each target
    mid, curves = found["oscillator"]
    values = oscillator_fit(mid, curves)

    # Pump, filter node and gm
    up, down, leakage = found["pump"]
    pump = (up + down) / 2
    control, fine, frequency, impedance, transfers = found["filter"]
    resistance, c1, c2 = loopgain.filter_fit(frequency, impedance)
    pole = loopgain.slowest_pole(frequency, transfers, 0.5e6, 20e6)

    # Detector and DAC gate
    coarse = found["detector"]
    start = found["start"]

    # Fit-file values
    grid = CONTROL_LOW + GM_STEP * np.arange(GM_POINTS)
    table = np.interp(grid, control, fine)
    values.update({
        "supply_v":          vdd,
        "detector_delay_ps": coarse.delay * 1e12,
        "detector_reset_ps": reset_width(coarse) * 1e12,
        "pump_mismatch":     (up[16] - down[16]) / pump[16],
        "pump_leakage_na":   leakage * 1e9,
        "filter_r_ohm":      resistance,
        "filter_c1_pf":      c1 * 1e12,
        "filter_c2_pf":      c2 * 1e12,
        "gm_points":         GM_POINTS,
        "gm_vctrl_min_v":    CONTROL_LOW,
        "gm_vctrl_step_v":   GM_STEP,
        "gm_pole_mhz":       pole / 1e6,
        **start,
    })
    errors, charges = coarse.offsets * 1e9, coarse.charges / pump[detector_trim] * 1e9
    set_table(values, errors, charges)
    for code in range(32):
        values[f"pump_current_ua_{code}"] = pump[code] * 1e6
    for index, current in enumerate(table):
        values[f"gm_current_ua_{index}"] = current * 1e6

    fit = Fit(path=folder / "model.fit", corner=corner.name, vdd=vdd, vlo=vlo, vmid=vmid, vhi=vhi,
              resistance=resistance, c1=c1, c2=c2, pump=list(pump), pump_up=list(up), pump_down=list(down),
              reset_pulse=reset_width(coarse), detector_delay=coarse.delay,
              errors=list(errors), charges=list(charges), detector_shift=pin_shift(coarse), gm_pole=pole,
              control=list(grid), fine=list(table), mid=[], divider_limit=0.0,
              start_time=(start["bias_start_ns"] + 4 * start["dac_charge_tau_ns"]) * 1e-9, values=values)
    fit.mid = [fit.frequency(band, vmid) for band in range(32)]
    if np.any(np.diff(fit.mid) <= 0):
        raise loopgain.LoopError("fitted band frequencies at Vmid do not rise with the code")

    # Divider, checked above the highest frequency the search and trim reach
    top = fit.frequency(31, CONTROL_HIGH) if divider_top is None else divider_top
    fit.divider_limit = divider_limit(corner, folder / "divider", top)
    values["divider_limit_hz"] = fit.divider_limit
    delay, highs = found["timing"]
    values["divider_delay_ps"] = delay * 1e12
    for modulus, cycles in highs.items():
        values[f"divider_high_cycles_{modulus}"] = cycles
    write_fit(fit, fit.path)
    return fit


def read_fit(path):
    """A Fit rebuilt from a fit file that this bench wrote."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise loopgain.LoopError(f"{path}:{number}: expected a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise loopgain.LoopError(f"{path}:{number}: value is not a number") from None
    try:
        vdd = values["supply_v"]
        pump = [values[f"pump_current_ua_{code}"] * 1e-6 for code in range(32)]
        points = int(values["gm_points"])
        grid = [values["gm_vctrl_min_v"] + values["gm_vctrl_step_v"] * index for index in range(points)]
        fine = [values[f"gm_current_ua_{index}"] * 1e-6 for index in range(points)]
        fit = Fit(path=Path(path), corner="", vdd=vdd, vlo=LOW_SHARE * vdd, vmid=MID_SHARE * vdd,
                  vhi=HIGH_SHARE * vdd, resistance=values["filter_r_ohm"], c1=values["filter_c1_pf"] * 1e-12,
                  c2=values["filter_c2_pf"] * 1e-12, pump=pump, pump_up=pump, pump_down=pump,
                  reset_pulse=values["detector_reset_ps"] * 1e-12,
                  detector_delay=values["detector_delay_ps"] * 1e-12,
                  errors=[values[f"detector_error_ns_{i}"] for i in range(int(values["detector_points"]))],
                  charges=[values[f"detector_charge_ns_{i}"] for i in range(int(values["detector_points"]))],
                  gm_pole=values["gm_pole_mhz"] * 1e6,
                  control=grid, fine=fine, mid=[], divider_limit=values["divider_limit_hz"],
                  start_time=(values["bias_start_ns"] + 4 * values["dac_charge_tau_ns"]) * 1e-9, values=values)
        fit.mid = [fit.frequency(band, fit.vmid) for band in range(32)]
    except KeyError as missing:
        raise loopgain.LoopError(f"{path}: no {missing} in the fit file") from None
    return fit


def set_table(values, errors, charges):
    """Put a detector table (ns, ns of Icp) into fit-file values in place of any earlier one."""
    for name in [name for name in values if name.startswith(("detector_error_ns_", "detector_charge_ns_"))]:
        del values[name]
    values["detector_points"] = len(errors)
    for index, (error, charge) in enumerate(zip(errors, charges)):
        values[f"detector_error_ns_{index}"] = float(error)
        values[f"detector_charge_ns_{index}"] = float(charge)


def centred(errors, charges, centre):
    """Whether the zero of a fine table (ns, ns of Icp) lies within FINE_REACH - LOCK_MARGIN of its centre (s)."""
    zero = loopgain.detector_zero(errors, charges) * 1e-9
    return abs(zero - centre) <= FINE_REACH - LOCK_MARGIN + 1e-13, zero


def lock_fit(corner, folder, fit, name, trim, vctrl):
    """The fit with its detector table refined at a lock point, written to folder/model_NAME.fit.

    The fine run is centred on the coarse table's zero, taken back to the
    sources by the pin shift. Its own zero must lie close enough to that
    centre for its points to reach LOCK_MARGIN either side of it, or it runs
    once more about the zero that it found. The coarse points outside the
    fine ones keep their charge in units of their own Icp.
    """
    folder = Path(folder)
    shift = fit.detector_shift
    zero = fit.detector_zero
    for attempt in (1, 2):
        offsets, measured = fine_schedule(zero - shift)
        run = detector(corner, folder / "detector", f"detector_{name}_{attempt}", trim, vctrl, offsets, measured,
                       FINE_STEP_MAX)
        fine_errors, fine_charges = run.offsets * 1e9, run.charges / fit.pump[trim] * 1e9
        inside, found = centred(fine_errors, fine_charges, zero)
        if inside:
            break
        spicerun.note(f"fine detector run {name}: zero at {found * 1e12:+.1f} ps, off its centre at "
                      f"{zero * 1e12:+.1f} ps, run again about it")
        zero = found
    else:
        raise loopgain.LoopError(f"fine detector run {name}: zero at {found * 1e12:+.1f} ps, more than "
                                 f"{(FINE_REACH - LOCK_MARGIN) * 1e12:.0f} ps from its centre at "
                                 f"{zero * 1e12:+.1f} ps after two runs")
    errors, charges = loopgain.merged_table(fit.errors, fit.charges, fine_errors, fine_charges)
    values = dict(fit.values)
    set_table(values, errors, charges)
    values["detector_reset_ps"] = reset_width(run) * 1e12
    refined = replace(fit, path=folder / f"model_{name}.fit", errors=list(errors), charges=list(charges),
                      reset_pulse=reset_width(run), values=values)
    write_fit(refined, refined.path)
    return refined


def write_fit(fit, path):
    """The fit file in the model's format, one name and value a line."""
    width = max(len(name) for name in fit.values)
    lines = [f"# model fit at {fit.corner}, {fit.vdd:.2f} V"]
    lines += [f"{name:<{width}}  {value:.9g}" for name, value in fit.values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ---------------------------------------------------------------------------
# Model runs in Icarus
# ---------------------------------------------------------------------------
SOURCES = {"lock": ["model/pll_core_model.sv", "model/argontxclock_model.sv", "rtl/*.sv", "model/lock_tb.sv"],
           "step": ["model/pll_core_model.sv", "model/step_tb.sv"]}


def compile_bench(name, folder):
    """Compile one testbench with iverilog, once a folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    if image.is_file():
        return image
    files = [str(path) for pattern in SOURCES[name] for path in sorted(ROOT.glob(pattern))]
    if len(files) < len(SOURCES[name]):
        raise spicerun.SimulationError(f"{name}: sources missing, found {files}")
    done, _ = child(["iverilog", "-g2012", "-o", str(image), *files], folder, f"iverilog {name}")
    if done.returncode != 0:
        (folder / f"{name}_compile.log").write_text(done.stdout + done.stderr)
        raise spicerun.SimulationError(f"{name}: iverilog failed, see {folder / name}_compile.log")
    return image


def simulate(fit, name, folder, label, arguments):
    """One vvp run. Returns the parsed log (reference, divided, events, values)."""
    image = compile_bench(name, folder)
    command = ["vvp", "-n", str(image), f"+fit={Path(fit.path).resolve()}", *arguments]
    done, seconds = child(command, folder, label)
    text = done.stdout + done.stderr
    (Path(folder) / f"{label}.log").write_text(text)
    spicerun.note(f"{label}: {seconds:.1f} s of CPU")
    if done.returncode != 0:
        lines = [line for line in text.splitlines() if "ERROR" in line or "FATAL" in line or "fatal" in line]
        raise spicerun.SimulationError(f"{label}: vvp exit {done.returncode}: {lines[0] if lines else 'no message'}")
    return loopgain.read_log(text)


def track(reference, divided, start, stop):
    """Reference edges in [start, stop) and their phase errors."""
    window = reference[(reference >= start) & (reference < stop)]
    if window.size == 0:
        raise loopgain.LoopError(f"no reference edges in [{start:.4g}, {stop:.4g}] s")
    return window, loopgain.phase_errors(window, divided)


def lock_run(fit, divide, folder, relock, label="lock"):
    """Cold lock (and relock) at N = divide. Returns a dict of figures and codes."""
    reference, divided, events, values = simulate(
        fit, "lock", folder, f"{label}_{divide}", [f"+divide={divide}", f"+relock={1 if relock else 0}"])
    end = events.get("STANDBY", events["END"])
    times, errors = track(reference, divided, events["COLD"], end)
    found = {"cold_lock": loopgain.lock_time(times, errors, events["COLD"], BOUND, HOLD),
             "band": int(values["COLD_band"]), "trim": int(values["COLD_trim"]), "vctrl": values["COLD_vctrl"]}
    if relock:
        times, errors = track(reference, divided, events["WAKE"], events["END"])
        found["relock"] = loopgain.lock_time(times, errors, events["WAKE"], BOUND, HOLD)
        if (values["WAKE_band"], values["WAKE_trim"]) != (values["COLD_band"], values["COLD_trim"]):
            raise loopgain.LoopError(f"codes changed over standby at N = {divide}")
    return found


def calibrate(fit, divide, folder):
    """Band and trim that the logic settles on at N = divide, and vctrl once locked."""
    found = lock_run(fit, divide, folder, relock=False, label="calibrate")
    return found["band"], found["trim"], found["vctrl"]


def step_run(fit, divide, band, trim, folder, cycles, frequency, size=1e-9):
    label = f"{'frequency' if frequency else 'phase'}_step_{divide}_{band}_{trim}_{size * 1e12:.0f}"
    reference, divided, events, _ = simulate(
        fit, "step", folder, label,
        [f"+divide={divide}", f"+band={band}", f"+trim={trim}", f"+cycles={cycles}", f"+frequency={int(frequency)}",
         f"+step_ns={size * 1e9:.4f}"])
    step = events["STEP"]
    before = reference[reference < step][-5:]
    after = reference[reference >= step]
    times = np.concatenate([before, after])
    errors = loopgain.phase_errors(times, divided)
    if np.max(np.abs(errors[:5])) > BOUND:
        raise loopgain.LoopError(f"{label}: not in lock before the step ({np.max(np.abs(errors[:5])) * 1e12:.0f} ps)")
    return times - step, errors


def phase_step(fit, divide, band, trim, folder, cycles=150, size=1e-9):
    """Phase error at each reference edge around a reference phase step (1 ns), in lock."""
    return step_run(fit, divide, band, trim, folder, cycles, False, size)


def frequency_step(fit, divide, band, trim, folder, cycles=150):
    """Phase error at each reference edge around a 50 to 50.5 MHz reference step, in lock."""
    return step_run(fit, divide, band, trim, folder, cycles, True)


# ---------------------------------------------------------------------------
# Loop gain of the fitted model
# ---------------------------------------------------------------------------
def loop_values(fit, divide, band, trim, vctrl):
    """Loop-gain arguments at these codes: Icp, R, C1, C2, Kv, N, pole, T, delay.

    Icp is scaled by the detector's small-signal gain from the measured
    charge table, which the model itself follows near lock. The loop delay
    is the detector's and the divider's, both from the fit.
    """
    if "divider_delay_ps" not in fit.values:
        raise loopgain.LoopError(f"{fit.path}: the fit holds no divider_delay_ps")
    delay = fit.detector_delay + fit.values["divider_delay_ps"] * 1e-12
    return (fit.pump[trim] * fit.detector_gain, fit.resistance, fit.c1, fit.c2, tuning_gain(fit, band, vctrl), divide,
            fit.gm_pole, PERIOD, delay)


def loop_margin(fit, divide, band, trim, vctrl):
    """Open-loop crossover (Hz) and phase margin (degrees) at these codes."""
    return loopgain.margin(*loop_values(fit, divide, band, trim, vctrl))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = spicerun.Corner()
    folder = corner.folder / "model"
    fit = fit_corner(corner, folder, workers=WORKERS)
    spicerun.note(f"fit at {corner.name}: R {fit.resistance / 1e3:.2f} kOhm, C1 {fit.c1 * 1e12:.2f} pF, "
                  f"C2 {fit.c2 * 1e12:.3f} pF, gm pole {fit.gm_pole / 1e6:.1f} MHz, "
                  f"Icp(16) {fit.pump[16] * 1e6:.1f} uA, reset {fit.reset_pulse * 1e12:.0f} ps, "
                  f"divider limit {fit.divider_limit / 1e9:.2f} GHz, divider delay "
                  f"{fit.values['divider_delay_ps']:.0f} ps, high for "
                  + ", ".join(f"{fit.values[f'divider_high_cycles_{modulus}']:.0f}" for modulus in DIVIDER_MODULI)
                  + " output cycles at N = 16 to 24")

    # Codes and lock level that the logic settles on at each N. The search
    # and trim run with the loop open, so the detector table cannot move them.
    codes = {divide: calibrate(fit, divide, folder / "icarus") for divide in DIVIDES}

    # Detector table refined at each lock point
    fits = in_parallel({divide: (lock_fit, corner, folder, fit, divide, trim, vctrl)
                        for divide, (_, trim, vctrl) in codes.items()}, WORKERS)
    for divide in DIVIDES:
        spicerun.note(f"detector at N {divide}: zero {fits[divide].detector_zero * 1e12:+.1f} ps at the pins, "
                      f"gain {fits[divide].detector_gain:.3f} Icp within 30 ps of it, reset "
                      f"{fits[divide].reset_pulse * 1e12:.0f} ps, table in {fits[divide].path.name}")
    for divide in (16, 24):
        spicerun.figure("detector_gain_icp", fits[divide].detector_gain)

    # Cold lock and relock with the real logic, each N on its own table
    runs = {divide: lock_run(fits[divide], divide, folder / "icarus", relock=divide in (16, 24))
            for divide in DIVIDES}
    for divide in DIVIDES:
        if (runs[divide]["band"], runs[divide]["trim"]) != codes[divide][:2]:
            raise loopgain.LoopError(f"codes at N = {divide} moved with the detector table")
    for divide in (16, 24):
        spicerun.figure("relock_us", runs[divide]["relock"] * 1e6)
    for divide in DIVIDES:
        spicerun.figure("cold_lock_us", runs[divide]["cold_lock"] * 1e6)

    # Loop gain at the chosen codes, and the model's own step against the sampled loop
    for divide in (16, 24):
        run, lock = runs[divide], fits[divide]
        values = loop_values(lock, divide, run["band"], run["trim"], run["vctrl"])
        crossover, margin = loopgain.margin(*values)

        # The step stays inside the span over which the detector gain was
        # taken, so model and loop gain see the same gain.
        times, errors = phase_step(lock, divide, run["band"], run["trim"], folder / "icarus", size=CHECK_STEP)
        predicted = loopgain.loop_step_error(int(np.count_nonzero(times >= -PERIOD / 4)), *values)
        gap = loopgain.step_track_error(times, errors, CHECK_STEP, predicted, PERIOD)
        spicerun.note(f"loop at N {divide}: band {run['band']}, trim {run['trim']}, vctrl {run['vctrl']:.3f} V, "
                      f"Kv {values[4] / 1e6:.1f} MHz/V, detector gain {lock.detector_gain:.2f}, loop delay "
                      f"{values[8] * 1e9:.2f} ns, phase step track within {gap:.1%} of the step of the sampled loop")
        spicerun.figure("bandwidth_mhz", crossover / 1e6)
        spicerun.figure("phase_margin_deg", margin)
        spicerun.figure("step_track_error_pct", gap * 100)

    # Noise budget at N = 20 with the codes that the logic picked
    run, lock = runs[20], fits[20]
    estimate = budget.estimate(corner, folder / "budget", lock, run["band"], run["trim"], run["vctrl"],
                               loop_values(lock, 20, run["band"], run["trim"], run["vctrl"]),
                               oscillator_path(code_sources("band", 5, run["band"])), REFERENCE_LOAD)
    CPU.charge("budget", estimate.seconds)
    spicerun.note(f"noise budget at N 20, band {run['band']}, trim {run['trim']}, cco {estimate.details['cco']}, "
                  f"estimated from .noise and the impulse sensitivity: {estimate.note()}")
    spicerun.figure("jitter_ps", estimate.total)

    spicerun.note(f"model bench at {corner.name}: {CPU.seconds:.1f} s of CPU in "
                  + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU.runs))


if __name__ == "__main__":
    spicerun.entry(main, "model", measure.MeasureError, loopgain.LoopError)
