# ---------------------------------------------------------------------------
# test_outputs.py   half-rate output measures and bench figures
# ---------------------------------------------------------------------------
import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402
import outputs  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases"

NS     = 1e-9
VDD    = 1.8
LEVEL  = VDD / 2
PERIOD = 0.8 * NS
EDGE   = 30e-12
DELAY  = 0.3 * NS


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------
def corners(duties, delay=DELAY, period=PERIOD, low=0.0, high=VDD):
    """Trapezoid clock with one duty a cycle, rising midpoints at delay + k period.

    low and high may also hold one level a cycle.
    """
    count = len(duties)
    lows, highs = np.broadcast_to(low, count), np.broadcast_to(high, count)
    times, levels = [0.0], [lows[0]]
    for index, duty in enumerate(duties):
        rise = delay + index * period - EDGE / 2
        fall = rise + duty * period
        times += [rise, rise + EDGE, fall, fall + EDGE]
        levels += [lows[index], highs[index], highs[index], lows[index]]
    return np.array(times), np.array(levels)


def sampled(*waves, stop, step=0.037 * NS, seed=5):
    """The waves on one uneven grid that holds every corner of each."""
    rng = np.random.default_rng(seed)
    grid = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.7, int(2 * stop / step)) * step)))
    for times, _ in waves:
        grid = np.union1d(grid, times)
    grid = grid[grid <= stop]
    return (grid, *[np.interp(grid, times, levels) for times, levels in waves])


def pair(duty_p=0.5, duty_n=0.5, spacing=180.0, cycles=24, period=PERIOD):
    """fout_p and fout_n, fout_n rising spacing degrees after fout_p."""
    stop = DELAY + (cycles - 0.5) * period
    p = corners([duty_p] * cycles, period=period)
    n = corners([duty_n] * cycles, delay=DELAY + spacing / 360 * period, period=period)
    return sampled(p, n, stop=stop)


# ---------------------------------------------------------------------------
# duty
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("duty_p, duty_n", [(0.47, 0.53), (0.53, 0.47), (0.25, 0.75)])
def test_duty_known(duty_p, duty_n):
    time, p, n = pair(duty_p, duty_n)
    assert measure.duty(time, p, LEVEL) == pytest.approx(duty_p, abs=1e-9)
    assert measure.duty(time, n, LEVEL) == pytest.approx(duty_n, abs=1e-9)


def test_duty_of_the_last_cycles_only():
    duties = [0.40] * 12 + [0.50] * 17
    time, wave = sampled(corners(duties), stop=DELAY + 28.5 * PERIOD)
    assert measure.duty(time, wave, LEVEL) == pytest.approx(0.50, abs=1e-9)
    assert measure.duty(time, wave, LEVEL, cycles=20) == pytest.approx((4 * 0.40 + 16 * 0.50) / 20, abs=1e-9)


def test_duty_trace_per_cycle():
    duties = [0.40, 0.42, 0.45, 0.49, 0.50, 0.50]
    time, wave = sampled(corners(duties), stop=DELAY + 5.5 * PERIOD)
    starts, values = measure.duty_trace(time, wave, LEVEL)
    assert starts == pytest.approx(DELAY + PERIOD * np.arange(5), abs=1e-15)
    assert values == pytest.approx(duties[:5], abs=1e-9)
    starts, values = measure.duty_trace(time, wave, LEVEL, DELAY + 2.5 * PERIOD)
    assert values == pytest.approx(duties[3:5], abs=1e-9)


# ---------------------------------------------------------------------------
# spacing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("spacing", [176.4, 180.0, 183.1, 90.0])
def test_spacing_known(spacing):
    time, p, n = pair(0.5, 0.5, spacing)
    assert measure.spacing(time, p, n, LEVEL) == pytest.approx(spacing, abs=1e-6)


@pytest.mark.parametrize("spacing", [144.0, 176.4, 183.1])
def test_spacing_swapped_outputs(spacing):
    time, p, n = pair(0.46, 0.54, spacing)
    assert measure.spacing(time, n, p, LEVEL) == pytest.approx(360 - spacing, abs=1e-6)


def test_spacing_does_not_follow_duty():
    time, p, n = pair(0.46, 0.54, 180.0)
    assert measure.spacing(time, p, n, LEVEL) == pytest.approx(180.0, abs=1e-6)


def test_spacing_other_output_at_twice_the_rate():
    time, p, n = sampled(corners([0.5] * 24), corners([0.5] * 48, delay=DELAY + PERIOD / 4, period=PERIOD / 2),
                         stop=DELAY + 23.5 * PERIOD)
    with pytest.raises(MeasureError):
        measure.spacing(time, p, n, LEVEL)


def test_spacing_trace_per_cycle():
    time, p, n = pair(0.5, 0.5, 179.0, cycles=6)
    starts, degrees = measure.spacing_trace(time, p, n, LEVEL)
    assert starts.size == 5
    assert degrees == pytest.approx([179.0] * 5, abs=1e-6)


# ---------------------------------------------------------------------------
# swing
# ---------------------------------------------------------------------------
def test_swing_known():
    stop = DELAY + 23.5 * PERIOD
    time, wave = sampled(corners([0.5] * 24, low=0.05, high=1.75), stop=stop)
    assert measure.swing(time, wave, VDD, LEVEL) == pytest.approx(1.70 / 1.8, abs=1e-9)
    assert measure.swing(time, wave, 2 * VDD, LEVEL) == pytest.approx(1.70 / 3.6, abs=1e-9)


@pytest.mark.parametrize("weak", [8, 22])
def test_swing_worst_cycle_either_end(weak):
    highs = np.full(24, 1.75)
    highs[weak] = 1.60
    lows = np.full(24, 0.05)
    lows[30 - weak:32 - weak] = 0.12
    time, wave = sampled(corners([0.5] * 24, low=lows, high=highs), stop=DELAY + 23.5 * PERIOD)
    assert measure.swing(time, wave, VDD, LEVEL) == pytest.approx((1.60 - 0.12) / 1.8, abs=1e-9)


# ---------------------------------------------------------------------------
# Broken waves
# ---------------------------------------------------------------------------
def broken(change):
    time, p, n = pair(0.5, 0.5, 180.0)
    if change == "nan":
        p = p.copy()
        p[len(p) // 2] = np.nan
    elif change == "backwards":
        time = time.copy()
        time[40], time[41] = time[41], time[40]
    elif change == "flat":
        p = np.full(p.size, VDD)
    elif change == "small":
        p = p / 3
    elif change == "short":
        keep = time < DELAY + 10 * PERIOD
        time, p, n = time[keep], p[keep], n[keep]
    elif change == "length":
        p = p[:-3]
    elif change == "text":
        p = ["high"] * len(time)
    elif change == "missing":
        p = None
    return time, p, n


@pytest.mark.parametrize("change", ["nan", "backwards", "flat", "small", "short", "length", "text", "missing"])
def test_broken_waves_fail(change):
    time, p, n = broken(change)
    with pytest.raises(MeasureError):
        measure.duty(time, p, LEVEL)
    with pytest.raises(MeasureError):
        measure.spacing(time, p, n, LEVEL)
    with pytest.raises(MeasureError):
        measure.swing(time, p, VDD, LEVEL)


def test_glitch_in_the_last_cycles_fails():
    time, p, n = pair(0.5, 0.5, 180.0)
    glitch = (time > DELAY + 20.7 * PERIOD) & (time < DELAY + 20.8 * PERIOD)
    p = np.where(glitch, VDD, p)
    time, p = sampled((time, p), stop=time[-1])
    with pytest.raises(MeasureError):
        measure.duty(time, p, LEVEL)


@pytest.mark.parametrize("cycles", [0, -1, 1.5, True, "16"])
def test_cycles_must_be_whole(cycles):
    time, p, n = pair()
    with pytest.raises(MeasureError):
        measure.duty(time, p, LEVEL, cycles)


# ---------------------------------------------------------------------------
# settle_within and latest_settle
# ---------------------------------------------------------------------------
def approach(tau=200 * NS, start=0.0, count=2000, step=1 * NS, first=0.40, final=0.50):
    times = start + step * np.arange(count)
    return times, final - (final - first) * np.exp(-(times - start) / tau)


def test_settle_exponential():
    times, values = approach()
    crossing = 200 * NS * np.log(0.10 / 0.02)
    expected = np.ceil(crossing / NS) * NS
    assert measure.settle_within(times, values, 0.48, 0.52, 0.0) == pytest.approx(expected, abs=1e-15)


def test_settle_counts_the_last_exit():
    times, values = approach()
    values = values.copy()
    values[900:905] = 0.53
    assert measure.settle_within(times, values, 0.48, 0.52, 0.0) == pytest.approx(905 * NS, abs=1e-15)


def test_settle_from_start_and_inside_throughout():
    times, values = approach(start=30 * NS)
    values = np.concatenate(([0.9] * 5, values))
    times = np.concatenate((np.arange(5) * NS, times + 5 * NS))
    expected = np.ceil(200 * np.log(5)) * NS
    assert measure.settle_within(times, values, 0.48, 0.52, 35 * NS) == pytest.approx(expected, abs=1e-15)
    assert measure.settle_within(times, np.full(times.size, 0.5), 0.48, 0.52, 0.0) == 0.0


def test_settle_unsettled_fails():
    times, values = approach(first=0.40, final=0.45)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_within(times, values, 0.48, 0.52, 0.0)


@pytest.mark.parametrize("change", ["nan", "order", "length", "bounds", "late", "text"])
def test_settle_rejects(change):
    times, values = approach()
    low, high, start = 0.48, 0.52, 0.0
    if change == "nan":
        values = np.append(values[:-1], np.nan)
    elif change == "order":
        times = times[::-1]
    elif change == "length":
        values = values[:-1]
    elif change == "bounds":
        low, high = high, low
    elif change == "late":
        start = times[-1] + NS
    elif change == "text":
        values = ["settled"] * times.size
    with pytest.raises(MeasureError):
        measure.settle_within(times, values, low, high, start)


@pytest.mark.parametrize("order", [("duty", "spacing"), ("spacing", "duty")])
def test_latest_settle_either_order(order):
    duty = (*approach(tau=100 * NS), 0.48, 0.52)
    times, values = approach(tau=300 * NS, first=170.0, final=180.0)
    traces = {"duty": duty, "spacing": (times, values, 178.0, 182.0)}
    name, time = measure.latest_settle({key: traces[key] for key in order}, 0.0)
    assert name == "spacing"
    assert time == pytest.approx(np.ceil(300 * np.log(5)) * NS, abs=1e-15)


@pytest.mark.parametrize("traces", [{}, [approach()], {"duty": approach()}, {"duty": "garbled"}])
def test_latest_settle_rejects(traces):
    with pytest.raises(MeasureError):
        measure.latest_settle(traces, 0.0)


# ---------------------------------------------------------------------------
# duty_shift
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("before, after", [(0.500, 0.503), (0.503, 0.500)])
def test_duty_shift_both_ways(before, after):
    assert measure.duty_shift(before, after) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("before, after", [(np.nan, 0.5), (0.5, 1.2), (0.0, 0.5), ("x", 0.5), (0.5, None)])
def test_duty_shift_rejects(before, after):
    with pytest.raises(MeasureError):
        measure.duty_shift(before, after)


# ---------------------------------------------------------------------------
# Captured waveform as harmonics
# ---------------------------------------------------------------------------
def smooth(time, period=PERIOD):
    phase = 2 * np.pi * time / period
    return LEVEL + 0.8 * np.sin(phase) + 0.1 * np.cos(3 * phase - 1.0)


def test_harmonics_rebuild_the_wave():
    time = np.linspace(0, 40 * PERIOD, 40 * 200 + 1)
    rises = measure.last_cycles(time, smooth(time), LEVEL, 4)
    period, mean, amplitudes, phases = outputs.harmonics(time, smooth(time), rises, count=6)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert mean == pytest.approx(LEVEL, abs=1e-4)
    assert amplitudes[:3] == pytest.approx([0.8, 0.0, 0.1], abs=2e-3)
    start = measure.crossings(time, smooth(time), LEVEL, "rise")[-5]
    later = np.linspace(0, 3 * PERIOD, 301)
    rebuilt = outputs.series(later, period, mean, amplitudes, phases)
    assert rebuilt == pytest.approx(smooth(later + start), abs=2e-3)


def test_harmonics_too_few_for_sharp_edges():
    time, wave = sampled(corners([0.5] * 24), stop=DELAY + 23.5 * PERIOD)
    rises = measure.last_cycles(time, wave, LEVEL, 4)
    with pytest.raises(MeasureError, match="miss"):
        outputs.harmonics(time, wave, rises, count=3)


@pytest.mark.parametrize("rises", [[DELAY], [DELAY + PERIOD, DELAY], [DELAY, 40 * PERIOD], [np.nan, DELAY]])
def test_harmonics_reject_cycles(rises):
    time, wave = sampled(corners([0.5] * 24), stop=DELAY + 23.5 * PERIOD)
    with pytest.raises(MeasureError):
        outputs.harmonics(time, wave, np.array(rises))


def test_harmonic_sources_phase_and_count():
    lines = outputs.harmonic_sources("src", PERIOD, 0.9, np.array([0.8, 0.1]), np.array([0.0, -np.pi / 2])).splitlines()
    assert len(lines) == 3
    assert lines[0].split()[1:3] == ["src", "h1"] and lines[0].endswith(" 90.00000)")
    assert lines[1].endswith(" 0.00000)") and f"{2 / PERIOD:.9e}" in lines[1]
    assert lines[2].split()[1:] == ["h2", "0", "0.900000"]


# ---------------------------------------------------------------------------
# Corrector time constant
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("final", [0.70, 1.10])
def test_time_constant_either_direction(final):
    time = np.linspace(0, 3e-6, 3001)
    start = 0.1e-6
    held = np.where(time < start, 0.9, final + (0.9 - final) * np.exp(-(time - start) / 0.4e-6))
    instants = np.arange(0, 3e-6, 1 * NS)
    assert outputs.time_constant(time, held, instants, start) == pytest.approx(0.4e-6, abs=2 * NS)


def test_time_constant_needs_a_change():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="too little"):
        outputs.time_constant(time, np.full(time.size, 0.9), time, 0.1e-6)


# ---------------------------------------------------------------------------
# Figures of a settling run
# ---------------------------------------------------------------------------
def settling(cycles=3000, tau=300 * NS, drift=0.0):
    """fout_p settling from duty 0.53 on a 1 ns cycle, fout_n its complement."""
    k = np.arange(cycles)
    duties = 0.5 + 0.03 * np.exp(-k / (tau / NS)) + drift * k / cycles
    time, fout_p = sampled(corners(duties, delay=0.0, period=NS), stop=(cycles - 0.5) * NS, step=NS)
    held = 1.0 - 0.05 * np.exp(-time / tau)
    return time, {"fout_p": fout_p, "fout_n": VDD - fout_p, "held": held}


def test_settling_figures_known():
    time, waves = settling()
    found = outputs.settling_figures(time, waves, VDD, 0.0)
    assert found["settled_by"] == "spacing_deg"
    assert found["settle_us"] == pytest.approx(506e-3, abs=1e-9)
    assert found["time_constant_us"] == pytest.approx(0.3, abs=2e-3)
    assert found["duty_p"] == pytest.approx(0.5, abs=1e-5)
    assert found["duty_n"] == pytest.approx(0.5, abs=1e-5)
    assert found["spacing_deg"] == pytest.approx(180.0, abs=2e-3)
    assert abs(found["duty_p_drift"]) < 1e-4 and abs(found["spacing_deg_drift"]) < 0.03
    assert found["held_v"] == pytest.approx(1.0, abs=1e-5)


def test_settling_figures_drift():
    time, waves = settling(tau=100 * NS, drift=3e-3)
    found = outputs.settling_figures(time, waves, VDD, 0.0)
    span = outputs.TIME_CONSTANT / NS
    assert found["duty_p_drift"] == pytest.approx(3e-3 * span / 3000, rel=0.02)
    assert found["spacing_deg_drift"] == pytest.approx(360 * 3e-3 * span / 3000, rel=0.02)


def test_settling_figures_too_short():
    time, waves = settling(cycles=int(1.4 * outputs.TIME_CONSTANT / NS), tau=50 * NS)
    with pytest.raises(MeasureError, match="shorter"):
        outputs.settling_figures(time, waves, VDD, 0.0)


# ---------------------------------------------------------------------------
# Figures of a whole-path run
# ---------------------------------------------------------------------------
def read_case(name):
    return measure.read_wrdata(CASES / name, outputs.WHOLE_NAMES)


def test_whole_figures_known_run():
    time, waves = read_case("outputs_whole.txt")
    found = outputs.whole_figures(time, waves, VDD)
    assert found["point_ghz"] == pytest.approx(1.2, rel=1e-6)
    assert found["duty_p"] == pytest.approx(0.49, abs=1e-6)
    assert found["duty_n"] == pytest.approx(0.51, abs=1e-6)
    assert found["spacing_deg"] == pytest.approx(181.0, abs=1e-4)
    assert found["swing_p"] == pytest.approx(1.76 / 1.8, abs=1e-6)
    assert found["swing_n"] == pytest.approx(1.74 / 1.8, abs=1e-6)
    assert 0.9 < found["corrector_v"] < 0.902


@pytest.mark.parametrize("name", ["outputs_whole_nan.txt", "outputs_whole_cut.txt"])
def test_whole_figures_broken_runs(name):
    with pytest.raises(MeasureError):
        outputs.whole_figures(*read_case(name), VDD)


def test_whole_figures_missing_wave():
    time, waves = read_case("outputs_whole.txt")
    del waves["fout_n"]
    with pytest.raises(MeasureError, match="fout_n"):
        outputs.whole_figures(time, waves, VDD)


# ---------------------------------------------------------------------------
# Standby and wake
# ---------------------------------------------------------------------------
def standby(before=(0.500, 0.500), after=(0.503, 0.498), running=False):
    """Outputs into standby (en falling at sleep) and out of it."""
    sleep = DELAY + 20 * PERIOD
    into = [corners([duty] * (30 if running else 20)) for duty in before]
    time, p, n = sampled(*into, (np.array([sleep]), np.zeros(1)), stop=sleep + 4 * NS)[:3]
    later, p_after, n_after = pair(*after)
    return time, {"fout_p": p, "fout_n": n}, later, {"fout_p": p_after, "fout_n": n_after}, sleep


def test_hold_figures_known():
    time, before, later, after, sleep = standby()
    found = outputs.hold_figures(time, before, later, after, VDD, sleep)
    assert found["fout_p"] == pytest.approx((0.500, 0.503, 0.3), abs=1e-6)
    assert found["fout_n"] == pytest.approx((0.500, 0.498, 0.2), abs=1e-6)


def test_hold_figures_output_running_in_standby():
    with pytest.raises(MeasureError, match="en falls"):
        outputs.hold_figures(*standby(running=True)[:4], VDD, standby()[4])


def test_hold_figures_short_runs():
    time, before, later, after, sleep = standby()
    with pytest.raises(MeasureError):
        outputs.hold_figures(time, before, later, after, VDD, time[0] - NS)
    keep = later < DELAY + 8 * PERIOD
    with pytest.raises(MeasureError):
        outputs.hold_figures(time, before, later[keep], {key: wave[keep] for key, wave in after.items()}, VDD, sleep)


# ---------------------------------------------------------------------------
# Lock points
# ---------------------------------------------------------------------------
class Ring:
    """Trials answered from a band and fine-input curve, counting the runs."""

    def __init__(self, slope=0.45):
        self.corner = SimpleNamespace(vdd=VDD)
        self.done = {}
        self.runs = 0
        self.slope = slope

    def frequency(self, band, control):
        return (0.62e9 + 0.032e9 * band) * (1 + self.slope * (control - 0.85) - 0.1 * (control - 0.85) ** 2)

    def run(self, wanted, settle=outputs.RING_SETTLE):
        if any((*key, settle) not in self.done for key in wanted):
            self.runs += 1
        for band, control in wanted:
            self.done.setdefault((band, control, settle), outputs.Trial(band, control, self.frequency(band, control)))
        return [self.done[(*key, settle)] for key in wanted]


def test_lock_points_band_as_the_calibration_and_fine_input():
    ring = Ring()
    found, failed = outputs.lock_points(ring, ["low", "high"])
    assert not failed
    middle = round(outputs.PRESET["mid"] * VDD, 6)
    for name, divide in outputs.POINTS_DIVIDE.items():
        point, trial = found[name]
        assert point.band == loop.search_band(lambda band: ring.frequency(band, middle), divide)
        assert trial.frequency == pytest.approx(divide * 50e6, rel=outputs.TOLERANCE)
    assert found["low"][0].band != found["high"][0].band
    assert ring.runs <= 11


def test_lock_points_falling_gain_fails():
    found, failed = outputs.lock_points(Ring(slope=-0.45), ["low", "high"])
    assert not found
    assert "falls" in failed["low"] and "falls" in failed["high"]


def test_lock_points_stopped_output_fails_its_point_alone():
    ring = Ring()
    running = Ring.frequency

    def stopping(band, control):
        frequency = running(ring, band, control)
        return frequency if frequency > 0.85e9 else 0.0

    ring.frequency = stopping
    found, failed = outputs.lock_points(ring, ["low", "high"])
    assert list(found) == ["high"] and "stops" in failed["low"]


# ---------------------------------------------------------------------------
# Nets handed from run to run
# ---------------------------------------------------------------------------
def test_inner_nets_of_two_levels():
    text = (CASES / "outputs_nets.spice").read_text()
    assert outputs.inner_nets(text, "leaf", "x1.") == ["x1.hold", "x1.mid"]
    assert outputs.inner_nets(text, "pair", "xp.") == ["xp.link", "xp.xa.hold", "xp.xa.mid", "xp.xb.hold", "xp.xb.mid"]


def test_inner_nets_reject():
    text = (CASES / "outputs_nets.spice").read_text()
    with pytest.raises(outputs.OutputsError, match="xa"):
        outputs.inner_nets(text, "broken")
    with pytest.raises(loop.LoopError):
        outputs.inner_nets(text, "absent")


def test_initial_lines():
    lines = outputs.initial({f"n{index}": index / 10 for index in range(6)}).splitlines()
    assert lines == [".ic v(n0)=0.000000 v(n1)=0.100000 v(n2)=0.200000 v(n3)=0.300000",
                     "+ v(n4)=0.400000 v(n5)=0.500000"]


# ---------------------------------------------------------------------------
# Bias current handed to the settling run
# ---------------------------------------------------------------------------
def drawn(level=4.8e-6, ripple=0.6e-6, cycles=6):
    """A current of mean level with a cycle of ripple, and its rising instants."""
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    current = level + ripple * np.sin(2 * np.pi * time / PERIOD) + 0.2 * ripple * np.cos(6 * np.pi * time / PERIOD)
    return time, current, PERIOD * np.arange(1, cycles)


def test_bias_current_known():
    time, current, rises = drawn()
    assert outputs.bias_current(time, current, rises) == pytest.approx(4.8e-6, rel=1e-4)


def test_bias_current_factor_of_two():
    time, current, rises = drawn()
    assert outputs.bias_current(time, 2 * current, rises) == pytest.approx(9.6e-6, rel=1e-4)


@pytest.mark.parametrize("change", ["negative", "zero", "nan", "swapped", "outside", "text", "missing"])
def test_bias_current_rejects(change):
    time, current, rises = drawn()
    if change == "negative":
        current = -current
    elif change == "zero":
        current = np.zeros(time.size)
    elif change == "nan":
        current = current.copy()
        current[time.size // 2] = np.nan
    elif change == "swapped":
        rises = rises[::-1]
    elif change == "outside":
        rises = rises + 2 * PERIOD
    elif change == "text":
        current = ["4.8u"] * time.size
    elif change == "missing":
        current = None
    with pytest.raises(MeasureError):
        outputs.bias_current(time, current, rises)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
DECK_CORNER = SimpleNamespace(vdd=VDD, includes=lambda *paths: "* includes")


def test_search_trials_carry_outbuf_alone():
    trial = outputs.Trial(20, 0.85)
    deck = outputs.trial_deck(DECK_CORNER, Path("trials"), [trial], 40e-9, 12e-12, path=False)
    assert "\nxbuf " in deck and "\nxout " not in deck and "\nvdcc " not in deck
    assert "wrdata trials/trial0.txt v(fout_p)\n" in deck
    assert "save v(fout_p)\n" in deck
    assert "alter vb4 dc=1.8" in deck and "alter vb0 dc=0" in deck


def test_fine_trials_probe_the_bias_current(monkeypatch):
    monkeypatch.setattr(outputs, "oscillator_nets", lambda corner: ["osc", "ib_dcc"])
    trial = outputs.Trial(9, 0.9)
    deck = outputs.trial_deck(DECK_CORNER, Path("trials"), [trial], 70e-9, 12e-12)
    assert "\nxout      VDD 0 en preset osc ib_path " in deck and "\nvdcc      ib_dcc   ib_path 0" in deck
    assert "wrdata trials/trial0.txt v(fout_p) v(fout_n) i(vtap) i(vdcc) v(osc) v(ib_dcc)\n" in deck
    assert outputs.trial_names(DECK_CORNER) == ["fout_p", "fout_n", "tap_current", "bias_current", "osc", "ib_dcc"]


def test_settle_deck_drives_the_bias_current():
    wave = (PERIOD, 0.9, np.array([0.8]), np.array([0.0]))
    deck = outputs.settle_deck(DECK_CORNER, wave, 4.76e-6, {"xout.xdcc.fp": 0.89}, 3.8e-6, 16e-12, Path("s.txt"),
                               3.7e-6, ["xout.corr", "fdiv"])
    assert "\nidcc      VDD      ib_dcc 4.760000e-06" in deck and "xbias" not in deck
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    assert "v(xout.corr)" in saved and "v(fdiv)" in saved and "v(fout_p)" in saved
    assert "meas tran snap1 find v(fdiv) at=3.700000000e-06" in deck
