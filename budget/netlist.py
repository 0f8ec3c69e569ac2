# ---------------------------------------------------------------------------
# netlist.py   oscillator devices by connection, schematic or extracted
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from .phase import BudgetError

STAGES = 3
DAC_NODE = re.compile(r"^[xr]_(b\d|f)$")


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def channel(self):
        """Drain and source, in either order, as extraction may swap them."""
        return frozenset(self.nodes[0:3:2]) if "fet" in self.model else frozenset(self.nodes[:2])


@dataclass
class Oscillator:
    """Instance paths of the cco's devices (xcco.xmp_sum), grouped by the nodes they touch."""
    sources: dict = field(default_factory=dict)
    supplied: list = field(default_factory=list)
    mirror: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    dac: list = field(default_factory=list)

    def group(self, path):
        """Summing-node group of a noise instance path."""
        if path.startswith("xgm."):
            return "gm"
        if path in self.dac:
            return "dac"
        if path in self.mirror:
            return "mirror"
        return "bias"


def drawn(path, cell):
    """True where the comment lines just above the cell's .subckt call it extracted."""
    comments = []
    for line in Path(path).read_text().splitlines():
        text = line.strip().lower()
        if text.split()[:2] == [".subckt", cell]:
            return any("extracted" in comment for comment in comments)
        if text.startswith("*"):
            comments.append(text)
        elif text:
            comments = []
    raise BudgetError(f"{path}: no .subckt {cell}")


def read_cell(path, cell):
    """Devices of one .subckt in a SPICE file, continuation lines joined."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        text = line.split("$")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0] == ".ends":
            inside = False
        elif inside and text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif inside:
            lines.append(text)
    devices = []
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("x"):
            continue
        model = next((index for index, token in enumerate(fields) if token.startswith("sky130_fd_pr__")), None)
        if model is None or model < 2:
            raise BudgetError(f"{path}: no kit model in the {cell} line {line[:60]!r}")
        devices.append(Device(name=fields[0], model=fields[model], nodes=tuple(fields[1:model])))
    if not devices:
        raise BudgetError(f"{path}: no devices in a .subckt {cell}")
    return devices


def classify(devices, instance="xcco"):
    """The cco's ring sources, supplied ring devices, summing mirror, its diode devices and the DAC.

    A ring source is a PMOS from VDD to vsK with its gate on ifine, and a
    supplied device a PMOS from vsK to nK. The summing mirror is every
    device on sumd, and its diode devices those of them with the gate on
    ifine. The DAC is every device on a unit's drain or degeneration node
    (x_b0, r_f).
    """
    found = Oscillator(sources={stage: [] for stage in range(1, STAGES + 1)})
    for device in devices:
        path = f"{instance}.{device.name}"
        pmos = "pfet" in device.model
        gate = device.nodes[1] if "fet" in device.model else None
        for stage in range(1, STAGES + 1):
            if pmos and gate == "ifine" and device.channel == {"vdd", f"vs{stage}"}:
                found.sources[stage].append((path, device.model))
            if pmos and device.channel == {f"vs{stage}", f"n{stage}"}:
                found.supplied.append(path)
        if "sumd" in device.channel:
            found.mirror.append(path)
            if gate == "ifine":
                found.diodes.append((path, device.model))
        if any(DAC_NODE.match(node) for node in device.nodes):
            found.dac.append(path)
    for stage, members in found.sources.items():
        if not members:
            raise BudgetError(f"no ring source of stage {stage} (PMOS, gate ifine, from VDD to vs{stage})")
    if not found.supplied or not found.diodes or not found.dac:
        raise BudgetError("the cco has no supplied ring PMOS, no summing diode on sumd, or no DAC")
    return found


def current_names(members):
    """ngspice names of the drain currents of (path, model) members."""
    return [f"@m.{path}.m{model}[id]" for path, model in members]


# ---------------------------------------------------------------------------
# Flattened deck
# ---------------------------------------------------------------------------
GROUND = {"0", "gnd"}
KIT = "sky130_fd_pr__"


@dataclass
class Cell:
    ports: tuple
    lines: list


@dataclass
class Flat:
    """Kit devices of a deck by instance path, with nodes as ngspice names them.

    instances maps each subcircuit instance path (xout.xbuf) to its cell
    name and its {port: node} map.
    """
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)

    def inside(self, cell):
        """Instance paths of every instance of a cell."""
        return sorted(path for path, (name, _) in self.instances.items() if name == cell)

    def port(self, cell, port):
        """The node on one port of the single instance of a cell."""
        found = self.inside(cell)
        if len(found) != 1:
            raise BudgetError(f"{len(found)} instances of {cell}, one expected")
        ports = self.instances[found[0]][1]
        if port not in ports:
            raise BudgetError(f"{cell} has no port {port}")
        return ports[port]


def statements(text):
    """Lines of SPICE text, lower case, comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        body = line.split("$")[0].strip().lower()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+") and lines:
            lines[-1] += " " + body[1:]
        else:
            lines.append(body)
    return lines


def library(*paths):
    """{name: Cell} of every .subckt in the files."""
    found, current = {}, None
    for path in paths:
        for line in statements(Path(path).read_text()):
            fields = line.split()
            if fields[0] == ".subckt":
                if len(fields) < 2:
                    raise BudgetError(f"{path}: a .subckt without a name")
                current = Cell(ports=tuple(token for token in fields[2:] if "=" not in token), lines=[])
                found[fields[1]] = current
            elif fields[0] == ".ends":
                current = None
            elif current is not None:
                current.lines.append(line)
    return found


def included(text):
    """Files named by .include lines of SPICE text."""
    return [line.split(None, 1)[1].strip().strip('"').strip("'") for line in statements(text)
            if line.startswith(".include") and len(line.split()) > 1]


def flatten(text, cells, depth=8):
    """Flat of the x lines in SPICE text, subcircuits from cells expanded."""
    flat = Flat()

    def expand(lines, prefix, ports, level):
        if level > depth:
            raise BudgetError(f"subcircuits nest deeper than {depth} levels at {prefix}")

        def node(name):
            if name in ports:
                return ports[name]
            if name in GROUND or not prefix:
                return name
            return f"{prefix}.{name}"

        for line in lines:
            fields = [token for token in line.split() if "=" not in token]
            if not fields[0].startswith("x"):
                continue
            path = f"{prefix}.{fields[0]}" if prefix else fields[0]
            target = next((index for index, token in enumerate(fields) if index > 1 and token.startswith(KIT)),
                          len(fields) - 1)
            if target < 2 or not (fields[target].startswith(KIT) or fields[target] in cells):
                raise BudgetError(f"{path}: no kit model or known subcircuit in {line[:60]!r}")
            nodes = tuple(node(name) for name in fields[1:target])
            if fields[target].startswith(KIT):
                flat.devices[path] = Device(name=path, model=fields[target], nodes=nodes)
                continue
            cell = cells[fields[target]]
            if len(cell.ports) != len(nodes):
                raise BudgetError(f"{path}: {len(nodes)} nodes on {fields[target]}, which has {len(cell.ports)} ports")
            inner = dict(zip(cell.ports, nodes))
            flat.instances[path] = (fields[target], inner)
            expand(cell.lines, path, inner, level + 1)

    expand(statements(text), "", {}, 0)
    if not flat.devices:
        raise BudgetError("no kit devices in the deck")
    return flat
