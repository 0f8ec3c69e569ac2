# ---------------------------------------------------------------------------
# test_oscillator.py   known-answer tests of the oscillator measurements
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bands  # noqa: E402
import measure  # noqa: E402
import pushing  # noqa: E402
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
                     bands.Segment("c", 2, 0.5, 1.03e9), bands.Segment("d", 3, 0.5, 1.339e9)], 1.0, 1.0)
    assert bands.COLD_SKIP == 37
    assert run.skips() == [37, 31, bands.FEWEST, 52]


def test_skips_hold_a_step_to_the_tolerance():
    assert bands.OVERSHOOT * math.exp(-bands.COLD_SKIP / bands.SETTLE) <= bands.TOLERANCE <= 0.001
    for jump in (0.03, 0.11, 0.3):
        run = bands.Run([bands.Segment("a", 0, 0.5, 1e9), bands.Segment("b", 1, 0.5, (1 + jump) * 1e9)], 1.0, 1.0)
        assert jump * math.exp(-run.skips()[1] / bands.SETTLE) <= bands.TOLERANCE


@pytest.mark.parametrize("guess", [0.0, -1e9, float("nan"), float("inf"), "fast", None, True])
def test_skips_reject_a_garbled_guess(guess):
    run = bands.Run([bands.Segment("a", 0, 0.5, 1e9), bands.Segment("b", 1, 0.5, guess)], 1.0, 1.0)
    with pytest.raises(MeasureError, match="b needs a positive"):
        run.skips()


def test_skips_reject_an_empty_run():
    with pytest.raises(MeasureError):
        bands.Run([], 1.0, 1.0).skips()


def test_segments_hold_their_periods():
    run = bands.Run([bands.Segment("a", 0, 0.5, 1e9), bands.Segment("b", 1, 0.5, 2e9)], 1.0, 0.5)
    times, stop = run.switches()
    cold, step = run.skips()
    assert times[1] - times[0] == pytest.approx((cold + bands.WINDOW + 1 + bands.COLD_SPARE) / 0.5e9)
    assert stop - times[1] == pytest.approx((step + bands.WINDOW + 1) / 1e9)
    assert run.step() == pytest.approx(1 / (bands.POINTS * 2e9))


def test_pinned_step_overrides_the_guesses():
    segments = [bands.Segment("a", 0, 0.5, 0.5e9), bands.Segment("b", 1, 0.5, 2e9)]
    assert bands.Run(segments, 1.0, 1.0, pinned=7e-12).step() == 7e-12
    assert bands.Run(segments, 1.0, 1.0).step() == pytest.approx(10e-12)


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
    run = bands.Run([bands.Segment("a", 0, 0.5, 1e9), bands.Segment("b", 1, 0.5, 1e9)], 2.0, 0.25)
    times, stop = run.switches()
    steady = [1e-9] * int(round(times[1] / 1e-9))
    time, values = periods(steady + settling(1.0e9, 1.05e9, 60))
    monkeypatch.setattr(bands.spicerun, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(bands.measure, "read_wrdata", lambda path, names: (time, {"restored": values}))

    naive = measure.settled_frequency(time, values, 0.9, times[1], stop, run.skips()[1], run.window)
    found, again, cpu = bands.simulate("", run, Path("."), "run1", HIGH)
    assert naive < 1.04e9
    assert not again
    assert found["a"] == pytest.approx(1.0e9, rel=1e-3)
    assert found["b"] == pytest.approx(1.05e9, rel=2e-3)


def cold_run(hertz):
    """A run of two bands, its wave from a cold start OVERSHOOT high, each band settling at SETTLE."""
    run = bands.Run([bands.Segment("first", 0, 0.5, hertz[0]), bands.Segment("next", 1, 0.5, hertz[1])], 1.1, 0.9)
    times, stop = run.switches()
    durations = settling((1 + bands.OVERSHOOT) * hertz[0], hertz[0], 400)
    count = int(np.searchsorted(np.cumsum(durations), times[1] - 1e-12))
    durations = durations[:count] + settling(hertz[0], hertz[1], int(2 * (stop - times[1]) * hertz[1]) + 10)
    return run, periods(durations)


@pytest.mark.parametrize("hertz", [(1.0e9, 1.03e9), (1.03e9, 1.0e9), (0.5e9, 0.555e9)])
def test_first_band_and_band_after_a_step_agree(monkeypatch, hertz):
    run, (time, values) = cold_run(hertz)
    monkeypatch.setattr(bands.spicerun, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(bands.measure, "read_wrdata", lambda path, names: (time, {"restored": values}))
    found, again, cpu = bands.simulate("", run, Path("."), "run1", HIGH)
    assert not again
    assert found["first"] == pytest.approx(hertz[0], rel=1e-3)
    assert found["next"] == pytest.approx(hertz[1], rel=1e-3)

    # 13 periods after the step the same wave still lags by a share of it
    times, stop = run.switches()
    lagging = measure.settled_frequency(time, values, 0.9, times[1], stop, 13, run.window)
    assert abs(lagging / hertz[1] - 1) > 0.15 * abs(hertz[1] / hertz[0] - 1)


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
                        lambda path, names: (waves[Path(path).name][0], {"restored": waves[Path(path).name][1]}))
    results, cpu = bands.simulate_runs("", runs, Path("."), "run1", HIGH)
    assert len(calls) == 1 and calls[0].count("\ntran ") == 2
    assert cpu == 3.0
    assert results[0][0]["slow"] == pytest.approx(0.5e9, rel=1e-3)
    assert results[1][0]["fast"] == pytest.approx(1.25e9, rel=1e-3)
    assert not results[0][1] and not results[1][1]


class Curve:
    """Stands in for ngspice: a segment passes when its guess is within 10 % of the band."""

    def __init__(self, bands_hz, stubborn=()):
        self.bands_hz, self.stubborn, self.guesses, self.sizes, self.steps = bands_hz, stubborn, [], [], []

    def __call__(self, includes, run, folder, name, vdd):
        self.steps.append(run.step())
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


def test_pinned_run_too_coarse_for_a_band_raises(monkeypatch):
    run = bands.Run([bands.Segment("fast", 31, 0.5, 1e9)], 1.0, 0.5, pinned=1 / (bands.POINTS * 0.9e9))
    _, stop = run.switches()
    time, values = periods([1e-9] * int(stop / 1e-9 + 2))
    monkeypatch.setattr(bands.spicerun, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(bands.measure, "read_wrdata", lambda path, names: (time, {"restored": values}))
    with pytest.raises(MeasureError, match="shorter step"):
        bands.simulate("", run, Path("."), "run1", HIGH)


# ---------------------------------------------------------------------------
# Pushing bench
# ---------------------------------------------------------------------------
def test_code_runs_share_windows_and_hold_the_step():
    guesses = {0: 0.4e9, 16: 1.6e9, 31: 2.5e9}
    runs = pushing.code_runs(guesses, (1.0, 0.9), pushing.COLD, 0.85, 100)
    assert [run.segments[0].code for run in runs] == list(pushing.CODES)
    assert {(run.cold, run.window) for run in runs} == {(pushing.COLD, pushing.WINDOW)}
    assert pushing.LONGEST < 25e-12
    assert [run.step() for run in runs] == pytest.approx([pushing.LONGEST, 6.25e-12, 4e-12])
    coarse = pushing.code_runs(guesses, (1.0, 0.9), pushing.COLD, 0.85, 50)
    assert [run.step() for run in coarse] == pytest.approx([pushing.LONGEST, min(12.5e-12, pushing.LONGEST), 8e-12])


@pytest.mark.parametrize("guesses", [
    {0: 0.4e9, 16: 1.0e9},
    {0: 0.4e9, 16: 0.0, 31: 1.6e9},
    {0: float("nan"), 16: 1.0e9, 31: 1.6e9},
    {0: "fast", 16: 1.0e9, 31: 1.6e9},
    {0: None, 16: 1.0e9, 31: 1.6e9},
    [0.4e9, 1.0e9, 1.6e9],
])
def test_code_runs_reject(guesses):
    with pytest.raises(MeasureError):
        pushing.code_runs(guesses, pushing.CLOSE, pushing.COLD, 0.85, pushing.POINTS)


def test_cold_window_reads_the_settled_ring():
    time, values = periods([1 / 1.06e9] * 4 + settling(1.06e9, 1.0e9, pushing.COLD + pushing.WINDOW + 4))
    early = measure.settled_frequency(time, values, 0.9, 0.0, time[-1], pushing.PROBE, pushing.WINDOW)
    late = measure.settled_frequency(time, values, 0.9, 0.0, time[-1], pushing.COLD, pushing.WINDOW)
    assert early / 1e9 - 1 > 2e-3
    assert late == pytest.approx(1e9, rel=1e-4)


class FakeCorner:
    name, vdd = "tt", 1.8

    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return ""


class Pushed:
    """Stands in for ngspice: code c at supply v runs at base * (v / 1.8) ** exponent."""

    BASE = {0: 0.45e9, 16: 1.2e9, 31: 1.8e9}

    def __init__(self, down, up, garbled=None, short=None):
        self.down, self.up, self.garbled, self.short, self.calls = down, up, garbled, short, []

    def __call__(self, includes, runs, folder, name, vdd):
        self.calls.append((vdd, runs))
        results = []
        for run in runs:
            code = run.segments[0].code
            exponent = self.down[code] if vdd < FakeCorner.vdd else self.up[code]
            hertz = self.BASE[code] * (vdd / FakeCorner.vdd) ** exponent
            if vdd > FakeCorner.vdd and code == self.garbled:
                hertz = float("nan")
            if vdd < FakeCorner.vdd and code == self.short and run.cold == pushing.COLD:
                self.short = None
                results.append(({}, [bands.Segment(run.segments[0].label, code, run.segments[0].volts, hertz)]))
                continue
            results.append(({run.segments[0].label: hertz}, []))
        return results, 1.0


def pushed_figures(text):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("pushing_pct =")]


@pytest.mark.parametrize("down, up, worst", [
    ({0: 0.20, 16: 0.05, 31: 0.08}, {0: 0.10, 16: 0.04, 31: -0.06}, "0.2000 %/% at code 0, step down"),
    ({0: 0.08, 16: 0.05, 31: 0.10}, {0: 0.04, 16: 0.06, 31: -0.20}, "0.2000 %/% at code 31, step up"),
])
def test_pushing_bench_known_answer(monkeypatch, capsys, tmp_path, down, up, worst):
    fake = Pushed(down, up)
    monkeypatch.setattr(pushing.spicerun, "Corner", lambda: FakeCorner(tmp_path))
    monkeypatch.setattr(bands, "simulate_runs", fake)
    pushing.main()
    out, err = capsys.readouterr()
    expected = [abs(table[code]) for code in pushing.CODES for table in (down, up)]
    assert pushed_figures(out) == pytest.approx(expected, rel=5e-3)
    assert worst in err

    # one step and one window a code over the three supplies
    probe, *supplies = fake.calls
    assert sorted(vdd for vdd, _ in supplies) == pytest.approx([1.782, 1.8, 1.818])
    assert {run.cold for run in probe[1]} == {pushing.PROBE}
    for number in range(len(pushing.CODES)):
        shapes = {(runs[number].step(), runs[number].cold, runs[number].window, runs[number].switches()[1])
                  for _, runs in supplies}
        assert len(shapes) == 1 and shapes.pop()[1] == pushing.COLD


def test_pushing_bench_garbled_frequency_raises(monkeypatch, tmp_path):
    fake = Pushed({0: 0.1, 16: 0.1, 31: 0.1}, {0: 0.1, 16: 0.1, 31: 0.1}, garbled=16)
    monkeypatch.setattr(pushing.spicerun, "Corner", lambda: FakeCorner(tmp_path))
    monkeypatch.setattr(bands, "simulate_runs", fake)
    with pytest.raises(MeasureError):
        pushing.main()


def test_pushing_bench_retry_off_the_shared_step_raises(monkeypatch, tmp_path):
    fake = Pushed({0: 0.1, 16: 0.1, 31: 0.1}, {0: 0.1, 16: 0.1, 31: 0.1}, short=31)
    monkeypatch.setattr(pushing.spicerun, "Corner", lambda: FakeCorner(tmp_path))
    monkeypatch.setattr(bands, "simulate_runs", fake)
    with pytest.raises(MeasureError, match="down supply"):
        pushing.main()
    assert fake.short is None


# ---------------------------------------------------------------------------
# Drift bench
# ---------------------------------------------------------------------------
class DriftCorner(FakeCorner):
    temp = -40.0

    def __init__(self, folder):
        super().__init__(folder)
        self.header = folder / "header.spice"
        self.header.write_text(".temp -40\n")
        self.netlist = folder / "cells.spice"

    def includes(self):
        return f'.include "{self.header}"'


@pytest.mark.parametrize("rise, expected, worst", [
    ({0: 0.02, 16: -0.07, 31: 0.04}, [2.0, 7.0 / 0.93, 4.0], "worst 7.53 % at code 16"),
    ({0: 0.06, 16: 0.01, 31: -0.03}, [6.0, 1.0, 3.0 / 0.97], "worst 6.00 % at code 0"),
])
def test_drift_bench_known_answer(monkeypatch, capsys, tmp_path, rise, expected, worst):
    cold = {0: 0.50e9, 16: 1.30e9, 31: 2.00e9}
    calls = []

    def fake(includes, runs, folder, name, vdd):
        calls.append(runs)
        hot = "header_125" in includes
        return [({run.segments[0].label: cold[run.segments[0].code] * (1 + rise[run.segments[0].code] * hot)}, [])
                for run in runs], 1.0

    monkeypatch.setattr(bands.spicerun, "Corner", lambda: DriftCorner(tmp_path))
    monkeypatch.setattr(bands, "simulate_runs", fake)
    bands.drift()
    out, err = capsys.readouterr()
    figures = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("drift_pct =")]
    assert figures == pytest.approx(expected, rel=1e-5)
    assert worst in err
    assert {run.cold for runs in calls for run in runs} == {bands.DRIFT_COLD}


def test_drift_bench_off_a_temperature_end_raises(monkeypatch, tmp_path):
    corner = DriftCorner(tmp_path)
    corner.temp = 27.0
    monkeypatch.setattr(bands.spicerun, "Corner", lambda: corner)
    with pytest.raises(bands.spicerun.SimulationError):
        bands.drift()


# ---------------------------------------------------------------------------
# Output path's input as the cco's load
# ---------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parents[1]
LOAD_CELLS = {"r_ramp": "outbuf", "c_ramp": "outbuf", "c_in": "outbuf", "mp_res": "outbuf", "mn_res": "outbuf",
              "mn_fb": "outbuf", "mp_fb": "outbuf", "r_fb1": "outbuf", "r_fb2": "outbuf", "c_corr": "outbuf",
              "mp_g": "outbuf", "mn_g": "outbuf", "mn_ib": "dcc"}


def schematic_sizes(cell):
    """{device name: (model, W, L, mult)} of an xschem leaf."""
    sizes = {}
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    for properties in re.findall(r"^C \{sky130_fd_pr/\S+\.sym\} .*\{(.*)\}$", text, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", properties))
        sizes[fields["name"].lower()] = (fields["model"], float(fields["W"]), float(fields["L"]),
                                         int(fields.get("mult", fields.get("MF", 1))))
    return sizes


def load_sizes():
    """{device name: (model, W, L, mult)} of the outputs_load subcircuit."""
    sizes = {}
    for line in bands.LOAD.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        fields = dict(word.split("=") for word in words if "=" in word)
        sizes[words[0][1:]] = (model.removeprefix("sky130_fd_pr__"), float(fields["w"]), float(fields["l"]),
                               int(fields.get("m", 1)))
    return sizes


def test_output_load_follows_the_schematics():
    sizes = load_sizes()
    assert sorted(sizes) == sorted(LOAD_CELLS)
    schematics = {cell: schematic_sizes(cell) for cell in set(LOAD_CELLS.values())}
    for name, cell in LOAD_CELLS.items():
        assert sizes[name] == schematics[cell][name], name


def test_bands_deck_loads_the_cco_with_the_output_input():
    text = bands.deck("", [bands.Run([bands.Segment("mid_0", 0, 0.85, 0.55e9)], *bands.WIDE)], HIGH)
    assert text.splitlines()[0].startswith("bands:")
    assert f'.include "{bands.LOAD}"' in text
    assert "outputs.spice" not in text and "fout" not in text
    assert "\nxout    VDD 0 osc ib_dcc restored outputs_load\n" in text
    assert "\nxcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco\n" in text
    assert "v(restored)" in text
