# ---------------------------------------------------------------------------
# test_bias.py   supply sensitivity and brown-out figures of the bias
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402
import measure  # noqa: E402

MeasureError = measure.MeasureError
CASES        = ROOT / "tests/cases"
VDD          = 1.80
SUPPLIES     = {name: VDD * share for name, share in zip(bias.SUPPLY_NAMES, bias.SHARES)}
PERIOD       = 20e-9
FINAL        = 1e-6


# ---------------------------------------------------------------------------
# Supply sensitivity
# ---------------------------------------------------------------------------
def currents(down, up, nominal=20e-6):
    """Currents whose step down and step up move by the given %/%."""
    return {"down": nominal * (1 - down * bias.STEP), "nominal": nominal,
            "up": nominal * (1 + up * bias.STEP)}


def test_known_sensitivity():
    assert bias.sensitivity(currents(0.05, 0.05), SUPPLIES) == pytest.approx(0.05, rel=0.02)


@pytest.mark.parametrize("down, up", [(0.04, 0.12), (0.12, 0.04)])
def test_worst_step_in_either_order(down, up):
    assert bias.sensitivity(currents(down, up), SUPPLIES) == pytest.approx(0.12, rel=0.02)


def test_falling_current_gives_its_magnitude():
    assert bias.sensitivity(currents(-0.2, -0.2), SUPPLIES) == pytest.approx(0.2, rel=0.02)


def test_sourced_current_sign_does_not_matter():
    sunk = {name: -value for name, value in currents(0.05, 0.05).items()}
    assert bias.sensitivity(sunk, SUPPLIES) == pytest.approx(0.05, rel=0.02)


@pytest.mark.parametrize("broken", [{"down": 1e-6, "nominal": 1e-6},
                                    {"down": 1e-6, "nominal": "x", "up": 1e-6},
                                    {"down": 1e-6, "nominal": 0.0, "up": 1e-6}])
def test_sensitivity_refuses_bad_currents(broken):
    with pytest.raises(MeasureError):
        bias.sensitivity(broken, SUPPLIES)


def test_supply_figures_from_a_run():
    found = bias.supply_figures((CASES / "bias_supply.log").read_text(), VDD)
    assert found["ib_cco_ua"] == pytest.approx(19.87799)
    assert found["supply_sensitivity_pct"] == pytest.approx(0.0478, abs=5e-4)


def test_supply_figures_need_every_current():
    with pytest.raises(MeasureError):
        bias.supply_figures((CASES / "bias_supply_cut.log").read_text(), VDD)


# ---------------------------------------------------------------------------
# Ready edges and period means
# ---------------------------------------------------------------------------
def test_ready_edges_against_half_the_supply():
    time = np.linspace(0, 10e-6, 10001)
    supply = np.full(time.size, VDD)
    ready = np.where((time < 3e-6) | (time >= 7e-6), VDD, 0.0)
    rises, falls = bias.ready_edges(time, supply, ready)
    assert rises == pytest.approx([7e-6], abs=1e-9)
    assert falls == pytest.approx([3e-6], abs=1e-9)


def test_ready_under_half_the_supply_is_low():
    time = np.linspace(0, 10e-6, 1001)
    rises, falls = bias.ready_edges(time, np.full(time.size, VDD), np.full(time.size, 0.4 * VDD))
    assert rises.size == falls.size == 0


def test_period_mean_of_a_ripple():
    time = np.linspace(0, 1e-6, 20001)
    values = 20e-6 + 2e-6 * np.sin(2 * np.pi * time / PERIOD)
    assert bias.period_mean(time, values, 0.5e-6 + 3.7e-9, PERIOD) == pytest.approx(20e-6, rel=1e-4)


def test_period_mean_inside_the_data():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        bias.period_mean(time, np.ones(time.size), 5e-9, PERIOD)


# ---------------------------------------------------------------------------
# Brown-out
# ---------------------------------------------------------------------------
def brownout(fall=1.45, rise=1.50, extra=(), error=0.03, step=5e-9):
    """Supply from 1.8 V to 1.2 V and back, ready with the given thresholds.

    extra holds (start, stop) spans in which ready drops again after it
    rose. ib_cco sags to 14 uA at the bottom and recovers to error below
    its final 20 uA from 17 us, a microsecond before a 1.50 V rise.
    """
    time = np.arange(0, 28e-6 + step / 2, step)
    ramp = np.interp(time, [0, 1e-6, 11e-6, 13e-6, 23e-6, 28e-6], [1.8, 1.8, 1.2, 1.2, 1.8, 1.8])
    falling = time < 12e-6
    ready = np.where(falling, ramp >= fall, ramp >= rise).astype(float) * ramp
    for start, stop in extra:
        ready[(time >= start) & (time < stop)] = 0.0
    current = np.select([time < 12e-6, time < 17e-6, time < 24e-6], [20e-6, 14e-6, 20e-6 * (1 - error)], 20e-6)
    return time, {"ramp": ramp, "supply": ramp, "ready": ready, "current": current}


def test_known_brownout():
    found = bias.brownout(*brownout(), PERIOD, FINAL)
    assert found["ready_toggles"] == 2
    assert found["ready_fall_v"] == pytest.approx(1.45, abs=1e-3)
    assert found["ready_rise_v"] == pytest.approx(1.50, abs=1e-3)
    assert found["ready_hysteresis_mv"] == pytest.approx(50, abs=2)
    assert found["current_at_ready_pct"] == pytest.approx(3.0, abs=0.1)
    assert found["current_final_ua"] == pytest.approx(20.0)


def test_chatter_counts_every_edge():
    found = bias.brownout(*brownout(extra=[(19e-6, 19.1e-6), (19.5e-6, 19.6e-6)]), PERIOD, FINAL)
    assert found["ready_toggles"] == 6
    assert found["ready_rise_v"] > found["ready_fall_v"]


@pytest.mark.parametrize("first, last, worst", [(0.10, 0.01, 10.0), (0.01, 0.10, 10.0)])
def test_worst_current_over_every_rise(first, last, worst):
    time, waves = brownout(extra=[(19e-6, 20e-6)], error=0.0)
    waves["current"][(time >= 17e-6) & (time < 19.5e-6)] = 20e-6 * (1 - first)
    waves["current"][(time >= 19.5e-6) & (time < 21e-6)] = 20e-6 * (1 - last)
    assert bias.brownout(time, waves, PERIOD, FINAL)["current_at_ready_pct"] == pytest.approx(worst, abs=0.1)


def test_ready_that_never_falls_fails():
    with pytest.raises(MeasureError):
        bias.brownout(*brownout(fall=1.0, rise=1.1), PERIOD, FINAL)


def test_ready_that_never_comes_back_fails():
    with pytest.raises(MeasureError):
        bias.brownout(*brownout(rise=1.9), PERIOD, FINAL)


def test_missing_wave_fails():
    time, waves = brownout()
    del waves["current"]
    with pytest.raises(MeasureError):
        bias.brownout(time, waves, PERIOD, FINAL)


def test_final_window_after_the_last_edge():
    with pytest.raises(MeasureError):
        bias.brownout(*brownout(), PERIOD, 12e-6)


def test_brownout_from_a_run_file():
    time, waves = measure.read_wrdata(CASES / "bias_brownout.txt", bias.WAVES)
    found = bias.brownout(time, waves, PERIOD, FINAL)
    assert found["ready_toggles"] == 2
    assert found["ready_fall_v"] == pytest.approx(1.45, abs=5e-3)
    assert found["ready_rise_v"] == pytest.approx(1.50, abs=5e-3)
    assert found["current_at_ready_pct"] == pytest.approx(3.0, abs=0.2)


def test_garbled_run_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "bias_brownout_garbled.txt", bias.WAVES)
