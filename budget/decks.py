# ---------------------------------------------------------------------------
# decks.py   kick transient and .noise decks of the budget
# ---------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402

from . import netlist, phase, rawfile  # noqa: E402
from .phase import BudgetError  # noqa: E402

# ---------------------------------------------------------------------------
# Run constants
# ---------------------------------------------------------------------------
STEPS_PER_CYCLE = 200
KICKS           = 20
KICK_CURRENT    = 50e-6
KICK_RISE       = 5e-12
KICK_WIDTH      = 10e-12
# The ring settles within some 25 ns of its start, so the first kick waits
# for 35 ns, and the drift left is fitted. Kicks are 6.118 cycles apart, so
# the golden ratio spreads their phases over the cycle whatever the period.
FIRST_KICK      = 35e-9
KICK_SPACING    = 6.118
# A current step into vs1 after the last kick gives stage 1's own df/dI.
# The supply nodes take some six cycles to follow it.
SUPPLY_STEP     = 0.5e-6
STEP_SETTLE     = 8
STEP_WINDOW     = 6
FROZEN_PHASES   = 16
NOISE_SWEEP     = "dec 5 1k 100meg"
# Frozen output nodes are noisy to some GHz, which folds into the band.
OUTPUT_SWEEP    = "dec 5 1k 100g"
# series resistance of an output path hold, shut and open; the noise of
# either is some 1e-6 of the nodes' own
HOLD_SHUT       = "1m"
HOLD_OPEN       = "1t"
RING_NODES      = ("n1", "n2", "n3", "vs1", "vs2", "vs3")


def kick_charge():
    """Charge of one trapezoidal kick (C)."""
    return KICK_CURRENT * (KICK_WIDTH + KICK_RISE)


def kick_times(frequency, count=KICKS):
    return FIRST_KICK + np.arange(count) * KICK_SPACING / frequency


def step_time(frequency):
    """Time of the supply current step, a cycle more than a kick spacing after the last kick."""
    return kick_times(frequency)[-1] + (KICK_SPACING + 1) / frequency


# ---------------------------------------------------------------------------
# Kick transient
# ---------------------------------------------------------------------------
def kick_deck(corner, path, vctrl, frequency, save, probes):
    """The oscillator path with charge kicks into ring node n1, then a current step into vs1, one run.

    probes are the output path's nodes, the output first, whose waves are
    written after the ring's.
    """
    kicks = kick_times(frequency)
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.6e} 0", f"{kick + KICK_RISE:.6e} {KICK_CURRENT:g}",
                   f"{kick + KICK_RISE + KICK_WIDTH:.6e} {KICK_CURRENT:g}",
                   f"{kick + 2 * KICK_RISE + KICK_WIDTH:.6e} 0"]
    step = 1 / (STEPS_PER_CYCLE * frequency)
    supply = step_time(frequency)
    stop = supply + (STEP_SETTLE + STEP_WINDOW) / frequency
    waves = " ".join(["v(ifine)"] + [f"v(xcco.{node})" for node in RING_NODES] + [f"v({node})" for node in probes])
    return f"""budget: ring impulse sensitivity, {len(kicks)} charge kicks into n1
{corner.includes()}
.option method=trap

vdd     VDD    0 {{vdd}}
ven     en     0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vctrl   vctrl  0 {vctrl:.4f}
{path}
* kicks into the first ring node, from outside the cell
ikick   0 xcco.n1 pwl({' '.join(points)})
istep   0 xcco.vs1 pwl(0 0 {supply:.6e} 0 {supply + 2 * KICK_RISE:.6e} {SUPPLY_STEP:g})

.control
set num_threads=1
set wr_singlescale
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {save} {waves}
.endc
.end
"""


def run_kicks(corner, folder, path, vctrl, frequency, probes):
    """Time, node waves, rising edges of the first probe and kick times of the kick run, and its CPU seconds.

    The waves are keyed by ring node (n1) and by probe as given.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    save = folder / "kicks.txt"
    save.unlink(missing_ok=True)
    _, seconds = spicerun.run(kick_deck(corner, path, vctrl, frequency, save.name, probes), folder, "kicks")
    time, waves = measure.read_wrdata(save, ["ifine"] + list(RING_NODES) + list(probes))
    edges = measure.crossings(time, waves[probes[0]], corner.vdd / 2, "rise")
    return time, waves, edges, kick_times(frequency), seconds


def frozen_states(time, waves, edges, before, count=FROZEN_PHASES):
    """Node voltages at count phases of the last whole cycle that ends before the given time.

    Phase 0 is a rising output edge, as for the kicks. Returns the phases
    and {node: voltages}.
    """
    edges = edges[edges < before]
    if edges.size < 2:
        raise BudgetError("no whole cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    phases = (np.arange(count) + 0.5) / count
    times = start + phases * (stop - start)
    return phases, {node: np.interp(times, time, waves[node]) for node in RING_NODES}


# ---------------------------------------------------------------------------
# .noise runs, and channel noise that ngspice gives as not a number
# ---------------------------------------------------------------------------
@dataclass
class Analysis:
    setup: list
    output: str
    source: str
    raw: str
    sweep: str = NOISE_SWEEP


@dataclass
class NoiseDeck:
    name: str
    netlist: str
    prelude: list
    analyses: list


@dataclass
class Substitutes:
    """Stand-ins for channel noise, {stand-in element: device path}, and what each analysis gave."""
    names: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)

    def read(self, path):
        """Spectra of a raw file, each stand-in's power added to its device's."""
        spectra = rawfile.read_noise(path)
        devices = dict(spectra.devices)
        for element, device in self.names.items():
            if element not in devices:
                raise BudgetError(f"{path}: no noise of the stand-in {element} for {device}")
            stand_in = devices.pop(element)
            spectra.flicker.pop(element, None)
            devices[device] = np.sqrt(devices.get(device, 0.0) ** 2 + stand_in ** 2)
        left = set(spectra.unnumbered) - {device for device, level in self.levels.get(Path(path).name, {}).items()
                                          if level > 0}
        if left:
            raise BudgetError(f"{path}: channel noise of {sorted(left)[0]} is not a number and has no stand-in")
        spectra.devices = devices
        return spectra

    @property
    def devices(self):
        return sorted(set(self.names.values()))


def analysis_lines(analyses, gains=None):
    lines = []
    for index, analysis in enumerate(analyses):
        lines += analysis.setup
        for element, gain in (gains or [{}] * len(analyses))[index].items():
            lines.append(f"alter {element} gain={gain:.6e}")
        lines += [f"noise {analysis.output} {analysis.source} {analysis.sweep} 1", f"setplot noise{2 * index + 1}",
                  f"write {analysis.raw}"]
    return lines


def render(deck, lines, extra=""):
    body = "\n".join(deck.prelude + lines)
    return f"""{deck.netlist}
{extra}
.control
set num_threads=1
set filetype=ascii
{body}
.endc
.end
"""


def operating_names(path, model):
    return [f"@m.{path}.m{model}[{name}]" for name in ("gm", "gds")]


def run_deck(corner, folder, deck, cells):
    """Run a .noise deck. Returns its log, CPU seconds and the channel noise stand-ins.

    Where ngspice gives a device's channel noise as not a number, the deck
    runs again with a stand-in in parallel with that device's channel: a
    1 Ohm resistor's noise voltage through a VCCS of gain sqrt(gamma g),
    which is 4 k T gamma g in every analysis where the device failed and
    off in the others. g comes from an operating-point pass at each
    analysis's bias.
    """
    folder = Path(folder)
    text, seconds = spicerun.run(render(deck, analysis_lines(deck.analyses)), folder, deck.name)
    failed = [set(rawfile.read_noise(folder / analysis.raw).unnumbered) for analysis in deck.analyses]
    substitutes = Substitutes()
    devices = sorted(set().union(*failed))
    if not devices:
        return text, seconds, substitutes
    flat = netlist.flatten(deck.netlist, cells)

    # operating points of the failed devices at every analysis
    names = []
    for device in devices:
        if device not in flat.devices or "fet" not in flat.devices[device].model:
            raise BudgetError(f"channel noise of {device} is not a number, and it is no MOS device of the deck")
        names.append(operating_names(device, flat.devices[device].model))
    lines = []
    for analysis in deck.analyses:
        lines += analysis.setup + ["op"] + [f"print {name}" for pair in names for name in pair]
    log, more = spicerun.run(render(deck, lines), folder, deck.name + "_op")
    seconds += more

    # stand-ins, on only where the device failed
    elements, gains = [], [{} for _ in deck.analyses]
    for number, (device, pair) in enumerate(zip(devices, names)):
        resistor, source = f"rchannel_{number}", f"gchannel_{number}"
        substitutes.names[resistor] = device
        drain, _, source_node = flat.devices[device].nodes[:3]
        elements += [f"{resistor} channel_{number} 0 {phase.STAND_IN:g}",
                     f"{source} {drain} {source_node} channel_{number} 0 0"]
        gm, gds = (printed_all(log, name, len(deck.analyses)) for name in pair)
        for index, analysis in enumerate(deck.analyses):
            level = phase.channel_noise(gm[index], gds[index], corner.temp) if device in failed[index] else 0.0
            substitutes.levels.setdefault(analysis.raw, {})[device] = level
            gains[index][source] = phase.stand_in_gain(level, corner.temp)
    extra = "* channel noise stand-ins\n" + "\n".join(elements)
    _, more = spicerun.run(render(deck, analysis_lines(deck.analyses, gains), extra), folder, deck.name + "_stand_in")
    return text, seconds + more, substitutes


# ---------------------------------------------------------------------------
# Frozen-ring .noise
# ---------------------------------------------------------------------------
def noise_deck(corner, path, vctrl, summing, phases, states, currents):
    """Current noise into held nodes, the ring frozen at each phase.

    Every ring and supply node is held by a voltage source at its transient
    value, and ifine at its own level. A CCVS of 1 Ohm turns the current
    through a hold into the .noise output, so the output noise is the
    node's short-circuit current noise in A/rtHz. Run with a summary count,
    ngspice lists each device's share. The charge switch is opened for the
    analysis, so the DAC gate filter is in place as in lock. Each analysis
    takes its own hold as the input, which always has a path to the output.
    currents are the device currents printed at the first phase.
    """
    holds = "\n".join(f"vhold_{node:<4} xcco.{node} 0 dc {states[node][0]:.5f} ac 1" for node in RING_NODES)
    analyses = [Analysis([], "v(read_sum)", "vhold_sum", "summing.raw"),
                Analysis([], "v(read_src)", "vhold_vs1", "sources.raw")]
    for index in range(len(phases)):
        analyses.append(Analysis([f"alter vhold_{node} dc={states[node][index]:.5f}" for node in RING_NODES],
                                 "v(read_n1)", "vhold_n1", f"ring_{index:02d}.raw"))
    prelude = ["alter vcharge dc=0", "op"] + [f"print {name}" for name in list(currents) + ["i(vhold_sum)"]]
    netlist = f"""{noise_header(corner, "current noise into the held ring, supply and summing nodes", vctrl, path)}
* holds, and their currents read out as voltages
{holds}
vhold_sum  ifine 0 dc {summing:.5f} ac 1
hread_n1   read_n1  0 vhold_n1 1
hread_s1   read_s1  0 vhold_vs1 1
hread_s2   read_s2  read_s1 vhold_vs2 1
hread_s3   read_src read_s2 vhold_vs3 1
hread_sum  read_sum 0 vhold_sum 1
"""
    return NoiseDeck("noise", netlist, prelude, analyses)


def noise_header(corner, title, vctrl, path):
    """Title, models, supplies and the held path of a .noise deck."""
    return f"""budget: {title}
{corner.includes()}
* KLU breaks .noise, so the Sparse solver is named
.option method=trap sparse

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vctrl   vctrl  0 {vctrl:.4f}
{path}"""


def printed(text, name):
    """Value of one 'name = value' line of an ngspice print."""
    values = printed_all(text, name, 1)
    return values[0]


def printed_all(text, name, count):
    """Values of count 'name = value' lines of ngspice prints, in order."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != count:
        raise BudgetError(f"{len(found)} printed values of {name}, {count} expected")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BudgetError(f"{name} = {found[0]!r} is not a number") from None
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"a printed value of {name} is not finite")
    return values


def run_noise(corner, folder, path, vctrl, summing, phases, states, currents, cells):
    """{name: value} of the printed currents and the summing hold's, CPU seconds and stand-ins of the .noise run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    deck = noise_deck(corner, path, vctrl, summing, phases, states, currents)
    text, seconds, substitutes = run_deck(corner, folder, deck, cells)
    return {name: printed(text, name) for name in list(currents) + ["i(vhold_sum)"]}, seconds, substitutes


# ---------------------------------------------------------------------------
# Output path .noise
# ---------------------------------------------------------------------------
def output_deck(corner, path, vctrl, holds, points, analysed):
    """Noise voltage of each switching node of the output path at its own edges.

    holds are the held nodes and points the node voltages at each edge,
    [(node, edge, {node: volts}, free)], every held node at its transient
    value but those in free, whose holds open (1 TOhm in series in place of
    1 mOhm). Each analysis takes the hold of its own node as the input and the
    current through it (a 1 Ohm CCVS) as the output, so onoise is the
    node's short-circuit current noise and inoise, referred back through
    the node's own admittance, is the noise voltage the node would carry
    free at that bias. The ring is held as in the ring deck, so only the
    output path and its bias are live. analysed lists the nodes read.
    """
    index = {node: number for number, node in enumerate(holds)}
    first = points[0][2]
    lines = [f"vout_{index[node]:<3} hold_{index[node]} 0 dc {first[node]:.5f} ac 1" for node in holds]
    lines += [f"rout_{index[node]:<3} hold_{index[node]} {node} {HOLD_SHUT}" for node in holds]
    lines += [f"hout_{index[node]:<3} readout_{index[node]} 0 vout_{index[node]} 1" for node in analysed]
    ring = [f"vring_{node:<4} xcco.{node} 0 dc {first['xcco.' + node]:.5f}" for node in RING_NODES]
    analyses = []
    for node, edge, state, free in points:
        setup = [f"alter vring_{ring_node} dc={state['xcco.' + ring_node]:.5f}" for ring_node in RING_NODES]
        setup += [f"alter vout_{index[held]} dc={state[held]:.5f}" for held in holds]
        setup += [f"alter rout_{index[held]} r={HOLD_OPEN if held in free else HOLD_SHUT}" for held in holds]
        analyses.append(Analysis(setup, f"v(readout_{index[node]})", f"vout_{index[node]}",
                                 f"output_{index[node]:02d}_{edge}.raw", OUTPUT_SWEEP))
    netlist = f"""{noise_header(corner, "noise voltage of the output path's switching nodes at their edges", vctrl, path)}
* ring held
{chr(10).join(ring)}
* output path held, and the analysed holds' currents read out as voltages
{chr(10).join(lines)}
"""
    return NoiseDeck("output_noise", netlist, ["alter vcharge dc=0"], analyses)


def run_output(corner, folder, path, vctrl, holds, points, analysed, cells):
    """CPU seconds and stand-ins of the output path's .noise run, its raw files in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("output_*.raw"):
        old.unlink()
    deck = output_deck(corner, path, vctrl, holds, points, analysed)
    _, seconds, substitutes = run_deck(corner, folder, deck, cells)
    return deck, seconds, substitutes


# ---------------------------------------------------------------------------
# Pump .noise
# ---------------------------------------------------------------------------
def pump_deck(corner, trim, vctrl, load):
    """The pump with both switches on, as in the reset overlap, into vctrl held by a source."""
    bits = "\n".join(f"vtrim{bit}  trim{bit} 0 {corner.vdd * (trim >> bit & 1):g}" for bit in reversed(range(5)))
    trims = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    netlist = f"""budget: pump output current noise, trim {trim}, up and down on
{corner.includes()}
.option method=trap sparse

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vup     up     0 {{vdd}}
vupb    upb    0 0
vdn     dn     0 {{vdd}}
vdnb    dnb    0 0
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 0
{bits}

* pump and filter on vctrl, held by vhold and read through hread
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc 0 ready bias
xcp     VDD 0 en up upb dn dnb {trims} preset psel1 psel0 ib_buf vctrl vc1 cp
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm fine gm
vfine   fine   0 {corner.vdd - 0.7:.3f}
{load}
* the corrector's input diode on ib_dcc
xdccin  ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=2
vhold   vctrl  0 dc {vctrl:.4f} ac 1
hread   read   0 vhold 1
"""
    return NoiseDeck("pump_noise", netlist, [], [Analysis([], "v(read)", "vhold", "pump.raw")])


def run_pump(corner, folder, trim, vctrl, load, cells):
    """CPU seconds and stand-ins of the pump's .noise run, pump.raw in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump.raw").unlink(missing_ok=True)
    _, seconds, substitutes = run_deck(corner, folder, pump_deck(corner, trim, vctrl, load), cells)
    return seconds, substitutes
