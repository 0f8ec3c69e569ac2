#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characteristics.py   datasheet table from a sign-off run
# ---------------------------------------------------------------------------
"""Write the characteristics table of the datasheet from a finished run.

    python3 doc/characteristics.py build/signoff/argontxclock/spec/values.csv \
        "CI run of commit 1234567" > doc/characteristics.rst

The rows, limits and units come from the sign-off configuration and the
files it includes, the figures from the run's values.csv.
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COLUMNS = ["tt", "ss", "ff", "ss cold", "ff hot"]

WHERE = {"tt": "tt", "ss": "ss", "ff": "ff", "ss temp=-40": "ss cold", "ff temp=125 vdd=1.71": "ff hot"}
SAMPLE = re.compile(r"^(?P<corner>.+?) sample \d+$")

# where each bench's figure comes from
SOURCE = {"bands": "schematic, drawn cco", "drift": "schematic, drawn cco", "pushing": "schematic, drawn cco",
          "transconductor": "schematic", "divider": "schematic, drawn cco", "detector": "schematic",
          "pfdcp": "schematic", "loop": "schematic, drawn cco", "standby": "schematic, drawn cco",
          "bias": "schematic", "model": "model", "logic": "RTL", "flow": "routed logic",
          "outputs": "schematic, drawn cco", "outputs_mismatch": "schematic, drawn cco",
          "outputs_hold": "schematic, drawn cco", "filter": "schematic"}
OVERRIDES = {"model.jitter_ps": "model, estimate",
             "loop.phase_step_error_pct": "model against schematic",
             "loop.frequency_step_error_pct": "model against schematic"}


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Rows of the configuration
# ---------------------------------------------------------------------------
def rows(config):
    """[[spec]] rows of config and every file it includes, in order."""
    found = []
    for path in [config] + included(config):
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as cause:
                raise TableError(f"{path}: {cause}") from None
        found += data.get("spec", [])
    for row in found:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise TableError(f"row {row.get('name', '?')} lacks a name, figure or limit")
    return found


def included(config):
    with open(config, "rb") as handle:
        names = tomllib.load(handle).get("include", [])
    return [ROOT / name for name in ([names] if isinstance(names, str) else names)]


# ---------------------------------------------------------------------------
# Figures of the run
# ---------------------------------------------------------------------------
def figures(path):
    """{(row, column): [values]} from values.csv."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            where = line["where"]
            match = SAMPLE.match(where)
            column = WHERE.get(match["corner"] if match else where)
            if column is None:
                raise TableError(f"{path}: unknown place '{where}' of row {line['row']}")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: value '{line['value']}' of row {line['row']} is not a number") from None
            table.setdefault((line["row"], column), []).append(value)
    if not table:
        raise TableError(f"{path} holds no figures")
    return table


def worst(values, low=None, high=None):
    """The value nearest to failing its limits, or furthest past them."""
    if not values:
        raise TableError("no values to judge")
    if low is None and high is None:
        raise TableError("a row needs a limit")

    def margin(value):
        return min(value - low if low is not None else float("inf"),
                   high - value if high is not None else float("inf"))
    return min(values, key=margin)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    else:
        text = f"at most {high:g}" if high is not None else f"at least {low:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def source(row):
    figure = row["figure"]
    bench = figure.split(".")[0]
    if figure not in OVERRIDES and bench not in SOURCE:
        raise TableError(f"row {row['name']}: no source is known for bench {bench}")
    return OVERRIDES.get(figure) or SOURCE[bench]


def number(value):
    return f"{value:.4g}"


def table(spec_rows, values, run):
    """RST grid of every row: limit, worst figure per column, unit and source."""
    header = ["Row", "Figure", "Limit", "Unit"] + COLUMNS + ["Source"]
    body = []
    for row in spec_rows:
        cells = []
        for column in COLUMNS:
            found = values.get((row["name"], column))
            cells.append(number(worst(found, row.get("min"), row.get("max"))) if found else "")
        if not any(cells):
            cells[0] = "not run"
        body.append([row["name"], row["figure"], limit_text(row), row.get("unit", "")] + cells + [source(row)])

    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    text = [f".. generated by doc/characteristics.py from the {run}; do not edit", "",
            rule, line(header), rule] + [line(cells) for cells in body] + [rule, ""]
    return "\n".join(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="characteristics table from a sign-off run")
    parser.add_argument("values", type=Path)
    parser.add_argument("run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/argontxclock.toml")
    options = parser.parse_args(arguments)
    try:
        print(table(rows(options.config), figures(options.values), options.run))
    except (OSError, TableError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
