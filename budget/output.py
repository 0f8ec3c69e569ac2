# ---------------------------------------------------------------------------
# output.py   edge jitter of the output path from frozen .noise
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from . import phase
from .netlist import GROUND
from .phase import BudgetError

# a node switches if it swings over this share of the supply in a cycle
SWITCHING = 0.5

# The last .noise point sets the tail above the sweep, taken to fall as 1/f^2.
TAIL_SLOPE = 2


@dataclass
class OutputPath:
    """The output path's instances and nodes, as ngspice names them."""
    buffer: str
    corrector: str
    input: str
    outputs: dict
    nodes: list
    rails: set
    held: list
    devices: dict = field(default_factory=dict)


def output_path(flat, buffer_cell="outbuf", corrector_cell="dcc"):
    """The buffer and corrector of a flattened deck, found by their cells.

    nodes are the buffer's nodes and the corrector's held nodes and those
    on its devices that touch the buffer's ports, less the supplies and
    static controls. held are the corrector's capacitor nodes (sense
    filters and integrator), whose level a frozen point cannot find.
    """
    buffer, corrector = flat.inside(buffer_cell), flat.inside(corrector_cell)
    if len(buffer) != 1 or len(corrector) != 1:
        raise BudgetError(f"{len(buffer)} {buffer_cell} and {len(corrector)} {corrector_cell} instances, "
                          "one of each expected")
    buffer, corrector = buffer[0], corrector[0]
    ports = {**flat.instances[corrector][1], **flat.instances[buffer][1]}
    rails = set(GROUND) | {ports[name] for name in ("vdd", "vss", "en", "preset", "ib") if name in ports}
    devices = {path: device for path, device in flat.devices.items()
               if path.startswith((buffer + ".", corrector + "."))}
    inner = {path: device for path, device in devices.items() if path.startswith(corrector + ".")}
    held = sorted({node for device in inner.values() if "cap_mim" in device.model for node in device.nodes} - rails)
    shared = set(flat.instances[buffer][1].values()) - rails
    nodes = {node for path, device in devices.items() if path not in inner for node in device.nodes}
    nodes |= {node for device in inner.values() if shared & set(device.nodes) for node in device.nodes}
    nodes = sorted((nodes | set(held)) - rails)
    outputs = {name: ports[name] for name in ("fout_p", "fout_n") if name in ports}
    if len(outputs) != 2 or "in" not in ports:
        raise BudgetError(f"{buffer_cell} lacks in, fout_p or fout_n")
    return OutputPath(buffer=buffer, corrector=corrector, input=ports["in"], outputs=outputs,
                      nodes=nodes, rails=rails, held=held, devices=devices)


def switching(waves, nodes, vdd, share=SWITCHING):
    """Nodes that swing over share of the supply in the given waves (one cycle)."""
    missing = [node for node in nodes if node not in waves]
    if missing:
        raise BudgetError(f"no wave of {missing[0]}")
    return [node for node in nodes if np.ptp(waves[node]) >= share * vdd]


# ---------------------------------------------------------------------------
# Stages in front of each output
# ---------------------------------------------------------------------------
def drives(devices, nodes, source):
    """Directed links (from, to) between switching nodes, the source counting as one, and the passive ones.

    A MOS device links its gate to each switching channel node. Gate links
    that run both ways between two nodes are a cross-coupled keeper, which
    pins a crossing but carries no edge, so they are dropped. A channel
    between two switching nodes (a transmission gate), a resistor or a
    capacitor links its ends, from a node that a gate drives (or the
    source) to one that no gate drives.
    """
    known = set(nodes) | {source}
    gate_links, passive = set(), set()
    for device in devices.values():
        if "fet" in device.model:
            drain, gate, source_node = device.nodes[:3]
            channel = [node for node in (drain, source_node) if node in known]
            if gate in known:
                gate_links.update((gate, node) for node in channel if node != gate)
            elif len(channel) == 2:
                passive.add(frozenset(channel))
        else:
            ends = [node for node in device.nodes[:2] if node in known]
            if len(ends) == 2 and ends[0] != ends[1]:
                passive.add(frozenset(ends))
    links = {(start, end) for start, end in gate_links if (end, start) not in gate_links}
    driven = {end for _, end in links} | {source}
    followed = set()
    for pair in passive:
        first, second = sorted(pair)
        if (first in driven) != (second in driven):
            followed.add((first, second) if first in driven else (second, first))
    return links | followed, followed


def followers(passive, node):
    """Nodes that follow node through passive links alone, transitively.

    A follower moves with its node, and a hold on it would short the
    noise of the link (a pass gate) into the node, so it is left free while
    the node is read.
    """
    found, frontier = set(), [node]
    while frontier:
        current = frontier.pop()
        for start, end in passive:
            if start == current and end not in found and end != node:
                found.add(end)
                frontier.append(end)
    return sorted(found)


def stages(links, output):
    """Nodes from which output is reached along the links, output included."""
    found, frontier = {output}, [output]
    while frontier:
        node = frontier.pop()
        for start, end in links:
            if end == node and start not in found:
                found.add(start)
                frontier.append(start)
    return sorted(found)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def node_edges(time, wave, start, stop):
    """(edge, time, slope magnitude) of the one rising and one falling mid-swing crossing in [start, stop).

    Mid-swing is the middle of the wave's range over the cycle, and the
    slope is that of the sample interval that holds the crossing.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 4 or time.size != wave.size or not np.all(np.isfinite(wave)) or not stop > start:
        raise BudgetError("a node wave needs at least 4 finite samples on its time grid and a cycle")
    cycle = (time >= start) & (time <= stop)
    if np.count_nonzero(cycle) < 4:
        raise BudgetError("fewer than 4 samples in the cycle")
    level = (np.max(wave[cycle]) + np.min(wave[cycle])) / 2
    above = wave >= level
    found = []
    for edge, indices in (("rise", np.flatnonzero(~above[:-1] & above[1:])),
                          ("fall", np.flatnonzero(above[:-1] & ~above[1:]))):
        slopes = (wave[indices + 1] - wave[indices]) / (time[indices + 1] - time[indices])
        times = time[indices] + (level - wave[indices]) / slopes
        inside = np.flatnonzero((times >= start) & (times < stop))
        if inside.size != 1:
            raise BudgetError(f"{inside.size} {edge} crossings of mid-swing in the cycle, one expected")
        found.append((edge, float(times[inside[0]]), abs(float(slopes[inside[0]]))))
    return found


# ---------------------------------------------------------------------------
# Edge jitter
# ---------------------------------------------------------------------------
def referred_power(spectra):
    """Noise voltage (V^2/Hz) of a held node read free: the square of the file's inoise_spectrum."""
    if spectra.referred is None:
        raise BudgetError("the noise file holds no inoise_spectrum")
    referred = np.asarray(spectra.referred, dtype=float)
    if referred.shape != np.shape(spectra.frequency) or not np.all(np.isfinite(referred)) or np.any(referred < 0):
        raise BudgetError("inoise_spectrum is not finite and positive on the file's grid")
    return referred ** 2


def edge_phase_noise(noise_frequency, voltage, slope, rate, frequency):
    """One-sided output phase noise (rad^2/Hz at frequency) of one edge a cycle.

    voltage is the node's noise (V^2/Hz, one-sided) on the .noise grid at
    the frozen crossing, slope the edge's slope there (V/s) and rate the
    edge rate (Hz). The edge moves by the node's noise voltage over its
    slope, sampled once a cycle, so noise above half the rate folds into
    the band as a white floor of 2/rate times its power there.
    """
    noise_frequency = phase._array(noise_frequency, "noise frequency", 2)
    voltage = phase._array(voltage, "voltage noise", 2)
    if voltage.size != noise_frequency.size or np.any(voltage < 0):
        raise BudgetError("the voltage noise must be positive on the .noise grid")
    if not slope > 0 or not rate > 0:
        raise BudgetError("slope and rate must be positive")
    if noise_frequency[0] > frequency[0] * 1.001 or noise_frequency[-1] < 2 * rate:
        raise BudgetError(f"the .noise sweep must run from {frequency[0]:.3g} Hz to twice the edge rate at least")
    floor = 1e-300
    inside = np.exp(np.interp(np.log(frequency), np.log(noise_frequency), np.log(voltage + floor))) - floor
    above = phase.integrate(noise_frequency, voltage, rate / 2, noise_frequency[-1])
    above += voltage[-1] * noise_frequency[-1] / (TAIL_SLOPE - 1)
    return (2 * np.pi * rate / slope) ** 2 * (np.maximum(inside, 0.0) + 2 * above / rate)


def stage_sum(edge_noise, chain):
    """Output phase noise of one output: each stage's edges averaged, the stages added.

    edge_noise maps (node, edge) to phase noise. An output's rising and
    falling edges each pass one edge of every stage in front of it, rising
    in some stages and falling in others, so the mean over both output
    edges takes the mean of each stage's two edges.
    """
    total = 0.0
    for node in chain:
        if (node, "rise") not in edge_noise or (node, "fall") not in edge_noise:
            raise BudgetError(f"no edge noise of stage {node}")
        total = total + (edge_noise[(node, "rise")] + edge_noise[(node, "fall")]) / 2
    return total


def worst_output(frequency, densities, carrier, low, high):
    """(name, jitter in s) of the output with the most jitter over [low, high]."""
    if not densities:
        raise BudgetError("no outputs")
    jitter = {name: phase.jitter(frequency, density, carrier, low, high) for name, density in densities.items()}
    name = phase.dominant(jitter)
    return name, jitter[name]
