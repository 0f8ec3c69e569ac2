#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power.py   supply power of the analog core by block
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop
import loop_full
import measure
import spicerun

ROOT = loop.ROOT

# Blocks metered in each subcircuit, as (path in the deck, {instance: block},
# {instance: subcircuit} of the instances metered inside). Every other
# element on VDD in these subcircuits fails the run.
PLAN = {
    "pll_core": ("xpll",       {"xbias": "bias", "xcco": "cco"},
                               {"xpath": "pll_path", "xmmd": "mmd", "xout": "outputs"}),
    "pll_path": ("xpll.xpath", {"xpfd": "pfd", "xcp": "cp", "xgm": "gm"}, {}),
    "mmd":      ("xpll.xmmd",  {"x1": "div1", "x2": "div2", "x3": "div3", "x4": "div4"}, {}),
    "outputs":  ("xpll.xout",  {"xbuf": "outbuf", "xdcc": "dcc"}, {}),
}
FILES = {"spice/pll_core.spice": ("pll_path", "pll_core"), "spice/mmd.spice": ("mmd",),
         "spice/outputs.spice": ("outputs",)}
BLOCKS = ["bias", "cco", "gm", "cp", "pfd", "div1", "div2", "div3", "div4", "outbuf", "dcc"]

# oscillator netlists a run can hold
CCO_NETLISTS = {"extracted": "build/extracted/cco_merged.spice", "schematic": "build/xschem/cco.spice"}

SUM_TOLERANCE = 1e-3


class PowerError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined; comments and blank lines kept."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines or not lines[-1].strip() or lines[-1].lstrip().startswith("*"):
                raise PowerError(f"line {number}: continuation without a line to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit_ports(*texts):
    """{name: ports} of every .subckt in the texts, names in lower case."""
    ports = {}
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1].lower()] = words[2:]
    return ports


def element_nodes(words, ports):
    """(nodes, cell) of an instance or capacitor line; anything else raises."""
    name = words[0]
    kind = name[0].lower()
    if kind == "x":
        if any("=" in word for word in words):
            raise PowerError(f"{name}: instance parameters are not expected")
        cell = words[-1].lower()
        if cell not in ports:
            raise PowerError(f"{name}: no .subckt {cell}")
        nodes = words[1:-1]
        if len(nodes) != len(ports[cell]):
            raise PowerError(f"{name}: {len(nodes)} nodes, {cell} has {len(ports[cell])} ports")
        return nodes, cell
    if kind == "c":
        if len(words) != 4:
            raise PowerError(f"{name}: capacitor line is not 'name node node value'")
        return words[1:3], None
    raise PowerError(f"{name}: element kind {kind.upper()} is not expected")


def meter_netlist(text, plan, ports):
    """Copy of text with each planned block fed from VDD through its own 0 V source.

    Returns (text, meters), meters as (block, subcircuit, instance, cell,
    vector) in the order found.
    """
    output, meters, closed, entered = [], [], set(), set()
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) >= 2:
            current = words[1].lower() if words[1].lower() in plan else None
            output.append(line)
            if current:
                slot, sources = len(output), []
                output.append(None)
            continue
        if head.startswith(".ends"):
            if current:
                output[slot] = "\n".join(["* supply meters", *sources])
                closed.add(current)
            current = None
            output.append(line)
            continue
        if current is None or not words or head.startswith("*"):
            output.append(line)
            continue

        # Element of a metered subcircuit
        path, blocks, containers = plan[current]
        name = words[0].lower()
        nodes, cell = element_nodes(words, ports)
        supplied = [node.lower() == "vdd" for node in nodes]
        powered = cell is not None and "VDD" in ports[cell] and supplied[ports[cell].index("VDD")]
        if name in containers:
            if cell != containers[name] or not powered:
                raise PowerError(f"{words[0]}: expected {containers[name]} with its VDD port on VDD")
            entered.add((current, name))
            output.append(line)
        elif name in blocks:
            if not powered:
                raise PowerError(f"{words[0]}: block {blocks[name]} has no VDD port on VDD")

            # A tie-high among the cell's pins moves to the cell's own
            # supply, so that its gate charge is counted with the cell.
            block = blocks[name]
            net, source = f"vdd_{block}", f"vsupply_{block}"
            words = [words[0]] + [net if high else node for node, high in zip(nodes, supplied)] + words[-1:]
            sources.append(f"{source:<16} VDD {net} 0")
            meters.append((block, current, words[0], cell, f"i(v.{path}.{source})"))
            output.append(" ".join(words))
        elif any(supplied):
            raise PowerError(f"{words[0]}: on VDD in {current} and not metered")
        else:
            output.append(line)

    # Plan against what was found
    missing = [subckt for subckt in plan if subckt not in closed]
    if missing:
        raise PowerError(f"no complete .subckt {', '.join(missing)} in the netlist")
    expected = [(subckt, name) for subckt, (_, blocks, _) in plan.items() for name in blocks]
    metered = [(subckt, instance.lower()) for _, subckt, instance, _, _ in meters]
    if sorted(metered) != sorted(expected):
        absent = [f"{subckt}.{name}" for subckt, name in expected if (subckt, name) not in metered]
        raise PowerError(f"{len(metered)} blocks metered, {len(expected)} expected"
                         + (f", {', '.join(absent)} missing" if absent else ""))
    absent = [f"{subckt}.{name}" for subckt, (_, _, containers) in plan.items() for name in containers
              if (subckt, name) not in entered]
    if absent:
        raise PowerError(f"{', '.join(absent)} missing")
    return "\n".join(output) + "\n", meters


def metered_copies(corner, folder):
    """Metered copies of the core files in folder: ({committed: copy}, meters)."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: (ROOT / name).read_text() for name in FILES}
    ports = subcircuit_ports(corner.netlist.read_text(), *texts.values())
    copies, meters = {}, []
    for name, subckts in FILES.items():
        text, found = meter_netlist(texts[name], {subckt: PLAN[subckt] for subckt in subckts}, ports)
        copy = folder / Path(name).name
        copy.write_text(text)
        copies[ROOT / name] = copy
        meters += found
    if sorted(meter[0] for meter in meters) != sorted(BLOCKS):
        raise PowerError(f"blocks {sorted(meter[0] for meter in meters)} are not {sorted(BLOCKS)}")
    return copies, sorted(meters, key=lambda meter: BLOCKS.index(meter[0]))


def cco_netlist(netlist):
    """Which oscillator netlist the corner's cells hold, by its cco subcircuit."""
    def body(text):
        lines = [line.strip() for line in logical_lines(text) if line.strip() and not line.strip().startswith("*")]
        starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "cco"]]
        if len(starts) != 1:
            return None
        end = next(index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends"))
        return lines[starts[0]:end + 1]

    held = body(netlist)
    if held is None:
        raise PowerError("the corner netlist holds no single .subckt cco")
    matches = [kind for kind, path in CCO_NETLISTS.items() if (ROOT / path).is_file()
               and body((ROOT / path).read_text()) == held]
    if len(matches) != 1:
        raise PowerError(f"the run's cco matches {len(matches)} of {', '.join(CCO_NETLISTS.values())}")
    return matches[0], CCO_NETLISTS[matches[0]]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def metered_deck(deck, copies, vectors):
    """The loop bench's core deck on the metered copies, with the meters saved."""
    lines = deck.splitlines()
    for committed, copy in copies.items():
        include = f'.include "{committed}"'
        if lines.count(include) != 1:
            raise PowerError(f"the deck includes {committed} {lines.count(include)} times, once expected")
        lines[lines.index(include)] = f'.include "{copy}"'
    saves = [index for index, line in enumerate(lines) if line.startswith("wrdata ")]
    if len(saves) != 1 or not lines[saves[0]].endswith(" i(vdd)"):
        raise PowerError("the deck has no single wrdata ending in i(vdd)")
    lines[saves[0]] += " " + " ".join(vectors)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------
def block_powers(time, supply, currents, vdd, start, stop, tolerance=SUM_TOLERANCE):
    """Mean power of each block and of the VDD source over [start, stop], in W.

    supply is the VDD source's current as ngspice gives it (negative while
    it delivers), currents the meter currents (positive into each block).
    The meters' sum must match the source to within tolerance.
    """
    if not currents:
        raise PowerError("no block currents")
    time, supply = measure._waveform(time, supply)
    vdd = measure._number(vdd, "vdd")
    if vdd <= 0:
        raise PowerError(f"supply of {vdd:g} V")
    if not (time[0] <= start < stop <= time[-1]):
        raise PowerError(f"window [{start:.6g}, {stop:.6g}] s is empty or outside the data")
    means = {}
    for block, current in currents.items():
        current = measure._array(current, block)
        if current.size != time.size:
            raise PowerError(f"{block} has {current.size} samples, time has {time.size}")
        means[block] = loop.window_mean(time, current, start, stop)
    delivered = -loop.window_mean(time, supply, start, stop)
    if delivered <= 0:
        raise PowerError(f"VDD delivers {delivered:.6g} A on average, check the current sign")
    total = sum(means.values())
    if abs(total - delivered) > tolerance * delivered:
        raise PowerError(f"blocks draw {total * 1e6:.3f} uA, VDD delivers {delivered * 1e6:.3f} uA "
                         f"({(total / delivered - 1) * 100:+.3f} %)")
    return {block: vdd * mean for block, mean in means.items()}, vdd * delivered


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def metered_run(corner, fit, folder, copies, meters):
    """The power run of the loop bench, ten reference cycles from the release, on the metered core."""
    periods = loop.COUNT_PERIODS - 1
    stop = fit.first_edge + periods * loop.PERIOD + 2e-9
    edges = loop.reference_edges(stop, first=loop.RELEASE - loop.RELEASE_LAG, shifted=(loop.RELEASE, fit.first_edge))
    save = folder / "power.txt"
    deck = loop.core_deck(corner, fit, "power by block", edges, loop.RELEASE, stop, save)
    deck = metered_deck(deck, copies, [meter[4] for meter in meters])
    loop.simulate(deck, folder, "power", "power")

    # Lock over the window, as the power run checks it
    blocks = [meter[0] for meter in meters]
    time, waves = measure.read_wrdata(save, ["ref", "divclk", "vctrl", "fout", "supply", *blocks])
    level = corner.vdd / 2
    references = measure.crossings(time, waves["ref"], level, "rise")
    divided = measure.crossings(time, waves["divclk"], level, "rise")
    outputs = measure.crossings(time, waves["fout"], level, "rise")
    references, divided = references[references > loop.RELEASE], divided[divided > loop.RELEASE]
    if divided.size < periods + 1:
        raise PowerError(f"power run has {divided.size} divided edges, {periods + 1} needed")
    start, end = divided[0], divided[periods]
    inside = outputs[(outputs >= start) & (outputs <= end)]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    measure.locked_frequency(frequency, fit.divide, loop.REFERENCE, loop.TOLERANCE)
    if measure.count_error(divided, references, outputs, fit.divide, periods):
        raise PowerError("the power run lost count, so it is not locked")

    # Power by block, and the VDD source as the loop bench figures it
    powers, _ = block_powers(time, waves["supply"], {block: waves[block] for block in blocks}, corner.vdd, start, end)
    loop_power = measure.average_power(time, waves["supply"], corner.vdd, start, end)
    return powers, loop_power, frequency, (start, end)


def table(meters, powers, loop_power):
    rows = [(block, instance, cell, powers[block] * 1e3) for block, _, instance, cell, _ in meters]
    total = sum(powers.values())
    lines = [f"{'block':<8} {'instance':<16} {'cell':<12} {'mW':>8}"]
    lines += [f"{block:<8} {instance:<16} {cell:<12} {milliwatts:8.4f}" for block, instance, cell, milliwatts in rows]
    lines += [f"{'total':<8} {'sum of blocks':<29} {total * 1e3:8.4f}",
              f"{'supply':<8} {'VDD source, as loop.power_mw':<29} {loop_power * 1e3:8.4f}",
              f"blocks against the source {(total / loop_power - 1) * 100:+.4f} %"]
    return rows, lines


def arguments():
    parser = argparse.ArgumentParser(description="Supply power by block, transistor core in lock at N = 24.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/power"), help="run folder")
    parser.add_argument("--corner", choices=sorted(loop_full.CORNERS), default="tt", help="corner")
    return parser.parse_args()


def main():
    options = arguments()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    corner = loop_full.corner_files(options.corner, folder)
    kind, cco_path = cco_netlist(corner.netlist.read_text())
    copies, meters = metered_copies(corner, folder / "core")

    # Calibration and start at N = 24, then the metered power run
    oscillator = loop.Oscillator(corner, folder / "oscillator")
    fit = loop.start_run(oscillator, loop.fit_corner(oscillator, loop.POWER_DIVIDE))
    powers, loop_power, frequency, window = metered_run(corner, fit, folder, copies, meters)
    wall = time.monotonic() - began

    rows, lines = table(meters, powers, loop_power)
    with open(folder / "power.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "instance", "cell", "power_mw"])
        writer.writerows([block, instance, cell, f"{milliwatts:.6f}"] for block, instance, cell, milliwatts in rows)
        writer.writerow(["total", "", "", f"{sum(powers.values()) * 1e3:.6f}"])
    header = [f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, N = {fit.divide}, band {fit.band}, "
              f"trim {fit.trim}, {frequency / 1e9:.5f} GHz into 100 fF on each output",
              f"window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns, the last nine divided periods of ten",
              f"schematic leaves with the {kind} cco ({cco_path})",
              "lpf and the wire loads have no pin on VDD"]
    footer = [f"cpu_{stage}_s = {seconds:.1f}" for stage, seconds in loop.CPU.items()]
    footer += [f"cpu_total_s = {sum(loop.CPU.values()):.1f}", f"wall_s = {wall:.1f}"]
    text = "\n".join(header + [""] + lines + [""] + footer) + "\n"
    (folder / "power.log").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    spicerun.entry(main, "power", PowerError, measure.MeasureError, loop.LoopError)
