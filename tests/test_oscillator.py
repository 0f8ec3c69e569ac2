# ---------------------------------------------------------------------------
# test_oscillator.py   known-answer tests of the oscillator measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bands  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

HIGH = 1.8


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------
def periods(durations, edge=10e-12):
    """Square wave, 50 % duty, one period per entry of durations."""
    corners, levels, now = [0.0], [0.0], 0.0
    for period in durations:
        for offset, level in ((0.0, 0.0), (edge, HIGH), (period / 2, HIGH), (period / 2 + edge, 0.0)):
            corners.append(now + offset + 1e-12)
            levels.append(level)
        now += period
    corners.append(now + 1e-12)
    levels.append(0.0)
    grid = np.union1d(np.linspace(0.0, now, int(now / 5e-12)), corners)
    return grid, np.interp(grid, corners, levels)


def stepped():
    """Ten periods of 2 ns, then twelve of 1 ns: the step lands at 20 ns."""
    return periods([2e-9] * 10 + [1e-9] * 12)


# ---------------------------------------------------------------------------
# settled_frequency
# ---------------------------------------------------------------------------
def test_settled_frequency_after_the_skip():
    time, values = stepped()
    assert measure.settled_frequency(time, values, 0.9, 20e-9, 40e-9, 2, 5) == pytest.approx(1e9, rel=1e-6)


def test_settled_frequency_counts_from_start():
    time, values = stepped()
    assert measure.settled_frequency(time, values, 0.9, 0.0, 20e-9, 1, 4) == pytest.approx(0.5e9, rel=1e-6)


def test_settled_frequency_window_reaching_back_is_slow():
    time, values = stepped()
    assert measure.settled_frequency(time, values, 0.9, 14e-9, 40e-9, 0, 6) < 0.8e9


@pytest.mark.parametrize("skip, window", [(9, 3), (2, 10)])
def test_settled_frequency_needs_the_periods(skip, window):
    time, values = stepped()
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, values, 0.9, 20e-9, 32e-9, skip, window)


@pytest.mark.parametrize("start, stop, skip, window", [
    (20e-9, 20e-9, 1, 3),
    (30e-9, 20e-9, 1, 3),
    (20e-9, 40e-9, -1, 3),
    (20e-9, 40e-9, 1, 0),
    (20e-9, 40e-9, 1.5, 3),
    (20e-9, 40e-9, True, 3),
    ("x", 40e-9, 1, 3),
    (float("nan"), 40e-9, 1, 3),
])
def test_settled_frequency_rejects(start, stop, skip, window):
    time, values = stepped()
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, values, 0.9, start, stop, skip, window)


def test_settled_frequency_rejects_garbled_wave():
    time, values = stepped()
    values = values.copy()
    values[100] = np.nan
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, values, 0.9, 20e-9, 40e-9, 2, 5)
    with pytest.raises(MeasureError):
        measure.settled_frequency(time[::-1], values, 0.9, 20e-9, 40e-9, 2, 5)


# ---------------------------------------------------------------------------
# frequency_drift
# ---------------------------------------------------------------------------
def test_frequency_drift_known_answer():
    assert measure.frequency_drift(1.00e9, 1.08e9) == pytest.approx(0.08)
    assert measure.frequency_drift(1.0e9, 2.0e9) == pytest.approx(1.0)


def test_frequency_drift_both_directions():
    assert measure.frequency_drift(1.08e9, 1.00e9) == pytest.approx(0.08)
    assert measure.frequency_drift(2.0e9, 1.0e9) == pytest.approx(1.0)


@pytest.mark.parametrize("cold, hot", [(0.0, 1e9), (1e9, -1e9), (float("nan"), 1e9), ("fast", 1e9), (None, 1e9)])
def test_frequency_drift_rejects(cold, hot):
    with pytest.raises(MeasureError):
        measure.frequency_drift(cold, hot)


# ---------------------------------------------------------------------------
# pushing_steps
# ---------------------------------------------------------------------------
def power_law(volts, exponent, frequency=1e9, supply=1.8):
    return frequency * (volts / supply) ** exponent


def test_pushing_steps_known_answer():
    supplies = (1.782, 1.8, 1.818)
    steps = measure.pushing_steps(*(power_law(volts, 0.2) for volts in supplies), *supplies)
    assert steps["down"] == pytest.approx(0.2, rel=2e-3)
    assert steps["up"] == pytest.approx(0.2, rel=2e-3)


def test_pushing_steps_scale_with_the_step():
    supplies = (1.764, 1.8, 1.836)
    steps = measure.pushing_steps(*(power_law(volts, 0.2) for volts in supplies), *supplies)
    assert steps["down"] == pytest.approx(0.2, rel=5e-3)
    assert steps["up"] == pytest.approx(0.2, rel=5e-3)


def test_pushing_steps_keep_the_sign():
    supplies = (1.782, 1.8, 1.818)
    steps = measure.pushing_steps(*(power_law(volts, -0.15) for volts in supplies), *supplies)
    assert steps["down"] == pytest.approx(-0.15, rel=2e-3)
    assert steps["up"] == pytest.approx(-0.15, rel=2e-3)


def test_pushing_steps_each_direction_on_its_own():
    steps = measure.pushing_steps(0.998e9, 1.0e9, 1.0e9, 1.782, 1.8, 1.818)
    assert steps["down"] == pytest.approx(0.2, rel=5e-3)
    assert steps["up"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("frequencies, supplies", [
    ((1e9, 1e9, 1e9), (1.818, 1.8, 1.782)),
    ((1e9, 1e9, 1e9), (1.8, 1.8, 1.818)),
    ((1e9, 0.0, 1e9), (1.782, 1.8, 1.818)),
    ((1e9, float("nan"), 1e9), (1.782, 1.8, 1.818)),
    ((1e9, "fast", 1e9), (1.782, 1.8, 1.818)),
    ((1e9, 1e9, 1e9), (1.782, None, 1.818)),
])
def test_pushing_steps_reject(frequencies, supplies):
    with pytest.raises(MeasureError):
        measure.pushing_steps(*frequencies, *supplies)


# ---------------------------------------------------------------------------
# worst
# ---------------------------------------------------------------------------
def test_worst_in_both_orders():
    assert measure.worst({0: 0.10, 31: -0.30, 16: 0.20}) == (31, -0.30)
    assert measure.worst({16: 0.20, 31: -0.30, 0: 0.10}) == (31, -0.30)
    assert measure.worst({(0, "up"): 0.05, (31, "down"): 0.07}) == ((31, "down"), 0.07)
    assert measure.worst({(31, "down"): 0.07, (0, "up"): 0.05}) == ((31, "down"), 0.07)


@pytest.mark.parametrize("figures", [{}, [0.1, 0.2], None, {0: float("nan")}, {0: "big"}])
def test_worst_rejects(figures):
    with pytest.raises(MeasureError):
        measure.worst(figures)


# ---------------------------------------------------------------------------
# Bands bench windows
# ---------------------------------------------------------------------------
def test_skips_follow_the_step_size():
    run = bands.Run([bands.Segment("a", 0, 0.5, 1.00e9), bands.Segment("b", 1, 0.5, 1.03e9),
                     bands.Segment("c", 2, 0.5, 1.03e9)], 1.0, 1.0)
    expected = math.ceil(bands.SETTLE * math.log(0.03 / bands.TOLERANCE))
    assert run.skips() == [bands.COLD_SKIP, expected, bands.FEWEST]


def test_segments_hold_their_periods():
    run = bands.Run([bands.Segment("a", 0, 0.5, 1e9), bands.Segment("b", 1, 0.5, 2e9)], 1.0, 0.5)
    times, stop = run.switches()
    cold, step = run.skips()
    assert times[1] - times[0] == pytest.approx((cold + bands.WINDOW + 1 + bands.COLD_SPARE) / 0.5e9)
    assert stop - times[1] == pytest.approx((step + bands.WINDOW + 1) / 1e9)
    assert run.step() == pytest.approx(1 / (bands.POINTS * 2e9))


# ---------------------------------------------------------------------------
# Bands bench retries
# ---------------------------------------------------------------------------
def settling(before, after, count, elapsed=0.0):
    """Durations of count periods moving from before to after Hz at the ring's own rate."""
    return [1 / (after + (before - after) * math.exp(-(elapsed + period + 1) / bands.SETTLE))
            for period in range(count)]


@pytest.mark.parametrize("before, after", [(2.0e9, 1.0e9), (0.5e9, 1.0e9)])
def test_estimate_takes_out_the_settling(before, after):
    time, values = periods(settling(before, after, 5))
    edges = measure.crossings(time, values, 0.9, "rise")
    assert abs(bands.ending(edges) / after - 1) > 0.15
    assert bands.estimate(edges, 0.0, time[-1], before) == pytest.approx(after, rel=0.05)


def test_estimate_bounds():
    time, values = periods([1e-9] * 5)
    edges = measure.crossings(time, values, 0.9, "rise")
    assert bands.estimate(edges, 0.0, time[-1], None) == pytest.approx(1e9, rel=1e-6)
    assert bands.estimate(edges, 0.0, time[-1], 100e9) == pytest.approx(0.5e9, rel=1e-6)
    assert bands.estimate(edges, 0.0, time[-1], 1e6) == pytest.approx(2e9, rel=1e-6)
    assert bands.estimate(edges[:1], 0.0, 10e-9, 2e9) == pytest.approx(0.2e9)
    assert bands.estimate(edges[:0], 0.0, 10e-9, 2e9) == pytest.approx(0.1e9)


@pytest.mark.parametrize("history, stride, expected", [
    ([1.00e9, 1.05e9], 0.1, 0.05e9),
    ([1.05e9, 1.00e9], -0.1, -0.05e9),
    ([1.60e9, 0.40e9], 0.1, 0.04e9),
    ([0.40e9, 0.40e9], 0.1, 0.04e9),
    ([0.80e9, 1.60e9], 0.1, 0.04e9),
    ([0.80e9, 1.60e9], -0.1, 0.04e9),
])
def test_trend_follows_only_a_sane_step(history, stride, expected):
    assert bands.trend(history, 0.04e9, stride) == pytest.approx(expected)


def test_groups_sort_and_cut_at_the_spread():
    guesses = [1.6e9, 0.5e9, 1.0e9, 0.7e9, 0.6e9, 1.2e9]
    segments = [bands.Segment(f"s{number}", 0, 0.5, guess) for number, guess in enumerate(guesses)]
    runs = bands.groups(segments)
    assert [[segment.guess for segment in run] for run in runs] == [[0.5e9, 0.6e9, 0.7e9], [1.0e9, 1.2e9], [1.6e9]]
    many = [bands.Segment(f"s{number}", 0, 0.5, 1e9) for number in range(bands.SEGMENTS + 1)]
    assert [len(run) for run in bands.groups(many)] == [bands.SEGMENTS, 1]


def test_large_step_is_measured_further_on(monkeypatch):
    run = bands.Run([bands.Segment("a", 0, 0.5, 1e9), bands.Segment("b", 1, 0.5, 1e9)], 2.0, 0.5)
    times, stop = run.switches()
    steady = [1e-9] * int(round(times[1] / 1e-9))
    time, values = periods(steady + settling(1.0e9, 1.05e9, 60))
    monkeypatch.setattr(bands.spicerun, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(bands.measure, "read_wrdata", lambda path, names: (time, {"fout": values}))

    naive = measure.settled_frequency(time, values, 0.9, times[1], stop, run.skips()[1], run.window)
    found, again, cpu = bands.simulate("", run, Path("."), "run1", HIGH)
    assert naive < 1.04e9
    assert not again
    assert found["a"] == pytest.approx(1.0e9, rel=1e-3)
    assert found["b"] == pytest.approx(1.05e9, rel=0.01)


def test_runs_of_one_process_read_their_own_files(monkeypatch):
    runs = [bands.Run([bands.Segment("slow", 0, 0.5, 0.5e9)], 1.4, 0.7),
            bands.Run([bands.Segment("fast", 31, 0.5, 1.25e9)], 1.4, 0.7)]
    waves = {}
    for number, (run, hertz) in enumerate(zip(runs, (0.5e9, 1.25e9))):
        _, stop = run.switches()
        waves[f"run{number}.txt"] = periods([1 / hertz] * int(stop * hertz + 2))
    calls = []
    monkeypatch.setattr(bands.spicerun, "run", lambda deck, folder, name: calls.append(deck) or ("", 3.0))
    monkeypatch.setattr(bands.measure, "read_wrdata",
                        lambda path, names: (waves[Path(path).name][0], {"fout": waves[Path(path).name][1]}))
    results, cpu = bands.simulate_runs("", runs, Path("."), "run1", HIGH)
    assert len(calls) == 1 and calls[0].count("\ntran ") == 2
    assert cpu == 3.0
    assert results[0][0]["slow"] == pytest.approx(0.5e9, rel=1e-3)
    assert results[1][0]["fast"] == pytest.approx(1.25e9, rel=1e-3)
    assert not results[0][1] and not results[1][1]


class Curve:
    """Stands in for ngspice: a segment passes when its guess is within 10 % of the band."""

    def __init__(self, bands_hz, stubborn=()):
        self.bands_hz, self.stubborn, self.guesses, self.sizes = bands_hz, stubborn, [], []

    def __call__(self, includes, run, folder, name, vdd):
        found, again = {}, []
        for segment in run.segments:
            self.guesses.append(segment.guess)
            if segment.label in self.stubborn:
                self.sizes.append(len(run.segments))
            true = self.bands_hz[segment.label]
            if abs(segment.guess / true - 1) < 0.1 and segment.label not in self.stubborn:
                found[segment.label] = true
            else:
                again.append(bands.Segment(segment.label, segment.code, segment.volts, true * 1.08))
        return found, again, 1.0


def broken_curve():
    """Band 16 back at band 0 and bands 8 to 15 raised, as under a swapped switch label."""
    shift = {code: code + 10 if 8 <= code < 16 else code - 16 if 16 <= code < 24 else code for code in range(32)}
    curve = {f"low_{code}": 0.41e9 + 47e6 * shift[code] for code in range(32)}
    curve["mid_0"] = 0.52e9
    return curve


def test_staircase_survives_a_broken_curve(monkeypatch):
    curve = Curve(broken_curve())
    monkeypatch.setattr(bands, "simulate", curve)
    sweep = bands.Sweep("", Path("."), HIGH)
    sweep.staircase(("mid_0", 0, 0.85, 0.55e9), *bands.LOW_FROM_MID,
                    [(f"low_{code}", code, bands.FINE_LOW) for code in bands.CODES])
    sweep.finish()
    assert sweep.found == pytest.approx(curve.bands_hz)
    assert min(curve.guesses) > 0.2e9
    assert sweep.retries > 0


def test_staircase_gives_up_after_the_retries(monkeypatch):
    curve = Curve(broken_curve(), stubborn={"low_16"})
    monkeypatch.setattr(bands, "simulate", curve)
    sweep = bands.Sweep("", Path("."), HIGH)
    sweep.staircase(("mid_0", 0, 0.85, 0.55e9), *bands.LOW_FROM_MID,
                    [(f"low_{code}", code, bands.FINE_LOW) for code in bands.CODES])
    with pytest.raises(MeasureError, match="low_16"):
        sweep.finish()
    assert sum(guess == pytest.approx(0.41e9 * 1.08) for guess in curve.guesses) == bands.RETRIES
    assert len(curve.sizes) == bands.RETRIES + 1
    assert curve.sizes[-1] == 1

