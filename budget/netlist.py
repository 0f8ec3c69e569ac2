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
