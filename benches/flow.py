#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py   control logic through the flow, routing and timing
# ---------------------------------------------------------------------------
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "flow" / "run.sh"
WORK      = ROOT / "build" / "flow"
PLATFORM  = "sky130hd"
DESIGN    = "pll_ctrl"
CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
CROSSINGS = ("gray", "count")

NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE   = re.compile(r"^slack (\S+) (\S+) (\S+)$")
CROSSING     = re.compile(r"^crossing (\S+) (\S+) (\S+)$")
UNROUTED     = re.compile(r"^unrouted (\S+)$")
SECTION      = re.compile(r"^=+\n([^\n]+)\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
POWER_CORNER = re.compile(r"^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", re.M | re.S)
POWER_TOTAL  = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)
DRC_ENTRY    = re.compile(r"^\s*violation type:", re.M)


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------
def number(text, name):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{name} reads {text!r}, not a number")
    return float(text)


def whole(text, name):
    if not text.isdigit():
        raise FlowError(f"{name} reads {text!r}, not a count")
    return int(text)


def read(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text()


def parse_metrics(text, name):
    """The flat metrics dictionary of one flow step's json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not json: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics")
    return metrics


def metric(metrics, key, name):
    """One numeric metric; booleans and strings are refused."""
    if key not in metrics:
        raise FlowError(f"{name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name}: {key} reads {value!r}, not a number")
    return float(value)


def parse_bench_report(text):
    """({(corner, check): slack in ns}, {(corner, crossing): slack in ns},
    unrouted nets) from 6_bench.rpt."""
    slacks, crossings, unrouted = {}, {}, None
    for line in text.splitlines():
        if not line.strip():
            continue
        found = SLACK_LINE.match(line)
        if found:
            corner, check, value = found.groups()
            if check not in CHECKS:
                raise FlowError(f"unknown check in {line!r}")
            if (corner, check) in slacks:
                raise FlowError(f"{corner} {check} slack given twice")
            slacks[corner, check] = number(value, f"{corner} {check} slack")
            continue
        found = CROSSING.match(line)
        if found:
            corner, crossing, value = found.groups()
            if crossing not in CROSSINGS:
                raise FlowError(f"unknown crossing in {line!r}")
            if (corner, crossing) in crossings:
                raise FlowError(f"{corner} {crossing} crossing slack given twice")
            crossings[corner, crossing] = number(value, f"{corner} {crossing} crossing slack")
            continue
        found = UNROUTED.match(line)
        if found:
            if unrouted is not None:
                raise FlowError("unrouted count given twice")
            unrouted = whole(found[1], "unrouted")
            continue
        raise FlowError(f"unparsed line {line!r} in the bench report")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")
        for crossing in CROSSINGS:
            if (corner, crossing) not in crossings:
                raise FlowError(f"no {crossing} crossing slack at the {corner} corner")
    if unrouted is None:
        raise FlowError("no unrouted count")
    return slacks, crossings, unrouted


def worst(slacks, check):
    """The least slack of one check or crossing over the corners."""
    return min(slacks[corner, check] for corner in CORNERS)


def section(text, title):
    """The body of one titled section of a flow report."""
    found = [body for heading, body in SECTION.findall(text) if heading.strip() == title]
    if len(found) != 1:
        raise FlowError(f"{len(found)} sections '{title}', expected 1")
    return found[0]


def parse_power(text):
    """{corner: total power in mW} from the final report's power section."""
    body = section(text, "finish report_power")
    power = {}
    for corner, table in POWER_CORNER.findall(body):
        totals = POWER_TOTAL.findall(table)
        if len(totals) != 1:
            raise FlowError(f"{len(totals)} power totals at the {corner} corner, expected 1")
        power[corner] = 1e3 * number(totals[0][3], f"{corner} power")
    for corner in CORNERS:
        if corner not in power:
            raise FlowError(f"no power at the {corner} corner")
    return power


def parse_drc(text):
    """Violations listed in the detailed router's DRC report."""
    return len(DRC_ENTRY.findall(text))


# ---------------------------------------------------------------------------
# Run and results
# ---------------------------------------------------------------------------
def run_flow(log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise FlowError(f"flow exited with {done.returncode}, see {log}")
    return cpu


def results(work):
    """Every figure of the routed logic, from the flow's reports and metrics."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    route = parse_metrics(read(logs / "5_2_route.json"), "5_2_route.json")
    final = parse_metrics(read(logs / "6_report.json"), "6_report.json")
    slacks, crossings, unrouted = parse_bench_report(read(reports / "6_bench.rpt"))
    power = parse_power(read(reports / "6_finish.rpt"))

    drc = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    listed = parse_drc(read(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise FlowError(f"router counted {drc:g} violations but its report lists {listed}")
    antenna = metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    if drc < 0 or antenna < 0:
        raise FlowError(f"negative violation count in 5_2_route.json ({drc:g} routing, {antenna:g} antenna)")

    figures = {
        "violations":         drc + antenna + unrouted,
        "drc_violations":     drc,
        "antenna_violations": antenna,
        "unrouted_nets":      unrouted,
        "setup_slack_ns":     worst(slacks, "setup"),
        "hold_slack_ns":      worst(slacks, "hold"),
    }
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]

    # The setup slack above already holds these max-delay paths.
    for crossing in CROSSINGS:
        figures[f"{crossing}_crossing_slack_ns"] = worst(crossings, crossing)
        for corner in CORNERS:
            figures[f"{crossing}_crossing_slack_{corner}_ns"] = crossings[corner, crossing]

    figures["area_um2"] = metric(final, "finish__design__instance__area", "6_report.json")
    figures["cells"] = metric(final, "finish__design__instance__count", "6_report.json")
    figures["die_area_um2"] = metric(final, "finish__design__die__area", "6_report.json")
    figures["power_mw"] = max(power.values())
    for corner in CORNERS:
        figures[f"power_{corner}_mw"] = power[corner]
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    cpu = run_flow(folder / "flow.log")
    spicerun.note(f"flow: {cpu:.0f} s of CPU")

    # Power is the flow's own estimate with OpenSTA's default input activity
    # and divclk at its 6 ns constraint, so the divided clock is overstated.
    for name, value in results(WORK).items():
        spicerun.figure(name, value)


if __name__ == "__main__":
    spicerun.entry(main, "flow", FlowError)
