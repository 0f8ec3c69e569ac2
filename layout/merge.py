#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge.py   parallel devices of an extracted netlist merged
# ---------------------------------------------------------------------------
"""Write an extracted subcircuit with its identical parallel devices merged.

Magic gives every finger and every repeated unit its own instance, which
makes the drawn cco about three times as costly to simulate as its
schematic. Devices whose nets, model and parameters are all equal are
exactly one device with m copies, so each such group becomes one instance
with mult and m set. Drain and source are put in a fixed order first, with
their areas and perimeters, because a MOSFET is symmetric in them. Devices
that differ in any parameter, such as the one finger onto which Magic puts
a net's whole junction area, stay apart, and every capacitor is kept.

Parallel resistors are written out one instance a copy. The kit's
res_high_po_0p35 wrapper, which Magic extracts, drops an instance
multiplier in the combined models: an m of 4 on it drew the current of one
copy in ngspice, so a merged group of N parallel segments simulated N
times its drawn resistance.

usage: merge.py EXTRACTED.spice MERGED.spice
"""
import sys
from pathlib import Path

MOS_NODES = 4


class NetlistError(RuntimeError):
    pass


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def device_key(fields):
    """(model, nets, parameters) of one X line, drain and source ordered."""
    parameters = [field for field in fields[1:] if "=" in field]
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2 or fields[1:len(positional) + 1] != positional:
        raise NetlistError(f"{fields[0]}: nets, model and parameters out of order")
    model, nets = positional[-1], positional[:-1]
    values = {}
    for parameter in parameters:
        name, value = parameter.split("=", 1)
        if not name or not value or name.lower() in values:
            raise NetlistError(f"{fields[0]}: bad parameter {parameter}")
        values[name.lower()] = value
    if "m" in values or "mult" in values:
        raise NetlistError(f"{fields[0]}: already multiplied")

    if "fet" in model:
        if len(nets) != MOS_NODES:
            raise NetlistError(f"{fields[0]}: {len(nets)} nets on {model}")
        drain = (nets[0], values.pop("ad", "0"), values.pop("pd", "0"))
        source = (nets[2], values.pop("as", "0"), values.pop("ps", "0"))
        if source < drain:
            drain, source = source, drain
        nets = [drain[0], nets[1], source[0], nets[3]]
        values.update(ad=drain[1], pd=drain[2], **{"as": source[1]}, ps=source[2])
    return model, tuple(nets), tuple(sorted(values.items()))


def oriented(key):
    """A MOS key with its source on the body's rail where one side is on it.

    Magic names drain and source in either order. A device reversed against
    its schematic reads the same at any bias, but its channel noise is not a
    number in ngspice at exactly zero drain voltage, as in a frozen ring.
    """
    model, nets, parameters = key
    if "fet" not in model or nets[0] != nets[3] or nets[2] == nets[3]:
        return key
    values = dict(parameters)
    values.update(ad=values["as"], pd=values["ps"], **{"as": values["ad"]}, ps=values["pd"])
    return model, (nets[2], nets[1], nets[0], nets[3]), tuple(sorted(values.items()))


def merged(text):
    """The merged netlist text, and the instance counts before and after."""
    groups, order, out, inside, before = {}, [], [], False, 0
    for line in joined_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
            out.append("* parallel devices merged from the extraction (layout/merge.py)")
        elif word.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                model, nets, parameters = oriented(key)
                count = groups[key]
                name = f"Xm{len(out)}"
                text_parameters = " ".join(f"{name_}={value}" for name_, value in parameters)
                if "__res_" in model:
                    out.extend(f"{name}_{copy} {' '.join(nets)} {model} {text_parameters}" for copy in range(count))
                else:
                    out.append(f"{name} {' '.join(nets)} {model} {text_parameters} mult={count} m={count}")
            out.append(line)
            inside = False
        elif word.startswith("x") and inside:
            before += 1
            key = device_key(line.split())
            if key not in groups:
                groups[key] = 0
                order.append(key)
            groups[key] += 1
        elif word.startswith("x"):
            raise NetlistError(f"{line.split()[0]} outside a .subckt")
        else:
            out.append(line)
    if inside:
        raise NetlistError("no .ends")
    if before == 0:
        raise NetlistError("no devices")
    return "\n".join(out) + "\n", before, len(order)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = map(Path, arguments)
    if not source.is_file():
        raise SystemExit(f"merge.py: {source} does not exist")
    try:
        text, before, after = merged(source.read_text())
    except NetlistError as error:
        raise SystemExit(f"merge.py: {source}: {error}")
    target.write_text(text)
    print(f"{target}: {before} devices merged into {after} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
