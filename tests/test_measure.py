# ---------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

PERIOD    = 1e-9
REFERENCE = 20e-9
PS        = 1e-12


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------
def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(2 * stop / step)) * step
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    return grid[grid <= stop]


def square(period, stop, edge=20e-12, delay=0.2e-9, high=1.8):
    """Trapezoid wave, 50 % duty, on an uneven grid that holds every corner."""
    corners, levels = [0.0], [0.0]
    for start in np.arange(0.0, stop, period):
        for time, level in ((delay, 0.0), (delay + edge, high),
                            (delay + period / 2, high), (delay + period / 2 + edge, 0.0)):
            corners.append(start + time)
            levels.append(level)
    grid = np.union1d(uneven_grid(stop, period / 23), corners)
    grid = grid[grid <= stop]
    return grid, np.interp(grid, corners, levels)


def pulse_current():
    """-10 mA trapezoid from 2.0 ns to 5.1 ns, crowded samples inside the pulse."""
    corners = [0.0, 2.0e-9, 2.1e-9, 5.0e-9, 5.1e-9, 10e-9]
    levels = [0.0, 0.0, -10e-3, -10e-3, 0.0, 0.0]
    grid = np.union1d(np.union1d(np.linspace(0, 10e-9, 11), np.linspace(2e-9, 5.1e-9, 200)), corners)
    return grid, np.interp(grid, corners, levels)


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------
TIME = np.array([0.0, 1.0e-10, 2.5e-10, 4.0e-10, 4.5e-10, 7.0e-10])
VCO  = np.array([0.0, 0.45, 1.35, 1.8, 1.62, 0.18])
IDD  = np.array([-1.0e-3, -2.5e-3, -8.0e-3, -4.0e-3, -3.0e-3, -1.5e-3])


@pytest.mark.parametrize("name", ["wrdata_paired.txt", "wrdata_single.txt"])
def test_read_wrdata_layouts(name):
    time, vectors = measure.read_wrdata(CASES / name, ["v(vco)", "i(vdd)"])
    assert list(vectors) == ["v(vco)", "i(vdd)"]
    assert time == pytest.approx(TIME, rel=0, abs=1e-20)
    assert vectors["v(vco)"] == pytest.approx(VCO, rel=0, abs=1e-12)
    assert vectors["i(vdd)"] == pytest.approx(IDD, rel=0, abs=1e-15)


@pytest.mark.parametrize("name, names", [
    ("wrdata_truncated.txt", ["v(vco)", "i(vdd)"]),
    ("wrdata_text.txt", ["v(vco)", "i(vdd)"]),
    ("wrdata_nan.txt", ["v(vco)", "i(vdd)"]),
    ("wrdata_scales.txt", ["v(vco)", "i(vdd)"]),
    ("wrdata_empty.txt", ["v(vco)", "i(vdd)"]),
    ("wrdata_missing.txt", ["v(vco)", "i(vdd)"]),
    ("wrdata_paired.txt", ["v(vco)", "i(vdd)", "v(ref)", "v(div)"]),
    ("wrdata_paired.txt", ["v(vco)", "i(vdd)", "v(ref)"]),
    ("wrdata_single.txt", ["v(vco)"]),
    ("wrdata_paired.txt", []),
    ("wrdata_paired.txt", "v(vco)"),
    ("wrdata_paired.txt", None),
    ("wrdata_paired.txt", ["v(vco)", "v(vco)"]),
])
def test_read_wrdata_rejects(name, names):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, names)


# ---------------------------------------------------------------------------
# crossings and frequency
# ---------------------------------------------------------------------------
def test_crossings_interpolate_on_uneven_steps():
    time = [0.0, 1e-9, 4e-9, 5e-9]
    values = [0.0, 0.3, 1.8, 0.0]
    assert measure.crossings(time, values, 0.9, "rise") == pytest.approx(np.array([2.2e-9]), rel=1e-12, abs=0)
    assert measure.crossings(time, values, 0.9, "fall") == pytest.approx(np.array([4.5e-9]), rel=1e-12, abs=0)


def test_crossings_square_rise_and_fall():
    time, values = square(PERIOD, 10e-9)
    rise = measure.crossings(time, values, 0.9, "rise")
    fall = measure.crossings(time, values, 0.9, "fall")
    expected = np.arange(10) * PERIOD + 0.21e-9
    assert rise == pytest.approx(expected, rel=0, abs=1e-18)
    assert fall == pytest.approx(expected + PERIOD / 2, rel=0, abs=1e-18)
    assert fall - rise == pytest.approx(np.full(10, PERIOD / 2), rel=0, abs=1e-18)


def test_frequency_sine_uneven_grid():
    time = uneven_grid(40e-9, PERIOD / 20)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD)
    assert measure.frequency(time, values, 0.9, 5e-9) == pytest.approx(1e9, rel=1e-3)


def test_frequency_square_uneven_grid():
    time, values = square(PERIOD, 40e-9)
    assert measure.frequency(time, values, 0.9, 5e-9) == pytest.approx(1e9, rel=1e-3)


def test_frequency_counts_from_start():
    slow_time, slow = square(2 * PERIOD, 20e-9)
    fast_time, fast = square(PERIOD, 20e-9)
    time = np.concatenate((slow_time, 20e-9 + fast_time[1:]))
    values = np.concatenate((slow, fast[1:]))
    assert measure.frequency(time, values, 0.9, 20e-9) == pytest.approx(1e9, rel=1e-3)
    assert measure.frequency(time, values, 0.9, 0.0) < 0.8e9


def test_frequency_needs_four_crossings():
    time, values = square(PERIOD, 3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, values, 0.9, 0.0)


# ---------------------------------------------------------------------------
# band_overlap
# ---------------------------------------------------------------------------
def test_band_overlap_half():
    assert measure.band_overlap([1.0e9, 1.5e9, 2.0e9], [2.0e9, 2.5e9, 3.0e9]) == pytest.approx([0.5, 0.5])


def test_band_overlap_uses_wider_band():
    assert measure.band_overlap([1.0e9, 1.5e9], [2.0e9, 3.5e9]) == pytest.approx([0.25])


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap([1.0e9, 2.2e9], [2.0e9, 3.2e9]) == pytest.approx([-0.2])


@pytest.mark.parametrize("low, high, shares", [
    ([1.0, 1.8, 2.3, 2.8], [2.0, 2.8, 3.3, 3.8], [0.2, 0.5, 0.5]),
    ([1.0, 1.5, 2.0, 2.8], [2.0, 2.5, 3.0, 3.8], [0.5, 0.5, 0.2]),
])
def test_band_overlap_worst_pair_first_and_last(low, high, shares):
    result = measure.band_overlap(low, high)
    assert result == pytest.approx(shares)
    assert min(result) == pytest.approx(0.2)


def test_band_overlap_backward_step_is_a_gap():
    assert measure.band_overlap([2.0, 1.5, 1.0], [3.0, 2.5, 2.0]) == pytest.approx([-0.5, -0.5])
    assert measure.band_overlap([1.0, 2.0, 1.2], [2.0, 3.0, 2.2]) == pytest.approx([0.0, -0.8])
    assert measure.band_overlap([1.0, 1.0], [2.0, 2.5]) == pytest.approx([0.0])


def test_band_overlap_band_back_at_band_zero():
    low = [0.41e9 + 47e6 * code for code in range(32)]
    high = [frequency + 0.2e9 for frequency in low]
    low[16], high[16] = low[0], high[0]
    shares = measure.band_overlap(low, high)
    assert shares[15] == pytest.approx(-15 * 47e6 / 0.2e9)
    assert shares[16] == pytest.approx((0.2e9 - 17 * 47e6) / 0.2e9)
    assert min(shares) == shares[15]


@pytest.mark.parametrize("low, high", [
    ([1.0, 1.5], [2.0, 1.5]),
    ([1.0, 1.5], [0.5, 2.5]),
    ([1.0], [2.0]),
    ([], []),
    ([1.0, 1.5, 2.0], [2.0, 2.5]),
    ([1.0, np.nan], [2.0, 2.5]),
    ([-1.0, 1.5], [2.0, 2.5]),
    (["1.0", "fast"], [2.0, 2.5]),
    (None, [2.0, 2.5]),
])
def test_band_overlap_rejects(low, high):
    with pytest.raises(MeasureError):
        measure.band_overlap(low, high)


# ---------------------------------------------------------------------------
# phase_errors and hold_error
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [30 * PS, -30 * PS])
def test_phase_errors_sign(delay):
    reference = np.arange(20) * REFERENCE + 1e-9
    times, errors = measure.phase_errors(reference, reference + delay)
    assert times == pytest.approx(reference, rel=0, abs=1e-18)
    assert errors == pytest.approx(np.full(20, delay), rel=0, abs=1e-16)


def test_phase_errors_pick_nearest_edge():
    reference = np.arange(6) * REFERENCE
    offsets = np.array([30, -20, 5, -45, 0, 12]) * PS
    divided = np.sort(np.concatenate((reference + offsets, [-8e-9, 5 * REFERENCE + 9e-9])))
    times, errors = measure.phase_errors(reference, divided)
    assert errors == pytest.approx(offsets, rel=0, abs=1e-16)


@pytest.mark.parametrize("reference, divided", [
    (np.arange(10) * REFERENCE, [0.0]),
    (np.arange(10) * REFERENCE, np.arange(10) * REFERENCE + 11e-9),
    ([], [0.0]),
    (np.arange(10) * REFERENCE, []),
    ([0.0], [0.0]),
    ([0.0, REFERENCE, np.nan], [0.0, REFERENCE]),
    ([0.0, 2 * REFERENCE, REFERENCE], [0.0, REFERENCE]),
    ([0.0, REFERENCE], ["early", REFERENCE]),
    (None, [0.0]),
])
def test_phase_errors_reject(reference, divided):
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, divided)


@pytest.mark.parametrize("errors", [
    [999, 10, -50, 20, 0, 5, -5, 1, 2],
    [999, 2, 1, -5, 5, 0, 20, -50, 10],
])
def test_hold_error_picks_largest(errors):
    assert measure.hold_error(np.array(errors) * PS) == pytest.approx(50 * PS, rel=1e-12, abs=0)


def test_hold_error_window():
    assert measure.hold_error([80, 10, 30], cycles=2) == 30
    assert measure.hold_error([10, 80, 30], cycles=2) == 80


@pytest.mark.parametrize("errors, cycles", [
    ([1.0] * 7, 8),
    ([], 8),
    ([1.0, np.nan, 1.0], 2),
    ([1.0, "late"], 2),
    ([1.0, 2.0], 0),
    ([1.0, 2.0], 1.5),
    (None, 8),
])
def test_hold_error_rejects(errors, cycles):
    with pytest.raises(MeasureError):
        measure.hold_error(errors, cycles)


# ---------------------------------------------------------------------------
# settling_time
# ---------------------------------------------------------------------------
def decaying_errors():
    cycles = np.arange(30)
    times = cycles * REFERENCE
    errors = 1000 * PS * np.exp(-cycles / 5) * (-1.0) ** cycles
    return times, errors


def test_settling_time_decay():
    # 1000 ps * exp(-k/5) falls within 100 ps from k = 12 on.
    times, errors = decaying_errors()
    assert measure.settling_time(times, errors, 100 * PS, REFERENCE) == pytest.approx(11 * REFERENCE, rel=1e-9, abs=0)


def test_settling_time_counts_last_violation():
    times, errors = decaying_errors()
    errors[20] = -150 * PS
    assert measure.settling_time(times, errors, 100 * PS, 0.0) == pytest.approx(21 * REFERENCE, rel=1e-9, abs=0)


def test_settling_time_ignores_entries_before_start():
    times, errors = decaying_errors()
    assert measure.settling_time(times, errors, 100 * PS, 15 * REFERENCE) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("change", ["unsettled", "empty", "nan", "length", "order", "bound", "late"])
def test_settling_time_rejects(change):
    times, errors = decaying_errors()
    bound, start = 100 * PS, 0.0
    if change == "unsettled":
        errors[-1] = 101 * PS
    elif change == "empty":
        times, errors = [], []
    elif change == "nan":
        errors[3] = np.nan
    elif change == "length":
        errors = errors[:-1]
    elif change == "order":
        times[[4, 5]] = times[[5, 4]]
    elif change == "bound":
        bound = 0.0
    elif change == "late":
        start = times[-1] + REFERENCE
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, bound, start)


# ---------------------------------------------------------------------------
# pushing
# ---------------------------------------------------------------------------
def test_pushing_known_value_and_sign():
    # 0.4 % frequency step over a 2 % supply step around 1.8 V
    assert measure.pushing(0.998e9, 1.002e9, 1.782, 1.818) == pytest.approx(0.2, rel=1e-9)
    assert measure.pushing(1.002e9, 0.998e9, 1.782, 1.818) == pytest.approx(-0.2, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (1e9, 1.002e9, 1.8, 1.8),
    (0.0, 1.002e9, 1.782, 1.818),
    (1e9, 1.002e9, -1.782, 1.818),
    (np.nan, 1.002e9, 1.782, 1.818),
    (1e9, "fast", 1.782, 1.818),
    (1e9, None, 1.782, 1.818),
])
def test_pushing_rejects(arguments):
    with pytest.raises(MeasureError):
        measure.pushing(*arguments)


# ---------------------------------------------------------------------------
# average_power
# ---------------------------------------------------------------------------
def test_average_power_pulse():
    # 1.8 V * 10 mA * 3.0 ns of equivalent pulse width over a 10 ns window
    time, current = pulse_current()
    assert measure.average_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(5.4e-3, rel=1e-9, abs=0)


def test_average_power_window_between_samples():
    time, current = pulse_current()
    assert measure.average_power(time, current, 1.8, 3.03e-9, 4.01e-9) == pytest.approx(18e-3, rel=1e-9, abs=0)
    assert measure.average_power(time, current, 1.8, 1.05e-9, 5.05e-9) == pytest.approx(
        1.8 * 10e-3 * (2.95e-9 + 0.05e-9 * 0.75) / 4e-9, rel=1e-9, abs=0)


def test_average_power_supply_waveform():
    # Supply ramps from 1.7 V to 1.9 V over 10 ns, so it averages 1.77 V over the window.
    time, current = pulse_current()
    supply = 1.7 + 0.2 * time / 10e-9
    assert measure.average_power(time, current, supply, 2.5e-9, 4.5e-9) == pytest.approx(17.7e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    "reversed", "before", "after", "empty", "backwards", "nan", "length", "order", "samples", "supply",
])
def test_average_power_rejects(change):
    time, current = pulse_current()
    supply, start, stop = 1.8, 0.0, 10e-9
    if change == "reversed":
        current = -current
    elif change == "before":
        start = -1e-9
    elif change == "after":
        stop = 11e-9
    elif change == "empty":
        stop = start
    elif change == "backwards":
        start, stop = stop, start
    elif change == "nan":
        current[40] = np.nan
    elif change == "length":
        current = current[:-1]
    elif change == "order":
        time[[40, 41]] = time[[41, 40]]
    elif change == "samples":
        time, current = [], []
    elif change == "supply":
        supply = np.full(time.size - 1, 1.8)
    with pytest.raises(MeasureError):
        measure.average_power(time, current, supply, start, stop)


# ---------------------------------------------------------------------------
# Waveform input checks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_crossings_rejects_edge(edge):
    time, values = square(PERIOD, 5e-9)
    with pytest.raises(MeasureError):
        measure.crossings(time, values, 0.9, edge)


@pytest.mark.parametrize("time, values, level", [
    ([], [], 0.9),
    ([0.0], [1.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.9),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.9),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan),
    ([0.0, 1.0, 2.0], ["low", "high", "low"], 0.9),
    (None, [0.0, 1.0], 0.9),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], 0.9),
])
def test_crossings_and_frequency_reject_waveform(time, values, level):
    with pytest.raises(MeasureError):
        measure.crossings(time, values, level, "rise")
    with pytest.raises(MeasureError):
        measure.frequency(time, values, level, 0.0)


def test_frequency_rejects_start():
    time, values = square(PERIOD, 10e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, values, 0.9, np.nan)
    with pytest.raises(MeasureError):
        measure.frequency(time, values, 0.9, 8e-9)


# ---------------------------------------------------------------------------
# tuning_gain and pump_trim
# ---------------------------------------------------------------------------
def test_tuning_gain_known_answer_and_order():
    assert measure.tuning_gain(1.00e9, 1.14e9, 0.5, 1.2) == pytest.approx(200e6)
    assert measure.tuning_gain(1.14e9, 1.00e9, 1.2, 0.5) == pytest.approx(200e6)
    assert measure.tuning_gain(1.14e9, 1.00e9, 0.5, 1.2) == pytest.approx(-200e6)


@pytest.mark.parametrize("arguments", [
    (1.0e9, 1.1e9, 0.8, 0.8),
    (0.0, 1.1e9, 0.5, 1.2),
    (np.nan, 1.1e9, 0.5, 1.2),
    ("fast", 1.1e9, 0.5, 1.2),
    (None, 1.1e9, 0.5, 1.2),
])
def test_tuning_gain_rejects(arguments):
    with pytest.raises(MeasureError):
        measure.tuning_gain(*arguments)


@pytest.mark.parametrize("gain, divide, trim", [
    (140e6, 20, 10),
    (200e6, 20, 5),
    (200e6, 24, 7),
    (280e6, 20, 1),
    (70e6, 20, 28),
    (50e6, 24, 31),
    (1e9, 16, 0),
])
def test_pump_trim_follows_divide_over_gain(gain, divide, trim):
    assert measure.pump_trim(gain, divide) == trim


@pytest.mark.parametrize("gain, divide", [(-140e6, 20), (0.0, 20), (140e6, 0), (np.nan, 20), ("x", 20)])
def test_pump_trim_rejects(gain, divide):
    with pytest.raises(MeasureError):
        measure.pump_trim(gain, divide)


# ---------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------
SPUR_RATE  = 50e6
SPUR_GAIN  = 300e6


def control_ripple(amplitude, slope=0.0, harmonic=0.0, periods=10):
    period = 1 / SPUR_RATE
    time = uneven_grid(periods * period, period / 200)
    vctrl = 0.8 + slope * time + amplitude * np.sin(2 * np.pi * SPUR_RATE * time + 0.7)
    vctrl += harmonic * np.sin(4 * np.pi * SPUR_RATE * time)
    edges = np.arange(1, periods) * period + 0.3e-9
    return time, vctrl, edges


def test_reference_spur_known_answer():
    # 1 mV at 300 MHz/V: index 6e-3, sidebands at 20 log10(3e-3)
    time, vctrl, edges = control_ripple(1e-3)
    spur = measure.reference_spur(time, vctrl, edges, SPUR_GAIN, SPUR_RATE)
    assert spur == pytest.approx(20 * np.log10(3e-3), abs=0.1)


def test_reference_spur_doubles_with_ripple_and_gain():
    time, vctrl, edges = control_ripple(1e-3)
    single = measure.reference_spur(time, vctrl, edges, SPUR_GAIN, SPUR_RATE)
    time, doubled, edges = control_ripple(2e-3)
    assert measure.reference_spur(time, doubled, edges, SPUR_GAIN, SPUR_RATE) - single == pytest.approx(6.02, abs=0.1)
    assert measure.reference_spur(time, vctrl, edges, SPUR_GAIN / 2, SPUR_RATE) - single == pytest.approx(-6.02, abs=0.1)


def test_reference_spur_ignores_trend_and_harmonic():
    time, vctrl, edges = control_ripple(1e-3, slope=2e5, harmonic=3e-3)
    spur = measure.reference_spur(time, vctrl, edges, SPUR_GAIN, SPUR_RATE)
    assert spur == pytest.approx(20 * np.log10(3e-3), abs=0.2)


@pytest.mark.parametrize("change", ["empty", "nan", "short", "gain", "rate", "periods", "flat", "wrong_rate"])
def test_reference_spur_rejects(change):
    time, vctrl, edges = control_ripple(1e-3)
    gain, rate, periods = SPUR_GAIN, SPUR_RATE, 4
    if change == "empty":
        vctrl = []
    elif change == "nan":
        vctrl[40] = np.nan
    elif change == "short":
        edges = edges[:3]
    elif change == "gain":
        gain = -SPUR_GAIN
    elif change == "rate":
        rate = "fifty"
    elif change == "periods":
        periods = 0
    elif change == "flat":
        vctrl = np.full(time.size, 0.8)
    elif change == "wrong_rate":
        rate = 2 * SPUR_RATE
    with pytest.raises(MeasureError):
        measure.reference_spur(time, vctrl, edges, gain, rate, periods)


def test_reference_spur_pulse_train():
    # 10 mV pulses a tenth of a period wide on a ramp: fundamental 2 h / pi sin(pi / 10)
    period = 1 / SPUR_RATE
    time = uneven_grid(10 * period, period / 400)
    vctrl = 0.8 + 1e5 * time + 10e-3 * ((time % period) < period / 10)
    edges = np.arange(1, 10) * period
    amplitude = 2 * 10e-3 / np.pi * np.sin(np.pi / 10)
    expected = 20 * np.log10(SPUR_GAIN * amplitude / SPUR_RATE / 2)
    assert measure.reference_spur(time, vctrl, edges, SPUR_GAIN, SPUR_RATE) == pytest.approx(expected, abs=0.2)
