# ---------------------------------------------------------------------------
# test_divider.py   known-answer tests of the divider counts and duty
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 0.5e-9
EDGES  = 200


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------
def clock(offset=0.1e-9, count=EDGES):
    return offset + PERIOD * np.arange(count)


def divided(modulus, latency=0.7 * PERIOD, first=3):
    edges = clock()
    return edges[first::modulus] + latency


def trapezoid(duty, periods=12, edge=0.02e-9, high=1.8):
    """Clock of the given duty on an uneven grid that holds every corner."""
    corners, levels = [0.0], [0.0]
    for start in PERIOD * np.arange(periods):
        for time, level in ((0.1e-9, 0.0), (0.1e-9 + edge, high),
                            (0.1e-9 + duty * PERIOD, high), (0.1e-9 + duty * PERIOD + edge, 0.0)):
            corners.append(start + time)
            levels.append(level)
    rng = np.random.default_rng(3)
    grid = np.cumsum(rng.uniform(0.2, 1.8, 40 * periods)) * PERIOD / 40
    grid = np.union1d(grid[grid < corners[-1]], corners)
    return grid, np.interp(grid, corners, levels)


# ---------------------------------------------------------------------------
# Launch edges and cycles per period
# ---------------------------------------------------------------------------
def test_sixteen_cycles_a_period():
    launched = divider.launch_edges(divided(16), [clock()])
    assert np.allclose(launched, clock()[3::16])
    counts = divider.cycles_per_period(clock(), launched)
    assert counts.tolist() == [16] * (launched.size - 1)
    assert divider.count_error(counts, 16) == 0


def test_half_modulus_is_counted():
    counts = divider.cycles_per_period(clock(), divider.launch_edges(divided(8), [clock()]))
    assert set(counts.tolist()) == {8}
    assert divider.count_error(counts, 16) == 8 * counts.size


def test_long_latency_traced_through_stages():
    edges = clock()
    middle = edges[::4] + 0.8 * PERIOD
    output = middle[::4] + 0.6 * PERIOD
    launched = divider.launch_edges(output, [edges, middle])
    assert np.allclose(launched, edges[::16])

    # Without the middle stage the last clock edge before the output is two edges late
    direct = divider.launch_edges(output, [edges])
    assert np.allclose(direct, edges[2::16])


def test_count_error_either_order():
    assert divider.count_error(np.array([16, 17, 15, 16]), 16) == 2
    assert divider.count_error(np.array([15, 16, 17, 16]), 16) == 2
    assert divider.count_error(np.array([23, 23, 24]), 23) == 1
    assert divider.count_error(np.array([24, 23, 23]), 23) == 1


def test_odd_modulus():
    counts = divider.cycles_per_period(clock(), divider.launch_edges(divided(23), [clock()]))
    assert counts.tolist() == [23] * counts.size
    assert divider.count_error(counts, 16) == 7 * counts.size


# ---------------------------------------------------------------------------
# Release
# ---------------------------------------------------------------------------
def test_release_counts_edges_after_release():
    edges = clock()
    launched = edges[[20, 36, 52]]
    assert divider.release_cycles(edges, edges[4] + 0.2 * PERIOD, launched) == 16
    assert divider.release_cycles(edges, edges[4] - 0.2 * PERIOD, launched) == 17


def test_release_early_edge_reads_short():
    edges = clock()
    launched = edges[[18, 34]]
    assert divider.release_cycles(edges, edges[3] + 0.5 * PERIOD, launched) == 15


# ---------------------------------------------------------------------------
# Probe and schedule
# ---------------------------------------------------------------------------
def start_up(first=4e-9, fast=0.4e-9, slow=0.5e-9, count=40):
    """Rising edges of a clock that starts fast and settles to slow."""
    periods = slow - (slow - fast) * np.exp(-np.arange(count) / 4.5)
    return first + np.concatenate(([0.0], np.cumsum(periods)))


def test_probe_timing_of_a_settling_clock():
    rises = start_up()
    first, period, fastest = divider.probe_timing(rises)
    assert first == pytest.approx(4e-9)
    assert fastest == pytest.approx(0.4e-9)
    expected = (rises[divider.SETTLE_CYCLES + divider.PROBE_CYCLES] - rises[divider.SETTLE_CYCLES]) / divider.PROBE_CYCLES
    assert period == pytest.approx(expected)
    assert 0.49e-9 < period < 0.5e-9


def test_probe_timing_too_few_edges_raises():
    with pytest.raises(MeasureError):
        divider.probe_timing(start_up(count=divider.SETTLE_CYCLES + divider.PROBE_CYCLES - 1))
    with pytest.raises(MeasureError):
        divider.probe_timing(start_up()[::-1])


def test_window_ends_at_next_fall():
    rises = np.array([10e-9, 50e-9])
    falls = np.array([5e-9, 40e-9])
    assert divider.window(rises, falls, 0) == (pytest.approx(10e-9), pytest.approx(40e-9))
    assert divider.window(rises, falls, 1) == (pytest.approx(50e-9), None)
    with pytest.raises(MeasureError):
        divider.window(rises, falls, 2)


def test_schedule_holds_every_count():
    first, period = 4e-9, 0.5e-9
    releases, stop = divider.schedule(first, period)
    assert [modulus for modulus, _, _ in releases] == list(divider.MODULI)
    assert releases[0][1] == pytest.approx(first + divider.SETTLE_CYCLES * period)
    for (modulus, start, hold), periods in zip(releases, divider.MODULI.values()):
        assert (hold - start) / period >= modulus * (periods + 1) + divider.MARGIN
    for (_, _, hold), (_, start, _) in zip(releases[:-1], releases[1:]):
        assert (start - hold) / period >= divider.GAP_CYCLES
    assert stop == releases[-1][2]

    # Each release meets the clock half a period further round
    phases = [((start - first) / period) % 1 for _, start, _ in releases]
    assert phases[1] - phases[0] == pytest.approx(0.5)


# ---------------------------------------------------------------------------
# Duty
# ---------------------------------------------------------------------------
def test_duty_known_and_inverted():
    time, values = trapezoid(0.3)
    assert divider.duty(time, values, 0.9, 0.0) == pytest.approx(0.3, abs=0.005)
    assert divider.duty(time, 1.8 - values, 0.9, 0.0) == pytest.approx(0.7, abs=0.005)


def test_duty_even():
    time, values = trapezoid(0.5)
    assert divider.duty(time, values, 0.9, 0.0) == pytest.approx(0.5, abs=0.005)


# ---------------------------------------------------------------------------
# Deck wiring
# ---------------------------------------------------------------------------
class StubCorner:
    vdd = 1.8

    def includes(self, *more):
        return ""


def schematic_ports(cell):
    """Port labels of an xschem leaf, in the order its netlist lists them."""
    text = (Path(__file__).resolve().parents[1] / "xschem" / f"{cell}.sch").read_text()
    return re.findall(r"^C \{(?:i|o|io)pin\.sym\} .*lab=(\w+)\}", text, re.M)


def instance_nodes(deck, name, cell):
    lines = [line.split() for line in deck.splitlines() if line.startswith(f"{name} ")]
    assert len(lines) == 1
    assert lines[0][-1] == cell
    return lines[0][1:-1]


def subcircuit(path, cell):
    """Ports and instance lines of one .subckt in a SPICE file."""
    lines = Path(path).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start].split()[2:], [line.split() for line in lines[start + 1:end] if line.startswith("x")]


def decks():
    return {"probe": divider.probe_deck(StubCorner(), "run"),
            "count": divider.count_deck(StubCorner(), "run", 4e-9, 0.5e-9, 10e-12),
            "clock": divider.clock_deck(StubCorner(), "run", 1.5e9)}


def test_leaf_ports_match_schematics():
    assert schematic_ports("outbuf") == ["VDD", "VSS", "en", "in", "corr", "fout_p", "fout_n", "fdiv"]
    assert schematic_ports("dcc") == ["VDD", "VSS", "en", "preset", "fout_p", "fout_n", "ib", "corr"]
    ports, instances = subcircuit(divider.OUTPUTS, "outputs")
    assert ports == ["VDD", "VSS", "en", "preset", "osc", "ib", "fout_p", "fout_n", "fdiv"]
    for words in instances:
        assert len(words) - 2 == len(schematic_ports(words[-1]))
    assert sorted(words[-1] for words in instances) == ["dcc", "outbuf"]


def test_decks_instantiate_every_port():
    ports, _ = subcircuit(divider.OUTPUTS, "outputs")
    for deck in decks().values():
        assert len(instance_nodes(deck, "xout", "outputs")) == len(ports)
        assert len(instance_nodes(deck, "xbias", "bias")) == len(schematic_ports("bias"))


def test_output_path_wiring():
    ports, _ = subcircuit(divider.OUTPUTS, "outputs")
    bias = schematic_ports("bias")
    for name, deck in decks().items():
        nodes = dict(zip(ports, instance_nodes(deck, "xout", "outputs")))
        assert nodes["en"] == ("VDD" if name == "clock" else "en")
        assert (nodes["preset"], nodes["osc"], nodes["fout_p"]) == ("VDD", "osc", "fout")
        assert nodes["ib"] == dict(zip(bias, instance_nodes(deck, "xbias", "bias")))["ib_dcc"]
        loads = {line.split()[1] for line in deck.splitlines() if line.startswith("cload")}
        assert loads == {nodes["fout_p"], nodes["fout_n"]}


def test_missing_schematic_raises():
    with pytest.raises(FileNotFoundError):
        schematic_ports("no_such_cell")


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------
def test_garbled_edges_raise():
    with pytest.raises(MeasureError):
        divider.launch_edges([], [clock()])
    with pytest.raises(MeasureError):
        divider.launch_edges(divided(16), [])
    with pytest.raises(MeasureError):
        divider.launch_edges([0.05e-9], [clock()])
    with pytest.raises(MeasureError):
        divider.cycles_per_period(clock()[::-1], divided(16))
    with pytest.raises(MeasureError):
        divider.cycles_per_period(clock(), [1e-9, np.nan])
    with pytest.raises(MeasureError):
        divider.cycles_per_period(clock(), [1e-9, 1e-6])
    with pytest.raises(MeasureError):
        divider.cycles_per_period(clock(), "edges")


def test_garbled_counts_raise():
    with pytest.raises(MeasureError):
        divider.count_error(np.array([], dtype=int), 16)
    with pytest.raises(MeasureError):
        divider.count_error(np.array([16.0, 16.0]), 16)
    with pytest.raises(MeasureError):
        divider.count_error(np.array([16, 16]), 0)


def test_release_without_divided_edge_raises():
    edges = clock()
    with pytest.raises(MeasureError):
        divider.release_cycles(edges, edges[-1], edges[[20, 36]])
    with pytest.raises(MeasureError):
        divider.release_cycles(edges, float("nan"), edges[[20, 36]])
    with pytest.raises(MeasureError):
        divider.release_cycles(edges, -1e-6, edges[[20, 36]])


def test_duty_without_cycles_raises():
    time, values = trapezoid(0.5, periods=2)
    with pytest.raises(MeasureError):
        divider.duty(time, values, 0.9, 0.0)
    time, values = trapezoid(0.5)
    with pytest.raises(MeasureError):
        divider.duty(time, np.full(time.size, 0.2), 0.9, 0.0)
    with pytest.raises(MeasureError):
        divider.duty(time[:-5], values, 0.9, 0.0)
