# ---------------------------------------------------------------------------
# test_standby.py   standby and wake measures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import standby
import wake
from measure import MeasureError

NS = 1e-9
VDD = 1.8
MIDDLE = 0.85


def grid(stop, step=0.05 * NS, seed=3):
    """Uneven time grid from 0 to stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(2 * stop / step)) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def square(time, period, until=np.inf, delay=0.2 * NS, edge=20e-12):
    """Trapezoid clock, 50% duty, held low from until on."""
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / edge, 0, 1) * VDD
    wave = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1) * VDD, wave)
    return np.where(time < until, wave, 0.0)


# ---------------------------------------------------------------------------
# window_edges
# ---------------------------------------------------------------------------
def test_edges_count_both_directions():
    time = grid(40 * NS, 0.02 * NS)
    assert standby.window_edges(time, square(time, 1 * NS), VDD / 2, 10.05 * NS, 30.05 * NS) == 40


def test_edges_stop_with_the_clock():
    time = grid(40 * NS, 0.02 * NS)
    assert standby.window_edges(time, square(time, 1 * NS, until=15 * NS), VDD / 2, 10.05 * NS, 30.05 * NS) == 10


def test_edges_static_and_small_swing():
    time = grid(40 * NS)
    assert standby.window_edges(time, np.full(time.size, VDD), VDD / 2, 5 * NS, 35 * NS) == 0
    assert standby.window_edges(time, square(time, 1 * NS) / 3, VDD / 2, 5 * NS, 35 * NS) == 0


@pytest.mark.parametrize("time, values, start, stop", [
    (np.arange(10) * NS, np.zeros(10), 2 * NS, 12 * NS),
    (np.arange(10) * NS, np.zeros(10), 5 * NS, 5 * NS),
    (np.arange(10) * NS, np.zeros(9), 2 * NS, 8 * NS),
    (np.arange(10) * NS, np.append(np.zeros(9), np.nan), 2 * NS, 8 * NS),
    (np.arange(10) * NS, ["low"] * 10, 2 * NS, 8 * NS),
    (None, np.zeros(10), 2 * NS, 8 * NS),
    (np.arange(10) * NS, np.zeros(10), "start", 8 * NS),
])
def test_edges_reject(time, values, start, stop):
    with pytest.raises(MeasureError):
        standby.window_edges(time, values, VDD / 2, start, stop)


# ---------------------------------------------------------------------------
# mean_current
# ---------------------------------------------------------------------------
def test_mean_current_ramp():
    time = grid(100 * NS)
    current = -(100e-6 + 100e-6 * time / (100 * NS))
    assert standby.mean_current(time, current, 25 * NS, 75 * NS) == pytest.approx(150e-6, rel=1e-9)


def test_mean_current_ripple_over_whole_periods():
    time = grid(140 * NS, 0.01 * NS)
    current = -(600e-6 + 300e-6 * np.sin(2 * np.pi * time / (20 * NS)))
    assert standby.mean_current(time, current, 20 * NS, 120 * NS) == pytest.approx(600e-6, rel=1e-4)


def test_mean_current_absorbed_raises():
    time = grid(100 * NS)
    with pytest.raises(MeasureError, match="sign"):
        standby.mean_current(time, np.full(time.size, 600e-6), 20 * NS, 80 * NS)


@pytest.mark.parametrize("time, current, start, stop", [
    (np.arange(10) * NS, -np.ones(10), -1 * NS, 8 * NS),
    (np.arange(10) * NS, -np.ones(10), 8 * NS, 2 * NS),
    (np.arange(10) * NS, -np.ones(11), 2 * NS, 8 * NS),
    (np.arange(10) * NS, np.append(-np.ones(9), np.inf), 2 * NS, 8 * NS),
    (np.arange(10)[::-1] * NS, -np.ones(10), 2 * NS, 8 * NS),
    (np.arange(10) * NS, None, 2 * NS, 8 * NS),
])
def test_mean_current_reject(time, current, start, stop):
    with pytest.raises(MeasureError):
        standby.mean_current(time, current, start, stop)


# ---------------------------------------------------------------------------
# worst_deviation
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, expected", [
    ("vctrl", "vc1", "vc1"),
    ("vc1", "vctrl", "vc1"),
])
def test_worst_deviation_either_order(first, second, expected):
    time = grid(100 * NS)
    levels = {"vctrl": MIDDLE + 2e-3, "vc1": MIDDLE - 3e-3}
    waves = {name: np.full(time.size, levels[name]) for name in (first, second)}
    name, size = standby.worst_deviation(time, waves, MIDDLE, 20 * NS, 80 * NS)
    assert name == expected
    assert size == pytest.approx(3e-3, rel=1e-9)


def test_worst_deviation_swapped_values():
    time = grid(100 * NS)
    waves = {"vctrl": np.full(time.size, MIDDLE - 3e-3), "vc1": np.full(time.size, MIDDLE + 2e-3)}
    name, size = standby.worst_deviation(time, waves, MIDDLE, 20 * NS, 80 * NS)
    assert (name, size) == ("vctrl", pytest.approx(3e-3, rel=1e-9))


def test_worst_deviation_window():
    time = grid(100 * NS)
    ramp = MIDDLE + 10e-3 * time / (100 * NS)
    spike = np.where((time > 85 * NS) & (time < 90 * NS), MIDDLE - 0.2, MIDDLE)
    waves = {"vctrl": ramp, "vc1": spike}
    name, size = standby.worst_deviation(time, waves, MIDDLE, 10 * NS, 50.01 * NS)
    assert (name, size) == ("vctrl", pytest.approx(5.001e-3, rel=1e-9))


@pytest.mark.parametrize("waves", [
    {},
    [np.zeros(10)],
    {"vctrl": np.zeros(9)},
    {"vctrl": np.zeros(10), "vc1": np.full(10, np.nan)},
    {"vctrl": "garbled"},
])
def test_worst_deviation_reject(waves):
    with pytest.raises(MeasureError):
        standby.worst_deviation(np.arange(10) * NS, waves, MIDDLE, 2 * NS, 8 * NS)


def test_worst_deviation_window_outside():
    with pytest.raises(MeasureError):
        standby.worst_deviation(np.arange(10) * NS, {"vctrl": np.zeros(10)}, MIDDLE, 2 * NS, 12 * NS)


# ---------------------------------------------------------------------------
# figures of a run
# ---------------------------------------------------------------------------
def standby_waves(reference=True):
    time = grid(standby.STOP, 0.1 * NS)
    ones = np.ones(time.size)
    middle = standby.loop.PRESET["mid"] * VDD
    waves = {"ref": square(time, 20 * NS) if reference else 0 * ones, "fout": 0 * ones, "fout_n": VDD * ones,
             "divclk": VDD * ones,
             "vctrl": (middle + 0.7e-3) * ones, "vc1": (middle - 1.0e-3) * ones, "tap": middle * ones,
             "supply": -600e-6 * ones, "up1": -1e-9 * ones, "up2": -2e-9 * ones, "dn1": 5e-9 * ones,
             "dn2": 0 * ones}
    return time, waves


def test_figures_known_run():
    time, waves = standby_waves()
    found = standby.figures(time, waves, VDD)
    assert found["supply_ua"] == pytest.approx(600, rel=1e-9)
    assert found["fout_edges"] == [0, 0] and found["divclk_edges"] == 0
    assert found["vctrl_error_mv"] == pytest.approx(1.0, rel=1e-6)
    assert found["pump_current_na"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("running, expected", [("fout", [40, 0]), ("fout_n", [0, 40])])
def test_figures_count_each_output(running, expected):
    time, waves = standby_waves()
    waves[running] = square(time, 10 * NS)
    assert standby.figures(time, waves, VDD)["fout_edges"] == expected


def test_figures_pump_sources_add():
    time, waves = standby_waves()
    waves["dn1"] = 0 * waves["dn1"]
    assert standby.figures(time, waves, VDD)["pump_current_na"] == pytest.approx(3.0, rel=1e-9)


def test_figures_need_the_reference():
    time, waves = standby_waves(reference=False)
    with pytest.raises(MeasureError, match="reference"):
        standby.figures(time, waves, VDD)


@pytest.mark.parametrize("name", ["vc1", "fout_n"])
def test_figures_missing_wave(name):
    time, waves = standby_waves()
    del waves[name]
    with pytest.raises(MeasureError, match=name):
        standby.figures(time, waves, VDD)


# ---------------------------------------------------------------------------
# wake_count_error
# ---------------------------------------------------------------------------
def clocks(divide=23, periods=10, delay=0.4 * NS, start=25 * NS):
    """Output edges at N x 50 MHz and divided edges every N of them, delayed."""
    cycle = 20 * NS / divide
    output = start + cycle * np.arange(divide * (periods + 2))
    divided = output[divide::divide][:periods + 1] + delay
    return output, divided


def test_wake_count_exact():
    output, divided = clocks()
    assert wake.wake_count_error(divided, output, 23, 10) == 0


def test_wake_count_dropped_and_extra_edges():
    output, divided = clocks()
    dropped = np.delete(output, 23 * 3 + 5)
    assert wake.wake_count_error(divided, dropped, 23, 10) == 1
    cycle = 20 * NS / 23
    extra = np.sort(np.append(output, output[23 * 6 + 4] + cycle / 2))
    assert wake.wake_count_error(divided, extra, 23, 10) == 1


def test_wake_count_half_rate():
    output, divided = clocks(periods=20)
    assert wake.wake_count_error(divided[::2], output, 23, 10) == 230


def test_wake_count_only_the_first_periods():
    output, divided = clocks(periods=12)
    late = np.delete(output, 23 * 12 + 3)
    assert wake.wake_count_error(divided, late, 23, 10) == 0


@pytest.mark.parametrize("divided, divide, periods", [
    (clocks()[1][:10], 23, 10),
    (clocks()[1], 0, 10),
    (clocks()[1], 23.5, 10),
    (clocks()[1], 23, 0),
    (clocks()[1], 23, True),
    (np.append(clocks()[1][:-1], np.nan), 23, 10),
    ("garbled", 23, 10),
])
def test_wake_count_reject(divided, divide, periods):
    with pytest.raises(MeasureError):
        wake.wake_count_error(divided, clocks()[0], divide, periods)
