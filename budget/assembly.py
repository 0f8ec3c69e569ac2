# ---------------------------------------------------------------------------
# assembly.py   jitter estimate by source at the locked codes
# ---------------------------------------------------------------------------
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, netlist, output, phase
from .phase import BudgetError

# ---------------------------------------------------------------------------
# Budget constants
# ---------------------------------------------------------------------------
REFERENCE       = 50e6
LOW             = 10e3
HIGH            = 25e6
FREQUENCY       = np.logspace(3, 8, 501)

# Assumed, not simulated: a crystal oscillator's floor, flat over the
# offsets of interest, and the detector and divider as white edge jitter at
# each reference edge. 0.2 ps is about twice the kT/C estimate of twenty
# gates with 10 fF nodes and 60 ps edges.
REFERENCE_FLOOR = -150.0
EDGE_JITTER     = 0.2e-12

# kick fit, and the largest fit residual against the largest shift
SETTLE          = 4
RESIDUAL        = 0.03

# the loop filter's devices in the pump deck
FILTER          = ("xlpf.",)

ORDER = ("ring", "sources", "dac", "gm", "mirror", "bias", "pump", "resistor", "reference", "detector", "output")


@dataclass
class Estimate:
    total: float
    sources: dict
    density: dict
    seconds: float
    details: dict = field(default_factory=dict)

    def note(self):
        split = ", ".join(f"{name} {self.sources[name]:.2f}" for name in ORDER)
        text = f"jitter by source (ps rms, 10 kHz to 25 MHz): {split}; largest {phase.dominant(self.sources)}"
        substituted = self.details.get("substituted_channel_noise", [])
        if substituted:
            text += (f"; channel noise not a number in ngspice, so 4kT gamma (gm + gds) from the operating point "
                     f"with gamma {phase.GAMMA:.2f}, for {', '.join(substituted)}")
        return text


def on_frequency(spectra, power):
    """A power spectrum of the .noise grid at FREQUENCY, linear in log power and log frequency."""
    if spectra.frequency[0] > FREQUENCY[0] * 1.001 or spectra.frequency[-1] < FREQUENCY[-1] * 0.999:
        raise BudgetError("the .noise sweep does not cover the budget's frequencies")
    floor = 1e-300
    logarithm = np.interp(np.log(FREQUENCY), np.log(spectra.frequency), np.log(np.asarray(power) + floor))
    return np.maximum(np.exp(logarithm) - floor, 0.0)


def split_power(spectra, names):
    """White and flicker power (A^2/Hz at FREQUENCY) of each named device."""
    white, flicker = {}, {}
    for name in names:
        total = spectra.devices[name] ** 2
        slow = spectra.flicker.get(name, np.zeros_like(total)) ** 2
        white[name] = on_frequency(spectra, np.maximum(total - slow, 0.0))
        flicker[name] = on_frequency(spectra, slow)
    return white, flicker


def summing_groups(spectra, oscillator):
    """Power (A^2/Hz at FREQUENCY) into the summing node by group, every device in exactly one."""
    groups = {name: np.zeros_like(FREQUENCY) for name in ("dac", "gm", "mirror", "bias")}
    for device, density in spectra.devices.items():
        groups[oscillator.group(device)] += on_frequency(spectra, density ** 2)
    return groups


def stage_sensitivities(tuning, ratio, first):
    """df/dI (Hz/A) of each stage's own source current.

    tuning is the summing node's df/dI and ratio the mirror ratio of one
    source, so the three stages add up to tuning / ratio. first is stage
    1's, and stages 2 and 3 share the rest.
    """
    rest = (tuning / ratio - first) / 2
    if not first > 0 or not rest > 0:
        raise BudgetError(f"stage 1 takes {first * ratio / tuning:.0%} of the summing node's df/dI")
    return first, rest, rest


def ring_noise(folder, count, read):
    """Devices' white and flicker power into n1 at each frozen phase, {device: array (phase, frequency)},
    and the devices whose channel noise ngspice gave as not a number. read reads one raw file."""
    spectra = [read(Path(folder) / f"ring_{index:02d}.raw") for index in range(count)]
    unnumbered = set().union(*(item.unnumbered for item in spectra))
    names = sorted(set().union(*(set(item.devices) for item in spectra)))
    white = {name: np.zeros((count, FREQUENCY.size)) for name in names}
    flicker = {name: np.zeros((count, FREQUENCY.size)) for name in names}
    for index, item in enumerate(spectra):
        present = [name for name in names if name in item.devices]
        levels, slow = split_power(item, present)
        for name in present:
            white[name][index] = levels[name]
            flicker[name][index] = slow[name]
    return white, flicker, unnumbered


def output_noise(corner, folder, path, vctrl, carrier, outputs, time, waves, cycle, cells):
    """Output phase noise (rad^2/Hz at FREQUENCY) of the output path, an estimate.

    Each switching node in front of an output (tap, restorer, splitter,
    driver) is frozen at its own rising and falling mid-swing crossings in
    the cycle [cycle[0], cycle[1]]. Every other switching node but those
    that follow it through a pass gate, the ring and the corrector's
    capacitor nodes are held at their transient values there. .noise then
    gives the noise voltage the node would carry free at that bias, the
    corrector's current and the self-bias resistors reaching the restorer
    through the free corr node. That voltage over the edge's slope is the
    edge's timing noise, taken once a cycle at the carrier. A frozen node
    keeps the low output conductance of mid-swing for all time, where the
    real edge passes it in tens of ps, so the figure is an upper estimate.
    The stages of an output add in power, each stage taking the mean of
    its two edges, and the output with more jitter is the source.

    Returns the density, {node: ps} of that output's stages, its name, its
    stages, the CPU seconds and the stand-ins of the run.
    """
    start, stop = cycle
    inside = (time >= start) & (time <= stop)
    candidates = sorted(set(outputs.nodes) | {outputs.input})
    live = output.switching({node: waves[node][inside] for node in candidates}, candidates, corner.vdd)
    links, passive = output.drives(outputs.devices, live, outputs.input)
    chains = {name: output.stages(links, node) for name, node in outputs.outputs.items()}
    analysed = sorted(set().union(*chains.values()))
    holds = sorted(set(live) | set(outputs.held) | {outputs.input})
    points, slopes = [], {}
    for node in analysed:
        for edge, moment, slope in output.node_edges(time, waves[node], start, stop):
            state = {held: float(np.interp(moment, time, waves[held])) for held in holds}
            state.update({f"xcco.{ring}": float(np.interp(moment, time, waves[ring])) for ring in decks.RING_NODES})
            points.append((node, edge, state, output.followers(passive, node)))
            slopes[(node, edge)] = slope
    deck, seconds, written = decks.run_output(corner, folder, path, vctrl, holds, points, analysed, cells)

    edge_noise = {}
    for (node, edge, _, _), analysis in zip(points, deck.analyses):
        spectra = written.read(Path(folder) / analysis.raw)
        edge_noise[(node, edge)] = output.edge_phase_noise(spectra.frequency, output.referred_power(spectra),
                                                           slopes[(node, edge)], carrier, FREQUENCY)
    densities = {name: output.stage_sum(edge_noise, chain) for name, chain in chains.items()}
    worst, _ = output.worst_output(FREQUENCY, densities, carrier, LOW, HIGH)
    stage_ps = {node: float(phase.jitter(FREQUENCY, output.stage_sum(edge_noise, [node]), carrier, LOW, HIGH) * 1e12)
                for node in chains[worst]}
    return densities[worst], stage_ps, worst, chains[worst], seconds, written


def estimate(corner, folder, fit, band, trim, vctrl, loop, path, load):
    """Integrated jitter by source at N = loop[5] with the codes the logic picked.

    loop holds the arguments of loopgain.loop_gain for those codes, path the
    oscillator path netlist at the band, and load the pump deck's load on
    ib_cco. Returns an Estimate in ps, and writes budget.json into folder.
    """
    folder = Path(folder).resolve()
    divide = loop[5]
    carrier = divide * REFERENCE
    cells = netlist.library(corner.netlist, *netlist.included(path))
    outputs = output.output_path(netlist.flatten(path, cells))
    fout_p = outputs.outputs["fout_p"]
    probes = [fout_p] + sorted((set(outputs.nodes) | {outputs.input}) - {fout_p})

    # Ring impulse sensitivity from one kick run, edges at fout_p
    time, waves, edges, kicks, seconds = decks.run_kicks(corner, folder / "kicks", path, vctrl, carrier, probes)
    supply = decks.step_time(carrier)
    settled = edges[(edges > kicks[0] - 2 * SETTLE / carrier) & (edges < supply)]
    kick_phases, shifts, period, residual = phase.kick_shifts(settled, kicks, SETTLE)
    if residual > RESIDUAL * np.max(np.abs(shifts)):
        raise BudgetError(f"the kick fit misses the edges by {residual * 1e12:.3f} ps rms, "
                          f"against shifts of up to {np.max(np.abs(shifts)) * 1e12:.2f} ps")
    stage_tuning = phase.step_tuning(edges, kicks[-1] + SETTLE / carrier, supply, decks.STEP_SETTLE / carrier,
                                     decks.SUPPLY_STEP)
    gain = phase.sensitivity(shifts, period, decks.kick_charge())
    if abs(1 / period / carrier - 1) > 0.05:
        raise BudgetError(f"the ring runs at {1 / period / 1e9:.4f} GHz, not near {carrier / 1e9:.3f} GHz")

    # Frozen-ring and pump .noise
    devices = netlist.classify(netlist.read_cell(corner.netlist, "cco"))
    diodes, first = netlist.current_names(devices.diodes), netlist.current_names(devices.sources[1])
    noise_phases, states = decks.frozen_states(time, waves, edges, kicks[0])
    cycle = (time >= edges[edges < kicks[0]][-2]) & (time <= edges[edges < kicks[0]][-1])
    summing_level = float(np.mean(waves["ifine"][cycle]))
    currents, more, held = decks.run_noise(corner, folder / "noise", path, vctrl, summing_level, noise_phases, states,
                                           diodes + first, cells)
    seconds += more
    summing_current = sum(abs(currents[name]) for name in diodes)
    source_current = sum(abs(currents[name]) for name in first)
    if abs(currents["i(vhold_sum)"]) > 0.02 * summing_current:
        raise BudgetError(f"the summing hold carries {currents['i(vhold_sum)'] * 1e6:.2f} uA "
                          f"of {summing_current * 1e6:.1f} uA")
    more, pumped = decks.run_pump(corner, folder / "noise", trim, vctrl, load, cells)
    seconds += more

    # Oscillator sources
    charge_swing = source_current * period
    current = fit.fine_current(vctrl)
    tuning = (fit.values[f"osc_f1_hz_per_ua_{band}"] + 2 * fit.values[f"osc_f2_hz_per_ua2_{band}"] * current) * 1e6
    free_running = fit.frequency(band, vctrl)
    ratio = source_current / summing_current

    # A charge in a stage's supply node is spent by the ring within some
    # six cycles, so in the long run it acts as a charge of that stage's
    # source current, whatever the phase. Stage 1's own df/dI comes from
    # the current step at the end of the kick run. Stage 1 alone drives the
    # output tap, so stages 2 and 3 share the rest of the summing node's
    # df/dI equally, and every node takes n1's impulse sensitivity.
    stages = stage_sensitivities(tuning, ratio, stage_tuning)
    white, flicker, unnumbered = ring_noise(folder / "noise", noise_phases.size, held.read)
    ring = np.zeros_like(FREQUENCY)
    for stage in stages:
        reservoir = {name: 2 * np.pi * stage for name in white if name in devices.supplied}
        ring += phase.ring_density(FREQUENCY, kick_phases, gain, noise_phases, white, flicker, reservoir)
    summing = held.read(folder / "noise" / "summing.raw")
    groups = summing_groups(summing, devices)
    sources = held.read(folder / "noise" / "sources.raw")
    unnumbered.update(summing.unnumbered, sources.unnumbered)
    source_noise = np.zeros_like(FREQUENCY)
    for index, stage in enumerate(stages, start=1):
        members = [path for path, _ in devices.sources[index] if path in sources.devices]
        power = sum(sources.devices[path] ** 2 for path in members)
        if not members or not np.any(power > 0):
            raise BudgetError(f"no noise of source {index} in the source holds")
        source_noise += phase.current_density(FREQUENCY, stage, on_frequency(sources, power))
    oscillator = {"ring": ring, "sources": source_noise}
    for name, power in groups.items():
        oscillator[name] = phase.current_density(FREQUENCY, tuning, power)

    # Pump, gated by the reset overlap, and the filter's own noise
    pump = pumped.read(folder / "noise" / "pump.raw")
    unnumbered.update(pump.unnumbered)
    duty = fit.reset_pulse * REFERENCE
    names = [name for name in pump.devices if not name.startswith(FILTER)]
    levels, slow = split_power(pump, names)
    pump_power = sum(duty * levels[name] + duty ** 2 * slow[name] for name in names)
    filter_power = on_frequency(pump, pump.group(FILTER))

    # Output path, outside the loop
    path_noise, stage_ps, worst, chain, output_seconds, written = output_noise(
        corner, folder / "noise", path, vctrl, carrier, outputs, time, waves, edges[edges < kicks[0]][-2:], cells)
    seconds += output_seconds
    substituted = set(held.devices) | set(pumped.devices) | set(written.devices)

    # Each raw file lists every noise generator of every device, megabytes
    # a file, so they go once read.
    for raw in (folder / "noise").glob("*.raw"):
        raw.unlink()

    # Loop shaping
    shaping = phase.transfers(FREQUENCY, *loop)
    density = {name: np.abs(shaping["oscillator"]) ** 2 * value for name, value in oscillator.items()}
    density["pump"] = np.abs(shaping["pump"]) ** 2 * pump_power
    density["resistor"] = np.abs(shaping["pump"]) ** 2 * filter_power
    density["reference"] = np.abs(shaping["reference"]) ** 2 * phase.reference_density(REFERENCE_FLOOR)
    density["detector"] = np.abs(shaping["reference"]) ** 2 * phase.edge_density(EDGE_JITTER, REFERENCE)
    density["output"] = path_noise
    split = {name: phase.jitter(FREQUENCY, density[name], carrier, LOW, HIGH) * 1e12 for name in ORDER}

    # The filter's .noise against 4kTR of the fitted R alone, as a check
    thermal = np.abs(shaping["resistor"]) ** 2 * phase.resistor_noise(loop[1], corner.temp)
    thermal_ps = phase.jitter(FREQUENCY, thermal, carrier, LOW, HIGH) * 1e12
    total = phase.jitter(FREQUENCY, sum(density.values()), carrier, LOW, HIGH) * 1e12

    # Figures for the notes and the plot
    _, gains = phase.on_grid(kick_phases, gain * charge_swing)
    at = np.argmin(np.abs(FREQUENCY - 1e6))
    details = {
        "corner": corner.name, "cco": "extracted" if netlist.drawn(corner.netlist, "cco") else "schematic",
        "divide": int(divide), "band": int(band), "trim": int(trim), "vctrl_v": float(vctrl),
        "ring_ghz": 1 / period / 1e9, "fit_ghz": free_running / 1e9, "kicks": int(kicks.size),
        "kick_fit_residual_ps": residual * 1e12, "charge_swing_fc": charge_swing * 1e15,
        "isf_rms": float(np.sqrt(np.mean(gains ** 2))), "isf_dc": float(np.mean(gains)),
        "stage_tuning_mhz_per_ua": [float(value) * 1e-12 for value in stages],
        "symmetric_stage_tuning_mhz_per_ua": tuning / (len(stages) * ratio) * 1e-12,
        "summing_ua": summing_current * 1e6, "source_ua": source_current * 1e6,
        "tuning_mhz_per_ua": tuning * 1e-12,
        "relative_gain": phase.relative_gain(tuning, summing_current, free_running),
        "summing_pa_per_rthz_1mhz": float(np.sqrt(sum(groups.values())[at]) * 1e12),
        "oscillator_dbc_1mhz": float(10 * np.log10(sum(oscillator.values())[at] / 2)),
        "pump_duty": duty, "resistor_4ktr_ps": thermal_ps,
        "output_worst": worst, "output_stages": chain, "output_stage_ps": stage_ps, "output_cpu_s": output_seconds,
        "substituted_channel_noise": sorted(substituted),
    }
    if unnumbered - substituted:
        raise BudgetError(f"channel noise of {sorted(unnumbered - substituted)[0]} is not a number and has no stand-in")
    result = Estimate(total=total, sources=split, density=density, seconds=seconds, details=details)
    write(result, folder / "budget.json")
    return result


def write(result, path):
    """budget.json: L(f) in dBc/Hz of every source at the output, jitter and details."""
    record = {"what": "phase noise estimate from .noise and the impulse sensitivity function",
              "frequency_hz": FREQUENCY.tolist(), "total_ps": result.total, "jitter_ps": result.sources,
              "dbc_per_hz": {name: (10 * np.log10(np.maximum(result.density[name] / 2, 1e-300))).tolist()
                             for name in ORDER},
              "details": result.details}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
