# ---------------------------------------------------------------------------
# test_power.py   supply meters, block currents and the sum check
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import power  # noqa: E402
from power import PowerError  # noqa: E402

PLAN = {
    "core": ("xtop",       {"xldo": "ldo", "xcell": "cell"}, {"xpath": "path"}),
    "path": ("xtop.xpath", {"xpump": "pump"}, {}),
}
VDD = 1.8


def metered(name, plan=PLAN):
    text = (CASES / name).read_text()
    return power.meter_netlist(text, plan, power.subcircuit_ports(text))


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.split()}


# ---------------------------------------------------------------------------
# Supply meters
# ---------------------------------------------------------------------------
def test_meters_known():
    text, meters = metered("power_core.spice")
    assert meters == [("pump", "path", "xpump", "pump", "i(v.xtop.xpath.vsupply_pump)"),
                      ("ldo",  "core", "xldo",  "ldo",  "i(v.xtop.vsupply_ldo)"),
                      ("cell", "core", "xcell", "cell", "i(v.xtop.vsupply_cell)")]
    found = lines_of(text)
    assert found["xpump"] == ["xpump", "vdd_pump", "VSS", "up", "dn", "out", "pump"]
    assert found["xldo"] == ["xldo", "vdd_ldo", "VSS", "bias", "ldo"]
    assert found["xcell"] == ["xcell", "vdd_cell", "VSS", "fin", "vdd_cell", "fo", "cell"]
    assert found["vsupply_pump"] == ["vsupply_pump", "VDD", "vdd_pump", "0"]
    assert found["vsupply_cell"] == ["vsupply_cell", "VDD", "vdd_cell", "0"]

    # containers, passives and leaves as they were
    assert found["xpath"] == ["xpath", "VDD", "VSS", "up", "dn", "out", "path"]
    assert found["xfilt"] == ["xfilt", "out", "VSS", "filter"]
    assert found["r1"] == ["r1", "VDD", "fo", "30k"]
    assert sum(line.startswith("vsupply_") for line in text.splitlines()) == 3


def test_meters_garbled_instance():
    with pytest.raises(PowerError, match="xpump: 4 nodes"):
        metered("power_garbled.spice")


def test_meters_missing_block():
    with pytest.raises(PowerError, match="core.xcell missing"):
        metered("power_missing.spice")


@pytest.mark.parametrize("old, new, message", [
    ("xldo    VDD VSS bias ldo", "xldo    VDD VSS bias ldo2", "no .subckt ldo2"),
    ("xldo    VDD VSS bias ldo", "xldo    VDD VSS bias ldo w=1", "parameters"),
    ("xldo    VDD VSS bias ldo", "xldo    VSS VDD bias ldo", "no VDD port on VDD"),
    ("cw_fo   fo  VSS 5f", "cw_fo   fo  VDD 5f", "on VDD in core and not metered"),
    ("cw_fo   fo  VSS 5f", "rw_fo   fo  VSS 5k", "kind R"),
    ("xpath   VDD VSS up dn out path", "xpath   VSS VSS up dn out path", "expected path"),
    ("xpath   VDD VSS up dn out path", "", "core.xpath missing"),
    ("xldo    VDD VSS bias ldo", "+ xldo    VDD VSS bias ldo", "continuation"),
    ("xcell   VDD VSS fin VDD fo cell", "xcell   VDD VSS fin VDD fo cell\nxcell   VDD VSS fin VDD fo cell",
     "4 blocks metered, 3 expected"),
    (".ends core", "", "no complete .subckt core"),
])
def test_meters_reject(old, new, message):
    text = (CASES / "power_core.spice").read_text()
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(PowerError, match=message):
        power.meter_netlist(text, PLAN, power.subcircuit_ports(text))


# ---------------------------------------------------------------------------
# Deck edit
# ---------------------------------------------------------------------------
DECK = """title
.include "/kit/header.spice"
.include "/repo/spice/core.spice"
.control
tran 10p 1n
wrdata /run/power.txt v(ref) i(vdd)
.endc
"""


def test_deck_known():
    deck = power.metered_deck(DECK, {Path("/repo/spice/core.spice"): Path("/run/core/core.spice")},
                              ["i(v.xtop.vsupply_ldo)", "i(v.xtop.vsupply_cell)"])
    assert '.include "/run/core/core.spice"' in deck.splitlines()
    assert '.include "/repo/spice/core.spice"' not in deck
    assert "wrdata /run/power.txt v(ref) i(vdd) i(v.xtop.vsupply_ldo) i(v.xtop.vsupply_cell)" in deck.splitlines()


@pytest.mark.parametrize("deck", [
    DECK.replace("/repo/spice/core.spice", "/repo/spice/other.spice"),
    DECK.replace('.include "/repo/spice/core.spice"', '.include "/repo/spice/core.spice"\n'
                                                      '.include "/repo/spice/core.spice"'),
    DECK.replace(" i(vdd)", ""),
    DECK.replace(".endc", "wrdata /run/more.txt i(vdd)\n.endc"),
])
def test_deck_reject(deck):
    with pytest.raises(PowerError):
        power.metered_deck(deck, {Path("/repo/spice/core.spice"): Path("/run/core/core.spice")}, ["i(v.x.v1)"])


# ---------------------------------------------------------------------------
# Block power and the sum check
# ---------------------------------------------------------------------------
def currents():
    """1 mA steady and a triangle of 1.5 mA mean, the source delivering their sum."""
    time, waves = measure.read_wrdata(CASES / "power_currents.txt", ["supply", "steady", "triangle"])
    return time, waves["supply"], {"steady": waves["steady"], "triangle": waves["triangle"]}


def test_powers_known():
    time, supply, blocks = currents()
    powers, delivered = power.block_powers(time, supply, blocks, VDD, 10e-9, 90e-9)
    assert powers["steady"] == pytest.approx(1.8e-3, rel=1e-9)
    assert powers["triangle"] == pytest.approx(2.7e-3, rel=1e-9)
    assert delivered == pytest.approx(4.5e-3, rel=1e-9)


def test_powers_part_window():
    time, supply, blocks = currents()
    powers, _ = power.block_powers(time, supply, blocks, VDD, 12.5e-9, 15e-9)
    assert powers["triangle"] == pytest.approx(VDD * 3e-3 * 0.75, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda supply, blocks: (supply, {**blocks, "triangle": -blocks["triangle"]}), "blocks draw"),
    (lambda supply, blocks: (supply, {"steady": blocks["steady"]}), "blocks draw"),
    (lambda supply, blocks: (supply, {**blocks, "steady": 2 * blocks["steady"]}), "blocks draw"),
    (lambda supply, blocks: (-supply, blocks), "check the current sign"),
    (lambda supply, blocks: (supply, {**blocks, "steady": blocks["steady"][:-1]}), "samples"),
    (lambda supply, blocks: (supply, {**blocks, "steady": np.where(blocks["steady"] > 0, np.nan, 0)}), "nan"),
    (lambda supply, blocks: (supply, {}), "no block currents"),
])
def test_powers_reject(change, message):
    time, supply, blocks = currents()
    supply, blocks = change(supply, blocks)
    with pytest.raises((PowerError, measure.MeasureError), match=message):
        power.block_powers(time, supply, blocks, VDD, 10e-9, 90e-9)


@pytest.mark.parametrize("error, passes", [(0.5e-3, True), (-0.5e-3, True), (2e-3, False), (-2e-3, False)])
def test_powers_sum_tolerance(error, passes):
    time, supply, blocks = currents()
    blocks = {**blocks, "steady": blocks["steady"] + error * 4.5e-3}
    if passes:
        power.block_powers(time, supply, blocks, VDD, 10e-9, 90e-9)
    else:
        with pytest.raises(PowerError, match="blocks draw"):
            power.block_powers(time, supply, blocks, VDD, 10e-9, 90e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (10e-9, 101e-9), (50e-9, 50e-9), (60e-9, 50e-9)])
def test_powers_window_reject(start, stop):
    time, supply, blocks = currents()
    with pytest.raises(PowerError, match="window"):
        power.block_powers(time, supply, blocks, VDD, start, stop)


# ---------------------------------------------------------------------------
# Oscillator netlist of the run
# ---------------------------------------------------------------------------
def test_cco_netlist(tmp_path, monkeypatch):
    drawn = ".subckt cco VDD VSS out\nCw0 VDD VSS 1f\n.ends\n"
    schematic = ".subckt cco VDD VSS out\nr1 VDD out 1k\n.ends\n"
    (tmp_path / "drawn.spice").write_text(drawn)
    (tmp_path / "schematic.spice").write_text(schematic)
    monkeypatch.setattr(power, "ROOT", tmp_path)
    monkeypatch.setattr(power, "CCO_NETLISTS", {"extracted": "drawn.spice", "schematic": "schematic.spice"})
    assert power.cco_netlist(".subckt bias VDD\n.ends\n" + drawn) == ("extracted", "drawn.spice")
    assert power.cco_netlist(schematic) == ("schematic", "schematic.spice")
    with pytest.raises(PowerError, match="matches 0"):
        power.cco_netlist(".subckt cco VDD VSS out\n.ends\n")
    with pytest.raises(PowerError, match="no single"):
        power.cco_netlist(drawn + drawn)


# ---------------------------------------------------------------------------
# The core's own plan
# ---------------------------------------------------------------------------
class LeafCorner:
    netlist = CASES / "power_leaves.spice"


def test_core_plan_meters_buffer_and_corrector_apart(tmp_path):
    copies, meters = power.metered_copies(LeafCorner(), tmp_path)
    assert [meter[0] for meter in meters] == power.BLOCKS
    vectors = {meter[0]: meter[4] for meter in meters}
    assert vectors["outbuf"] == "i(v.xpll.xout.vsupply_outbuf)"
    assert vectors["dcc"] == "i(v.xpll.xout.vsupply_dcc)"
    assert vectors["bias"] == "i(v.xpll.vsupply_bias)"
    found = lines_of(copies[ROOT / "spice/outputs.spice"].read_text())
    assert found["xbuf"][1] == "vdd_outbuf" and found["xdcc"][1] == "vdd_dcc"
    assert found["vsupply_dcc"] == ["vsupply_dcc", "VDD", "vdd_dcc", "0"]


def test_core_plan_needs_the_corrector(tmp_path, monkeypatch):
    for name in power.FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        text = (ROOT / name).read_text()
        if name == "spice/outputs.spice":
            text = "\n".join(line for line in text.splitlines() if not line.startswith("xdcc"))
        (tmp_path / name).write_text(text)
    monkeypatch.setattr(power, "ROOT", tmp_path)
    with pytest.raises(PowerError, match="outputs.xdcc missing"):
        power.metered_copies(LeafCorner(), tmp_path / "run")
