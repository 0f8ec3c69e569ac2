# ---------------------------------------------------------------------------
# test_model.py   loop gain, lock time and block fits
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
LoopError = loopgain.LoopError

# plan values of the loop
PUMP       = 70e-6
RESISTANCE = 26.5e3
C1         = 14.5e-12
C2         = 0.29e-12
GAIN       = 150e6
DIVIDE     = 20


def type_two(pump=PUMP, gain=GAIN):
    """Crossover (Hz) and margin (degrees) of R C1 alone, no C2, pole or delay."""
    a = pump * gain / (DIVIDE * C1)
    rc = RESISTANCE * C1
    omega = np.sqrt((a ** 2 * rc ** 2 + np.sqrt(a ** 4 * rc ** 4 + 4 * a ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * rc))


def type_two_step_error(zeta, omega, times):
    """Step error of the continuous loop L = (2 zeta w s + w^2) / s^2, that is s / (s^2 + 2 zeta w s + w^2)."""
    damped = omega * np.sqrt(1 - zeta ** 2)
    return np.exp(-zeta * omega * times) * (np.cos(damped * times)
                                            - zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * times))


def type_two_values(zeta, omega, period, c1=10e-12):
    """Loop-gain arguments that give that continuous loop, no C2, pole or delay."""
    resistance = 2 * zeta / omega / c1
    pump = omega ** 2 * DIVIDE * c1 / GAIN
    return pump, resistance, c1, 1e-18, GAIN, DIVIDE, 1e15, period, 0.0


# ---------------------------------------------------------------------------
# Windows of a waveform
# ---------------------------------------------------------------------------
def geometric_edges(final, start_ratio, decay, periods=20):
    frequencies = final * (1 + (start_ratio - 1) * decay ** np.arange(periods))
    return np.concatenate(([0.0], np.cumsum(1 / frequencies)))


def test_settled_frequency_extrapolates_a_geometric_approach():
    edges = geometric_edges(1.2e9, 1.2, 0.8)
    assert loopgain.settled_frequency(edges, 0.0) == pytest.approx(1.2e9, rel=2e-3)


def test_settled_frequency_of_a_steady_oscillator():
    assert loopgain.settled_frequency(np.arange(20) * 1e-9, 0.0) == pytest.approx(1e9)


def test_settled_frequency_that_drifts_raises():
    frequencies = 1e9 * (1 + 0.01 * np.arange(20))
    with pytest.raises(LoopError):
        loopgain.settled_frequency(np.concatenate(([0.0], np.cumsum(1 / frequencies))), 0.0)


def test_settled_frequency_too_few_periods_raises():
    with pytest.raises(LoopError):
        loopgain.settled_frequency(np.arange(6) * 1e-9, 0.0)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert loopgain.window_mean(time, 2 * time, 2, 6) == pytest.approx(8.0)


def test_window_mean_outside_raises():
    with pytest.raises(LoopError):
        loopgain.window_mean([0, 1, 2], [0, 1, 2], 1, 3)


def test_pulse_width():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where((time > 2e-9) & (time < 2.25e-9), 1.8, 0.0)
    assert loopgain.pulse_width(time, values, 0.9, 0, 5e-9) == pytest.approx(0.25e-9, abs=0.02e-9)


def test_pulse_width_two_pulses_raise():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where(((time > 2e-9) & (time < 3e-9)) | ((time > 5e-9) & (time < 6e-9)), 1.8, 0.0)
    with pytest.raises(LoopError):
        loopgain.pulse_width(time, values, 0.9, 0, 8e-9)


def test_time_constant_of_a_slow_rc():
    time = np.linspace(0, 6e-6, 601)
    values = 0.84 * (1 - np.exp(-time / 9e-6))
    assert loopgain.time_constant(time, values, 0.84, 1e-6, 6e-6) == pytest.approx(9e-6, rel=1e-3)


def test_time_constant_falling_away_raises():
    time = np.linspace(0, 6e-6, 601)
    with pytest.raises(LoopError):
        loopgain.time_constant(time, 0.84 * np.exp(-time / 9e-6) - 0.5, 0.84, 1e-6, 6e-6)


# ---------------------------------------------------------------------------
# Block fits
# ---------------------------------------------------------------------------
def pump_codes(unit, fixed, sign):
    return {code: sign * unit * (code + fixed) for code in (0, 1, 2, 4, 8, 16, 31)}


def test_pump_table_adds_bits():
    up, down = loopgain.pump_table(pump_codes(5e-6, 4, 1), pump_codes(5.1e-6, 4, -1))
    assert up[21] == pytest.approx(125e-6)
    assert down[3] == pytest.approx(7 * 5.1e-6)


def test_pump_table_reversed_pump_raises():
    with pytest.raises(LoopError):
        loopgain.pump_table(pump_codes(5e-6, 4, -1), pump_codes(5e-6, 4, 1))


def test_pump_table_missing_code_raises():
    up = pump_codes(5e-6, 4, 1)
    del up[8]
    with pytest.raises(LoopError):
        loopgain.pump_table(up, pump_codes(5e-6, 4, -1))


def test_pump_table_bits_that_do_not_add_raise():
    up = pump_codes(5e-6, 4, 1)
    up[31] *= 1.1
    with pytest.raises(LoopError):
        loopgain.pump_table(up, pump_codes(5e-6, 4, -1))


def test_read_pump_case():
    up, down, leakage = model.read_pump(CASES / "model_pump")
    assert up[0] == pytest.approx(19.96e-6, rel=1e-3)
    assert np.all(np.diff(down) > 0)
    assert abs(leakage) < 1e-9


def test_read_pump_short_sweep_raises():
    with pytest.raises(LoopError):
        model.read_pump(CASES / "model_pump_short")


def test_read_pump_missing_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_pump(tmp_path)


def test_filter_fit_recovers_network():
    frequency = np.logspace(3, 9, 121)
    impedance = loopgain.filter_impedance(frequency, RESISTANCE, C1, C2)
    resistance, c1, c2 = loopgain.filter_fit(frequency, impedance)
    assert resistance == pytest.approx(RESISTANCE, rel=0.01)
    assert c1 == pytest.approx(C1, rel=0.01)
    assert c2 == pytest.approx(C2, rel=0.02)


def test_filter_fit_of_a_bare_capacitor_raises():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(LoopError):
        loopgain.filter_fit(frequency, 1 / (2j * np.pi * frequency * 10e-12) + 5e3 * np.exp(-frequency / 1e6))


def test_filter_fit_nan_raises():
    frequency = np.logspace(3, 9, 121)
    impedance = loopgain.filter_impedance(frequency, RESISTANCE, C1, C2)
    impedance[10] = np.nan
    with pytest.raises(LoopError):
        loopgain.filter_fit(frequency, impedance)


def test_pole_fit():
    frequency = np.logspace(4, 9, 101)
    assert loopgain.pole_fit(frequency, 3.0 / (1 + 1j * frequency / 40e6), 0.5e6, 20e6) == pytest.approx(40e6, rel=0.01)


def test_pole_fit_lead_raises():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(LoopError):
        loopgain.pole_fit(frequency, 1 + 1j * frequency / 40e6, 0.5e6, 20e6)


@pytest.mark.parametrize("order", [(20e6, 80e6), (80e6, 20e6)])
def test_slowest_pole_in_either_order(order):
    frequency = np.logspace(4, 9, 101)
    transfers = [1 / (1 + 1j * frequency / pole) for pole in order]
    assert loopgain.slowest_pole(frequency, transfers, 0.5e6, 20e6) == pytest.approx(20e6, rel=0.01)


def steep_table(zero=0.0, centre=2.0):
    """Coarse points with 10 ps steps over 100 ps either side of zero; slope centre within 40 ps, 1 outside."""
    errors = np.concatenate(([-3, -1, -0.5, -0.3, -0.2], zero + 0.01 * np.arange(-10, 11), [0.2, 0.3, 0.5, 1, 3]))
    errors = np.sort(errors)
    shifted = errors - zero
    return errors, shifted + (centre - 1) * np.clip(shifted, -0.04, 0.04)


@pytest.mark.parametrize("zero", [0.0, 0.026, -0.019])
def test_detector_gain_of_a_steep_centre(zero):
    errors, charges = steep_table(zero)
    assert loopgain.detector_zero(errors, charges) == pytest.approx(zero, abs=1e-9)
    assert loopgain.detector_gain(errors, charges) == pytest.approx(2.0, rel=1e-6)
    errors, charges = steep_table(zero, centre=1.0)
    assert loopgain.detector_gain(errors, charges) == pytest.approx(1.0, rel=1e-6)


def test_detector_gain_of_a_coarse_table_raises():
    errors = [-3, -1, -0.3, -0.1, 0, 0.1, 0.3, 1, 3]
    with pytest.raises(LoopError, match="apart"):
        loopgain.detector_gain(errors, errors)


def test_detector_gain_of_a_short_fine_table_raises():
    errors = 0.01 * np.arange(-3, 4)
    with pytest.raises(LoopError, match="reach"):
        loopgain.detector_gain(errors, errors)


def test_detector_gain_reversed_raises():
    errors, charges = steep_table()
    with pytest.raises(LoopError):
        loopgain.detector_gain(errors, -charges)


@pytest.mark.parametrize("change", ["length", "nan", "order"])
def test_detector_table_garbled_raises(change):
    errors, charges = steep_table()
    if change == "length":
        charges = charges[:-1]
    elif change == "nan":
        charges[3] = np.nan
    else:
        errors = errors[::-1]
    with pytest.raises(LoopError):
        loopgain.detector_gain(errors, charges)


def test_merged_table_keeps_coarse_points_outside_the_fine():
    coarse = np.array([-1, -0.1, 0, 0.1, 1])
    fine = 0.02 + 0.01 * np.arange(-5, 6)
    errors, charges = loopgain.merged_table(coarse, 10 * coarse, fine, fine)
    assert list(errors) == pytest.approx([-1, -0.1] + list(fine) + [0.1, 1])
    assert list(charges) == pytest.approx([-10, -1] + list(fine) + [1, 10])


def test_coarse_schedule_measures_each_offset_after_quiet_cycles():
    offsets, measured = model.coarse_schedule()
    assert [offsets[index] for index in measured] == list(model.COARSE_OFFSETS)
    for index in measured:
        assert offsets[index - model.QUIET:index] == [0.0] * model.QUIET
    assert len(offsets) == len(model.COARSE_OFFSETS) * (model.QUIET + 1)


def test_fine_schedule_ramps_through_the_centre():
    offsets, measured = model.fine_schedule(-75e-12)
    ramp = np.array([offsets[index] for index in measured])
    assert offsets[0] == pytest.approx(-75e-12)
    assert np.diff(ramp) == pytest.approx(np.full(ramp.size - 1, model.FINE_STEP))
    assert ramp[0] == pytest.approx(-75e-12 - model.FINE_REACH)
    assert ramp[-1] == pytest.approx(-75e-12 + model.FINE_REACH)


@pytest.mark.parametrize("zero, inside", [(0.019, True), (-0.0195, True), (0.022, False), (-0.04, False)])
def test_centred(zero, inside):
    errors, charges = steep_table(zero)
    found = model.centred(errors, charges, 0.0)
    assert found[0] is inside
    assert found[1] == pytest.approx(zero * 1e-9, abs=1e-15)


def test_pin_shift_constant_and_moving():
    run = model.DetectorRun(offsets=np.array([40e-12, 50e-12, 60e-12]), charges=np.zeros(3),
                            widths=np.zeros((3, 2)), sources=np.array([-10e-12, 0.0, 10e-12]))
    assert model.pin_shift(run) == pytest.approx(50e-12)
    run.offsets[2] += 5e-12
    with pytest.raises(LoopError, match="move"):
        model.pin_shift(run)


def test_reset_width_takes_the_later_pulse_nearest_the_zero():
    run = model.DetectorRun(offsets=np.array([-10e-12, 0.0, 10e-12]), charges=np.array([-2e-15, 0.1e-15, 2e-15]),
                            widths=np.array([[110e-12, 121e-12], [124e-12, 122e-12], [135e-12, 113e-12]]),
                            sources=np.zeros(3))
    assert model.reset_width(run) == pytest.approx(122e-12)


def test_oscillator_fit_meets_measured_points():
    def truth(band, fine):
        return 0.6e9 + 40e6 * band + 6e6 * fine - 20e3 * fine ** 2

    mid = {band: (truth(band, 10.0), 10e-6) for band in (0, 8, 11, 12, 16, 24, 31)}
    curves = {band: [(truth(band, 2.0), 2e-6), (truth(band, 19.0), 19e-6)] for band in (11, 12)}
    values = model.oscillator_fit(mid, curves)
    for band, fine in ((11, 2.0), (12, 19.0), (20, 10.0)):
        found = (values[f"osc_f0_hz_{band}"] + values[f"osc_f1_hz_per_ua_{band}"] * fine
                 + values[f"osc_f2_hz_per_ua2_{band}"] * fine ** 2)
        assert found == pytest.approx(truth(band, fine), rel=1e-4)


def test_candidate_bands_nearest_each_target():
    codes = [0, 8, 16, 24, 31]
    bands = model.candidate_bands(codes, [0.61e9 + 40e6 * code for code in codes])
    assert bands == [5, 10, 15]


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def test_margin_of_type_two_loop():
    crossover, margin = loopgain.margin(PUMP, RESISTANCE, C1, 1e-18, GAIN, DIVIDE, 1e15, 0, 0)
    expected_crossover, expected_margin = type_two()
    assert crossover == pytest.approx(expected_crossover, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_sampling_lag_costs_half_a_period():
    crossover, plain = loopgain.margin(PUMP, RESISTANCE, C1, 1e-18, GAIN, DIVIDE, 1e15, 0, 0)
    _, sampled = loopgain.margin(PUMP, RESISTANCE, C1, 1e-18, GAIN, DIVIDE, 1e15, 20e-9, 0)
    assert plain - sampled == pytest.approx(np.degrees(2 * np.pi * crossover * 10e-9), abs=0.1)


def test_crossover_follows_pump_current():
    low, _ = loopgain.margin(PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, 20e-9, 1e-9)
    high, _ = loopgain.margin(2 * PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, 20e-9, 1e-9)
    assert 1.7 < high / low < 2.1


def test_plan_loop_lands_near_its_design_point():
    crossover, margin = loopgain.margin(PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, 20e-9, 1e-9)
    assert 2.0e6 < crossover < 2.4e6
    assert 58 < margin < 65


def test_crossover_without_unity_raises():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(LoopError):
        loopgain.crossover(frequency, 1e9 / frequency)


def test_negative_pump_raises():
    with pytest.raises(LoopError):
        loopgain.margin(-PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, 20e-9, 1e-9)


# ---------------------------------------------------------------------------
# Sampled loop
# ---------------------------------------------------------------------------
def test_sampled_first_order_loop_decays_exponentially():
    # L = K / s: each charge moves the divided edge by K T of the error
    period, tau = 20e-9, 0.15e-6
    rate = (1 - np.exp(-period / tau)) / period
    found = loopgain.sampled_step_error(40, lambda times: np.full(np.shape(times), rate), period)
    assert found == pytest.approx(np.exp(-np.arange(40) * period / tau), abs=1e-12)


@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_fast_sampled_loop_follows_the_continuous_one(zeta):
    omega, period = 2 * np.pi * 1e6, 2e-9
    found = loopgain.loop_step_error(1500, *type_two_values(zeta, omega, period))
    expected = type_two_step_error(zeta, omega, np.arange(1500) * period)
    assert np.max(np.abs(found - expected)) < 0.01


def test_sampled_loop_with_twice_the_gain_is_far_off():
    omega, period = 2 * np.pi * 1e6, 2e-9
    values = list(type_two_values(0.5, omega, period))
    values[0] *= 2
    found = loopgain.loop_step_error(1500, *values)
    assert np.max(np.abs(found - type_two_step_error(0.5, omega, np.arange(1500) * period))) > 0.1


def test_loop_impulse_transforms_to_the_loop_gain():
    # Laplace transform at a real s, numerically, against the formula
    s, delay = 1 / 50e-9, 1e-9
    times = np.linspace(0, 3e-6, 300001)
    impulse = loopgain.loop_impulse(times, PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, delay)
    found = np.trapezoid(impulse * np.exp(-s * times), times)
    tp, tg = RESISTANCE * C1 * C2 / (C1 + C2), 1 / (2 * np.pi * 40e6)
    expected = (PUMP * GAIN / (DIVIDE * (C1 + C2)) * (1 + s * RESISTANCE * C1) * np.exp(-s * delay)
                / (s ** 2 * (1 + s * tp) * (1 + s * tg)))
    assert found == pytest.approx(expected, rel=1e-4)
    assert np.all(impulse[times <= delay] == 0)


def test_loop_impulse_with_equal_poles_stays_finite():
    pole = 1 / (2 * np.pi * RESISTANCE * C1 * C2 / (C1 + C2))
    impulse = loopgain.loop_impulse(np.linspace(0, 1e-6, 11), PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, pole, 0)
    assert np.all(np.isfinite(impulse))


@pytest.mark.parametrize("change", [{"count": 1}, {"count": 2.5}, {"period": 0}, {"delay": -1e-9}, {"pole": 0},
                                    {"c2": np.nan}])
def test_loop_step_error_rejects(change):
    values = dict(count=20, pump=PUMP, resistance=RESISTANCE, c1=C1, c2=C2, gain=GAIN, divide=DIVIDE, pole=40e6,
                  period=20e-9, delay=1e-9)
    values.update(change)
    with pytest.raises(LoopError):
        loopgain.loop_step_error(**values)


def test_sampled_step_error_rejects_a_short_impulse():
    with pytest.raises(LoopError):
        loopgain.sampled_step_error(10, lambda times: np.ones(3), 20e-9)


def step_track(predicted, step=0.3e-9, offset=24e-12, before=5):
    """Model-like track: before edges at the offset, then -step x predicted on top of it."""
    times = np.arange(-before, predicted.size) * 20e-9
    errors = np.concatenate([np.full(before, offset), offset - step * predicted])
    return times, errors


def test_step_track_error_finds_the_gap():
    predicted = loopgain.loop_step_error(60, PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, 20e-9, 1e-9)
    times, errors = step_track(predicted)
    assert loopgain.step_track_error(times, errors, 0.3e-9, predicted, 20e-9) == pytest.approx(0, abs=1e-9)
    errors[12] += 0.3e-9 * 0.07
    errors[30] -= 0.3e-9 * 0.04
    assert loopgain.step_track_error(times, errors, 0.3e-9, predicted, 20e-9) == pytest.approx(0.07)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_step_track_error_of_a_gain_off_by_two(scale):
    values = [PUMP, RESISTANCE, C1, C2, GAIN, DIVIDE, 40e6, 20e-9, 1e-9]
    times, errors = step_track(loopgain.loop_step_error(60, *values))
    values[0] *= scale
    wrong = loopgain.loop_step_error(60, *values)
    assert loopgain.step_track_error(times, errors, 0.3e-9, wrong, 20e-9) > 0.1


@pytest.mark.parametrize("change", ["short", "no before", "uneven", "nan", "step", "sizes"])
def test_step_track_error_rejects(change):
    predicted = np.exp(-np.arange(30) / 5.0)
    times, errors = step_track(predicted)
    step = 0.3e-9
    if change == "short":
        predicted = predicted[:-1]
    elif change == "no before":
        times, errors = times[5:], errors[5:]
    elif change == "uneven":
        times = times.copy()
        times[12] += 2e-9
    elif change == "nan":
        errors = errors.copy()
        errors[8] = np.nan
    elif change == "step":
        step = -step
    else:
        errors = errors[:-1]
    with pytest.raises(LoopError):
        loopgain.step_track_error(times, errors, step, predicted, 20e-9)


# ---------------------------------------------------------------------------
# Phase error tracks
# ---------------------------------------------------------------------------
def test_phase_errors_sign():
    reference = np.arange(10) * 20e-9
    errors = loopgain.phase_errors(reference, reference + 0.3e-9)
    assert np.allclose(errors, 0.3e-9)
    errors = loopgain.phase_errors(reference, reference - 0.3e-9)
    assert np.allclose(errors, -0.3e-9)


def exponential_track(tau_cycles=20, cycles=200, start=1e-9):
    times = np.arange(cycles) * 20e-9
    return times, start * np.exp(-np.arange(cycles) / tau_cycles)


def test_lock_time_of_known_decay():
    times, errors = exponential_track()
    # 1 ns falls to 100 ps after ln(10) x 20 cycles, so the first edge inside is edge 47
    assert loopgain.lock_time(times, errors, 0.0) == pytest.approx(47 * 20e-9)


@pytest.mark.parametrize("first, second", [(60, 120), (120, 60)])
def test_lock_time_takes_the_last_entry(first, second):
    times, errors = exponential_track()
    errors[first] = 0.3e-9
    errors[second] = -0.3e-9
    assert loopgain.lock_time(times, errors, 0.0) == pytest.approx(121 * 20e-9)


def test_lock_time_needs_the_hold():
    times, errors = exponential_track(cycles=52)
    with pytest.raises(LoopError):
        loopgain.lock_time(times, errors, 0.0)


def test_lock_time_unsettled_raises():
    times, errors = exponential_track()
    errors[-1] = 0.2e-9
    with pytest.raises(LoopError):
        loopgain.lock_time(times, errors, 0.0)


# ---------------------------------------------------------------------------
# Divider timing
# ---------------------------------------------------------------------------
def divider_edges(moduli, highs, chain=0.8e-9, last=0.6e-9, cycle=1e-9, start=20e-9):
    """fout every cycle, fdiv half a cycle later, one slow stage and divclk behind it.

    The first divided period runs from the release at the first modulus.
    Returns (output, stages, rises, falls).
    """
    sequence = [moduli[0]] + list(moduli)
    output = start + cycle * np.arange(sum(sequence) + 12)
    fdiv = output + cycle / 2
    launches = fdiv[np.cumsum(sequence)]
    slow = launches + chain
    rises = slow + last
    falls = rises[:-1] + cycle * np.array([highs[modulus] for modulus in moduli])
    return output, [fdiv, slow], rises, falls


def test_divider_periods_traces_the_delay_past_one_cycle():
    moduli = (16, 17, 24)
    highs = {16: 8, 17: 9, 24: 7}
    delay, found = model.divider_periods(*divider_edges(moduli, highs), moduli)
    # fout rise, half a cycle to the fdiv edge, then 0.8 and 0.6 ns
    assert delay == pytest.approx(1.9e-9)
    assert found == highs


def test_divider_periods_order_of_the_moduli():
    moduli = (24, 16)
    delay, found = model.divider_periods(*divider_edges(moduli, {24: 8, 16: 6}), moduli)
    assert found == {24: 8, 16: 6}


@pytest.mark.parametrize("change", ["count", "fall", "half", "rises"])
def test_divider_periods_rejects(change):
    moduli = (16, 17, 18)
    output, stages, rises, falls = divider_edges(moduli, {16: 8, 17: 8, 18: 8})
    if change == "count":
        moduli = (16, 18, 17)
    elif change == "fall":
        falls = np.delete(falls, 1)
    elif change == "half":
        falls = falls + 0.5e-9
    else:
        rises = rises[:-2]
    with pytest.raises(LoopError):
        model.divider_periods(output, stages, rises, falls, moduli)


class Corner:
    name, vdd = "tt", 1.8

    def includes(self, *more):
        return "* includes"


def test_timing_deck_selects_each_modulus_in_turn():
    deck = model.timing_deck(Corner(), Path("timing.txt"), (16, 17, 24))
    levels = {}
    for bit in range(4):
        line = next(line for line in deck.splitlines() if line.startswith(f"vn{bit} "))
        points = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
        levels[bit] = points[1::2]
    # two periods at 16, then one at each modulus
    codes = [sum(int(levels[bit][index] > 0.9) << bit for bit in range(4)) for index in range(len(levels[0]))]
    assert [16 + code for code in dict.fromkeys(codes)] == [16, 17, 24]
    assert "tran" in deck and "xdiv" in deck and "set num_threads=1" in deck


def test_oscillator_deck_loads_the_cco_with_the_output_input():
    deck = model.oscillator_deck(Corner(), [(31, 1.2), (0, 0.5)], Path("points.txt"), model.STEP)
    assert deck.splitlines()[0].startswith("model: oscillator")
    assert f'.include "{model.OUTPUTS_LOAD}"' in deck
    assert "outputs.spice" not in deck and "fout" not in deck
    assert "\nxout    VDD 0 osc ib_dcc restored outputs_load\n" in deck
    assert "wrdata points.txt v(restored) i(vsense)" in deck


def test_corrector_load_is_the_stand_in_diode():
    diode = next(line.split() for line in model.OUTPUTS_LOAD.read_text().splitlines() if line.startswith("xmn_ib "))
    sizes = {word for word in diode if word.split("=")[0] in ("l", "w", "m")}
    assert sizes <= set(model.CORRECTOR_LOAD.split()) and len(sizes) == 3

def test_budget_path_keeps_the_output_path():
    path = model.oscillator_path(model.code_sources("band", 5, 16))
    assert f'.include "{model.OUTPUTS}"' in path
    assert "\nxout    VDD 0 en VDD osc ib_dcc fout fout_n fdiv outputs\n" in path
    assert "outputs_load" not in path

def test_loop_values_needs_the_divider_delay():
    fit = model.Fit(path=Path("model.fit"), corner="tt", vdd=1.8, vlo=0.55, vmid=0.85, vhi=1.15, resistance=RESISTANCE,
                    c1=C1, c2=C2, pump=[PUMP] * 32, pump_up=[PUMP] * 32, pump_down=[PUMP] * 32, reset_pulse=120e-12,
                    detector_delay=340e-12, errors=list(steep_table(centre=1.0)[0]),
                    charges=list(steep_table(centre=1.0)[1]), gm_pole=40e6, control=[0.5, 1.2], fine=[0, 17.5e-6],
                    mid=[], divider_limit=2e9, start_time=1e-6,
                    values={"osc_f0_hz_16": 0.9e9, "osc_f1_hz_per_ua_16": 6e6, "osc_f2_hz_per_ua2_16": 0.0})
    with pytest.raises(LoopError):
        model.loop_values(fit, 20, 16, 16, 0.85)
    fit.values["divider_delay_ps"] = 1300.0
    assert model.loop_values(fit, 20, 16, 16, 0.85)[8] == pytest.approx(1.64e-9)


# ---------------------------------------------------------------------------
# Model logs
# ---------------------------------------------------------------------------
def test_read_log_case():
    reference, divided, events, values = loopgain.read_log((CASES / "model_lock.log").read_text())
    assert reference.size == divided.size == 40
    assert events["COLD"] == pytest.approx(10e-9)
    assert values["COLD_trim"] == 10
    errors = loopgain.phase_errors(reference, divided)
    # 2 ns decaying over 4 cycles first falls inside 100 ps at edge 12
    assert loopgain.lock_time(reference, errors, events["COLD"]) == pytest.approx(12 * 20e-9)


@pytest.mark.parametrize("name", ["model_lock_garbled.log", "model_lock_cut.log", "model_lock_asserted.log"])
def test_read_log_bad_cases_raise(name):
    with pytest.raises(LoopError):
        loopgain.read_log((CASES / name).read_text())


def test_read_log_empty_raises():
    with pytest.raises(LoopError):
        loopgain.read_log("")
