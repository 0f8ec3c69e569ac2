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
