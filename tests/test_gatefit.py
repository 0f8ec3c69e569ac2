# ---------------------------------------------------------------------------
# test_gatefit.py   DAC gate charge fits and start-up timing
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gatefit  # noqa: E402

MeasureError = gatefit.MeasureError


def slew_then_settle(slew, tau, knee=0.8, delay=0.2e-6, final=2.0, stop=3e-6, step=1e-9):
    """Zero until delay, a ramp of slew (share per second) to knee, then an exponential of tau."""
    time = np.arange(0, stop, step)
    ramp_end = delay + knee / slew
    share = np.where(time < delay, 0.0, (time - delay) * slew)
    tail = 1 - (1 - knee) * np.exp(-(time - ramp_end) / tau)
    share = np.where(time < ramp_end, share, tail)
    return time, final * share


# ---------------------------------------------------------------------------
# Charge fit
# ---------------------------------------------------------------------------
def test_known_slew_and_tau():
    time, values = slew_then_settle(slew=4e6, tau=60e-9)
    slew, tau = gatefit.charge_fit(time, values, 2.0)
    assert slew == pytest.approx(4e6, rel=0.01)
    assert tau == pytest.approx(60e-9, rel=0.02)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_shows(factor):
    base = gatefit.charge_fit(*slew_then_settle(slew=4e6, tau=60e-9), 2.0)
    slew, tau = gatefit.charge_fit(*slew_then_settle(slew=4e6 * factor, tau=60e-9), 2.0)
    assert slew / base[0] == pytest.approx(factor, rel=0.02)
    assert tau == pytest.approx(base[1], rel=0.02)
    slew, tau = gatefit.charge_fit(*slew_then_settle(slew=4e6, tau=60e-9 * factor), 2.0)
    assert tau / base[1] == pytest.approx(factor, rel=0.03)
    assert slew == pytest.approx(base[0], rel=0.02)


def test_stop_cuts_the_fit():
    time, values = slew_then_settle(slew=4e6, tau=60e-9)
    with pytest.raises(MeasureError):
        gatefit.charge_fit(time, values, 2.0, stop=0.3e-6)


def test_never_settles_fails():
    time, values = slew_then_settle(slew=4e6, tau=60e-9, final=1.9)
    with pytest.raises(MeasureError):
        gatefit.charge_fit(time, values, 2.0)


@pytest.mark.parametrize("values, final", [([0.0, 1.0], 1.0), ([0.0, np.nan, 1.0], 1.0), ([0.0, 0.5, 1.0], 0.0),
                                           ([0.0, 0.5, 1.0], "two")])
def test_garbled_input_fails(values, final):
    time = np.linspace(0, 1e-6, len(values))
    with pytest.raises(MeasureError):
        gatefit.charge_fit(time, values, final)


def test_missing_input_fails():
    with pytest.raises(MeasureError):
        gatefit.charge_fit([], [], 1.0)
    with pytest.raises(MeasureError):
        gatefit.charge_fit(np.linspace(0, 1e-6, 10), np.linspace(0, 1, 9), 1.0)


# ---------------------------------------------------------------------------
# Settling and edges
# ---------------------------------------------------------------------------
def test_settled_at_exponential():
    time = np.linspace(0, 2e-6, 20001)
    values = 1 - np.exp(-time / 100e-9)
    assert gatefit.settled_at(time, values, 1.0) == pytest.approx(100e-9 * np.log(100), rel=1e-3)
    assert gatefit.settled_at(time, values, 1.0, 0.1) == pytest.approx(100e-9 * np.log(10), rel=1e-3)


def test_settled_at_overshoot_counts_the_last_exit():
    time = np.linspace(0, 2e-6, 2001)
    values = np.where(time < 1e-6, 1.0, 1.05)
    values[time >= 1.5e-6] = 1.0
    assert gatefit.settled_at(time, values, 1.0) == pytest.approx(1.5e-6, abs=2e-9)
    assert gatefit.settled_at(time, 2 - values, 1.0) == pytest.approx(1.5e-6, abs=2e-9)


def test_settled_at_end_of_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        gatefit.settled_at(time, time / 1e-6 * 0.9, 1.0)


def test_error_at_sign():
    time = np.linspace(0, 1e-6, 101)
    assert gatefit.error_at(time, np.full(101, 0.98), 1.0, 0.5e-6) == pytest.approx(-0.02)
    assert gatefit.error_at(time, np.full(101, 1.03), 1.0, 0.5e-6) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        gatefit.error_at(time, np.full(101, 1.0), 1.0, 2e-6)


def test_first_rise_takes_the_rising_edge():
    time = np.linspace(0, 4e-6, 4001)
    ready = np.where((time > 1e-6) & (time < 2e-6), 1.8, 0.0)
    assert gatefit.first_rise(time, ready, 0.9) == pytest.approx(1e-6, abs=2e-9)
    assert gatefit.first_rise(time, 1.8 - ready, 0.9) == pytest.approx(2e-6, abs=2e-9)
    with pytest.raises(gatefit.MeasureError):
        gatefit.first_rise(time, np.zeros(4001), 0.9)
