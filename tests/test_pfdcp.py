# ---------------------------------------------------------------------------
# test_pfdcp.py   charge, zero crossing and pulse width
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfdcp
from measure import MeasureError


# ---------------------------------------------------------------------------
# Net charge
# ---------------------------------------------------------------------------
def pulse(start, width, amplitude, stop=20e-9, step=1e-12):
    """A rectangular current pulse sampled on a fine grid, with 1 ps edges."""
    time = np.arange(0, stop + step / 2, step)
    current = np.where((time >= start) & (time < start + width), amplitude, 0.0)
    return time, current


def test_charge_of_a_known_pulse():
    time, current = pulse(5e-9, 200e-12, 100e-6)
    assert pfdcp.net_charge(time, current, 0, 20e-9) == pytest.approx(20e-15, rel=0.01)


def test_charge_keeps_its_sign():
    time, current = pulse(5e-9, 200e-12, -100e-6)
    assert pfdcp.net_charge(time, current, 0, 20e-9) == pytest.approx(-20e-15, rel=0.01)


def test_charge_counts_only_its_window():
    time, current = pulse(5e-9, 200e-12, 100e-6)
    assert pfdcp.net_charge(time, current, 10e-9, 20e-9) == pytest.approx(0.0, abs=1e-20)


def test_charge_interpolates_window_ends():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-6, 2e-6])
    assert pfdcp.net_charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1.75e-15)


def test_cycle_charges_split_at_boundaries():
    time, current = pulse(5e-9, 200e-12, 100e-6)
    first, second = pfdcp.cycle_charges(time, current, [0, 10e-9, 20e-9])
    assert first == pytest.approx(20e-15, rel=0.01)
    assert second == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0, 1e-9, 2e-9], [0, 1e-6], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, float("nan"), 0], 0, 1e-9),
    ([0, 2e-9, 1e-9], [0, 0, 0], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], 1e-9, 1e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], 0, 3e-9),
    ([0, 1e-9, 2e-9], ["a", 0, 0], 0, 1e-9),
])
def test_charge_refuses_bad_input(time, current, start, stop):
    with pytest.raises(MeasureError):
        pfdcp.net_charge(time, current, start, stop)


# ---------------------------------------------------------------------------
# Zero crossing
# ---------------------------------------------------------------------------
def test_crossing_of_a_line():
    offsets = np.array([-150, -50, 0, 50, 150]) * 1e-12
    charges = 100e-6 * (offsets - 30e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(30e-12, abs=1e-15)


def test_crossing_on_the_negative_side():
    offsets = np.array([-150, -50, 0, 50, 150]) * 1e-12
    charges = 100e-6 * (offsets + 70e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(-70e-12, abs=1e-15)


def test_crossing_follows_the_charge_not_the_slope_sign():
    offsets = np.array([-150, -50, 0, 50, 150]) * 1e-12
    charges = -100e-6 * (offsets - 30e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(30e-12, abs=1e-15)


def test_crossing_between_unequal_slopes():
    offsets = np.array([-100e-12, 100e-12])
    assert pfdcp.zero_crossing(offsets, [-1e-15, 3e-15]) == pytest.approx(-50e-12)
    assert pfdcp.zero_crossing(offsets, [-3e-15, 1e-15]) == pytest.approx(50e-12)


def test_crossing_at_an_exact_zero():
    assert pfdcp.zero_crossing([-50e-12, 0, 50e-12], [-1e-15, 0.0, 1e-15]) == 0.0


@pytest.mark.parametrize("offsets, charges", [
    ([-50e-12, 0, 50e-12], [1e-15, 2e-15, 3e-15]),
    ([-50e-12, 0, 50e-12], [-1e-15, 1e-15, -1e-15]),
    ([-50e-12, 50e-12, 0], [-1e-15, 1e-15, 2e-15]),
    ([-50e-12, 0, 50e-12], [-1e-15, 1e-15]),
    ([-50e-12, 0, 50e-12], [-1e-15, float("inf"), 1e-15]),
    ([0], [1e-15]),
])
def test_crossing_refuses_bad_input(offsets, charges):
    with pytest.raises(MeasureError):
        pfdcp.zero_crossing(offsets, charges)


# ---------------------------------------------------------------------------
# Pulse width
# ---------------------------------------------------------------------------
def test_width_of_a_known_pulse():
    time = np.array([0, 1.00, 1.02, 1.14, 1.16, 3.0]) * 1e-9
    values = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert pfdcp.pulse_width(time, values, 0.9, 0, 3e-9) == pytest.approx(140e-12)


def test_width_ignores_pulses_outside_the_window():
    time = np.array([0, 1.00, 1.02, 1.14, 1.16, 5.0, 5.02, 5.5, 5.52, 8.0]) * 1e-9
    values = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    assert pfdcp.pulse_width(time, values, 0.9, 4e-9, 8e-9) == pytest.approx(500e-12)


@pytest.mark.parametrize("time, values", [
    ([0, 1.00, 1.02, 3.0], [0, 0, 1.8, 1.8]),
    ([0, 1.00, 1.02, 1.14, 1.16, 2.0, 2.02, 2.1, 2.12, 3.0], [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0]),
    ([0, 1.00, 1.02, 3.0], [1.8, 1.8, 0, 0]),
    ([0, 1.00, 1.02, 3.0], [0, 0, 0, 0]),
    ([0, 1.00, 1.02, 3.0], [0, 0, 1.8]),
])
def test_width_refuses_bad_input(time, values):
    with pytest.raises(MeasureError):
        pfdcp.pulse_width(np.array(time) * 1e-9, values, 0.9, 0, 3e-9)


# ---------------------------------------------------------------------------
# Hold offset
# ---------------------------------------------------------------------------
def test_mean_difference_of_constant_levels():
    time = np.linspace(0, 10e-9, 101)
    hold = np.full(time.size, 0.507)
    vctrl = np.full(time.size, 0.500)
    assert pfdcp.mean_difference(time, hold, vctrl, 2e-9, 8e-9) == pytest.approx(7e-3)
    assert pfdcp.mean_difference(time, vctrl, hold, 2e-9, 8e-9) == pytest.approx(-7e-3)


def test_mean_difference_counts_only_its_window():
    time = np.linspace(0, 10e-9, 101)
    vctrl = np.full(time.size, 0.85)
    hold = vctrl + np.where(time >= 5e-9, 10e-3, 0.0)
    assert pfdcp.mean_difference(time, hold, vctrl, 6e-9, 10e-9) == pytest.approx(10e-3)
    assert pfdcp.mean_difference(time, hold, vctrl, 0, 4e-9) == pytest.approx(0.0, abs=1e-12)
    assert pfdcp.mean_difference(time, hold, vctrl, 4e-9, 10e-9) == pytest.approx(50e-3 / 6, rel=0.02)


@pytest.mark.parametrize("time, first, second, start, stop", [
    ([0, 1e-9, 2e-9], [0, 0, 0], [0, 0], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], [0, float("nan"), 0], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], [0, 0, 0], 1e-9, 1e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], [0, 0, 0], 0, 3e-9),
    ([0, 1e-9, 2e-9], [0, "x", 0], [0, 0, 0], 0, 1e-9),
])
def test_mean_difference_refuses_bad_input(time, first, second, start, stop):
    with pytest.raises(MeasureError):
        pfdcp.mean_difference(time, first, second, start, stop)


def test_switch_on_window_precedes_the_next_pulse():
    edges, _ = pfdcp.schedule(pfdcp.OFFSETS)
    following = edges[pfdcp.SETTLE + list(pfdcp.OFFSETS).index(0.0) + 1]
    start, stop = pfdcp.switch_on_window(pfdcp.OFFSETS)
    assert stop == pytest.approx(following)
    assert stop - start == pytest.approx(pfdcp.QUIET)


def test_switch_on_window_ends_at_an_early_divided_edge():
    edges, _ = pfdcp.schedule((0.0, -40e-12))
    _, stop = pfdcp.switch_on_window((0.0, -40e-12))
    assert stop == pytest.approx(edges[pfdcp.SETTLE + 1] - 40e-12)


@pytest.mark.parametrize("offsets", [(-50e-12, 0.0), (-50e-12, 50e-12)])
def test_switch_on_window_refuses_bad_offsets(offsets):
    with pytest.raises(MeasureError):
        pfdcp.switch_on_window(offsets)


# ---------------------------------------------------------------------------
# One level's run
# ---------------------------------------------------------------------------
def synthetic_level(path, offset, columns=6, crossing=30e-12):
    """A run in wrdata form: a known crossing, 120 and 110 ps pulses, hold offset before switch-on."""
    edges, _ = pfdcp.schedule(pfdcp.OFFSETS)
    time = np.arange(0, edges[-1] + pfdcp.PERIOD / 2 + 1e-9, 10e-12)
    current = np.zeros(time.size)
    up = np.zeros(time.size)
    dn = np.zeros(time.size)
    for edge, shift in zip(edges[pfdcp.SETTLE:], pfdcp.OFFSETS):
        pulse = (time >= edge) & (time < edge + 200e-12)
        current[pulse] = 100e-6 * (shift - crossing) / 200e-12
        up[(time >= edge) & (time < edge + 120e-12)] = 1.8
        dn[(time >= edge) & (time < edge + 110e-12)] = 1.8
    vctrl = 0.5 + 5e-3 * np.sin(time / 3e-9)
    start, stop = pfdcp.switch_on_window(pfdcp.OFFSETS)
    quiet = (time >= start - 0.5e-9) & (time <= stop + 0.1e-9)
    hold = vctrl + np.where(quiet, offset, -20e-3)
    table = np.column_stack([time, current, up, dn, vctrl, hold][:columns])
    np.savetxt(path, table)
    return path


@pytest.mark.parametrize("offset", [4e-3, -9e-3])
def test_level_figures_read_the_hold_offset(tmp_path, offset):
    path = synthetic_level(tmp_path / "level.txt", offset)
    error, widths, measured, _ = pfdcp.level_figures(path, pfdcp.OFFSETS, 1.8)
    assert error == pytest.approx(30e-12, abs=1e-12)
    assert widths["up"] == pytest.approx(120e-12, abs=11e-12)
    assert widths["dn"] == pytest.approx(110e-12, abs=11e-12)
    assert measured == pytest.approx(offset, abs=1e-5)


def test_level_figures_refuse_a_run_without_hold(tmp_path):
    path = synthetic_level(tmp_path / "level.txt", 4e-3, columns=5)
    with pytest.raises(MeasureError):
        pfdcp.level_figures(path, pfdcp.OFFSETS, 1.8)


@pytest.mark.parametrize("crossing", [-70e-12, -20e-12, 35e-12])
def test_level_figures_sort_the_sweep(tmp_path, crossing):
    path = synthetic_level(tmp_path / "level.txt", 4e-3, crossing=crossing)
    error, _, _, _ = pfdcp.level_figures(path, pfdcp.OFFSETS, 1.8)
    assert error == pytest.approx(crossing, abs=1e-12)
