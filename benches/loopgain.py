# ---------------------------------------------------------------------------
# loopgain.py   loop gain, lock time and block fits
# ---------------------------------------------------------------------------
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


class LoopError(ValueError):
    pass


_array  = partial(measure._array, error=LoopError)
_number = partial(measure._number, error=LoopError)


# ---------------------------------------------------------------------------
# Windows of a waveform
# ---------------------------------------------------------------------------
def settled_frequency(edges, start, skip=2, minimum=6, settled=1e-3, reach=0.05):
    """Final frequency of an oscillator still settling geometrically.

    The periods after start, less the first skip after the first edge, are
    split into three equal groups. If the last two group means agree within
    settled, the last is returned. Otherwise the means must converge
    geometrically, and Aitken's extrapolation gives the limit, which may
    lie at most reach beyond the last mean.
    """
    edges = _array(edges, "edges", 0)
    inside = edges[edges >= _number(start, "start")]
    frequencies = 1 / np.diff(inside)[skip:] if inside.size > skip + 1 else np.array([])
    if frequencies.size < minimum:
        raise LoopError(f"{frequencies.size} periods after {start:.4g} s, at least {minimum} needed")
    size = frequencies.size // 3
    first, second, third = (np.mean(frequencies[-(3 - k) * size:][:size]) for k in range(3))
    early, late = second - first, third - second
    if abs(late) <= settled * third:
        return float(third)
    if early * late <= 0 or abs(late) >= 0.8 * abs(early):
        raise LoopError(f"oscillator not settling: group means {first:.6g}, {second:.6g}, {third:.6g} Hz")
    limit = third - late ** 2 / (late - early)
    if abs(limit / third - 1) > reach:
        raise LoopError(f"oscillator too far from settled: {third:.6g} Hz now, {limit:.6g} Hz expected")
    return float(limit)


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal."""
    time = _array(time, "time", 2)
    values = _array(values, "values", 2)
    if time.size != values.size:
        raise LoopError(f"time has {time.size} samples, values has {values.size}")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise LoopError(f"window [{start:.4g}, {stop:.4g}] s is empty or outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def pulse_width(time, values, level, start, stop):
    """Width of the single high pulse of values inside [start, stop]."""
    time = _array(time, "time", 2)
    values = _array(values, "values", 2)
    if time.size != values.size:
        raise LoopError(f"time has {time.size} samples, values has {values.size}")
    level = _number(level, "level")
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    if time.size < 2:
        raise LoopError(f"no samples in [{start:.4g}, {stop:.4g}] s")
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if above[0] or rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise LoopError(f"{rises.size} rises and {falls.size} falls in [{start:.4g}, {stop:.4g}] s, one pulse expected")

    def cross(index):
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        return t0 + (level - v0) / (v1 - v0) * (t1 - t0)

    return float(cross(falls[0]) - cross(rises[0]))


def time_constant(time, values, final, start, stop):
    """Time constant of an exponential approach to final, from the slope of ln(final - v)."""
    time = _array(time, "time", 2)
    values = _array(values, "values", 2)
    if time.size != values.size:
        raise LoopError(f"time has {time.size} samples, values has {values.size}")
    final = _number(final, "final")
    inside = (time >= start) & (time <= stop)
    remaining = final - values[inside]
    if np.count_nonzero(inside) < 3 or np.any(remaining <= 0):
        raise LoopError("too few samples, or the values reach final, in the fit window")
    slope = np.polyfit(time[inside], np.log(remaining), 1)[0]
    if slope >= 0:
        raise LoopError("the values do not approach final")
    return float(-1 / slope)


# ---------------------------------------------------------------------------
# Block fits
# ---------------------------------------------------------------------------
def pump_table(up, down):
    """Icp of every trim code from {code: current} at zero, each bit alone and 31.

    The codes add as binary weights over code 0. Code 31 checks that sum
    within 2%. The held node takes up current as positive and down current
    as negative, so a reversed pump raises.
    """
    tables = []
    for found, sign, name in ((up, 1, "up"), (down, -1, "down")):
        needed = (0, 1, 2, 4, 8, 16, 31)
        missing = [code for code in needed if code not in found]
        if missing:
            raise LoopError(f"no {name} current for trim {missing[0]}")
        current = {code: sign * _number(found[code], f"{name} current") for code in needed}
        if min(current.values()) <= 0:
            raise LoopError(f"{name} current has the wrong sign")
        weights = [current[1 << bit] - current[0] for bit in range(5)]
        if min(weights) <= 0:
            raise LoopError(f"{name} current does not rise with every trim bit")
        table = np.array([current[0] + sum(weights[bit] for bit in range(5) if code >> bit & 1)
                          for code in range(32)])
        if abs(table[31] / current[31] - 1) > 0.02:
            raise LoopError(f"{name} current at trim 31 is {current[31]:.4g} A, the bits add to {table[31]:.4g} A")
        tables.append(table)
    return tables[0], tables[1]


def filter_impedance(frequency, resistance, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + s * c1 / (1 + s * resistance * c1))


def filter_fit(frequency, impedance, low=1e4, high=3e7):
    """R, C1 and C2 of a series R C1 with shunt C2 from the node impedance.

    C1 + C2 comes from the lowest frequency. R and C2 are then found by a
    grid search, refined twice, on the relative error between low and high,
    the band that sets the loop's phase.
    """
    frequency = _array(frequency, "frequency", 4)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise LoopError("impedance must be finite and match frequency")
    if np.any(impedance == 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("impedance holds zeros or frequency is not increasing")
    lowest = np.argmin(frequency)
    total = -1 / (2 * np.pi * frequency[lowest] * impedance[lowest]).imag
    if not total > 0:
        raise LoopError("the node is not capacitive at the lowest frequency")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise LoopError(f"fewer than four points between {low:.4g} and {high:.4g} Hz")
    points, measured = frequency[band], impedance[band]

    centre, spans = np.array([np.log(2e4), np.log(total / 20)]), np.array([np.log(100.0), np.log(50.0)])
    for _ in range(3):
        resistances = np.exp(centre[0] + np.linspace(-1, 1, 81) * spans[0])
        shunts = np.exp(centre[1] + np.linspace(-1, 1, 81) * spans[1])
        shunts = shunts[shunts < total * 0.9]
        if shunts.size == 0:
            raise LoopError("no shunt capacitor below the total")
        r, c = np.meshgrid(resistances, shunts, indexing="ij")
        model = filter_impedance(points[None, None, :], r[..., None], (total - c)[..., None], c[..., None])
        error = np.max(np.abs(model / measured - 1), axis=2)
        i, j = np.unravel_index(np.argmin(error), error.shape)
        centre = np.array([np.log(resistances[i]), np.log(shunts[j])])
        spans = spans / 20
    resistance, c2 = float(resistances[i]), float(shunts[j])
    if error[i, j] > 0.1:
        raise LoopError(f"filter fit misses the impedance by {error[i, j]:.1%}")
    return resistance, float(total - c2), c2


def pole_fit(frequency, transfer, low, high):
    """Single pole (Hz) matching the phase lag of transfer between low and high."""
    frequency = _array(frequency, "frequency", 2)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != frequency.shape or not np.all(np.isfinite(transfer)):
        raise LoopError("transfer must be finite and match frequency")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise LoopError(f"fewer than two points between {low:.4g} and {high:.4g} Hz")
    reference = transfer[np.argmin(frequency)]
    lag = -np.angle(transfer[inside] / reference)
    if np.any(lag <= 0) or np.any(lag >= np.pi / 2):
        raise LoopError("transfer phase is not a lag below 90 degrees in the fit band")
    points = frequency[inside]
    slope = np.sum(points * np.tan(lag)) / np.sum(points ** 2)
    return float(1 / slope)


def _detector_table(errors, charges):
    errors = _array(errors, "errors", 3)
    charges = _array(charges, "charges", 3)
    if errors.size != charges.size:
        raise LoopError(f"errors has {errors.size} points, charges has {charges.size}")
    if np.any(np.diff(errors) <= 0):
        raise LoopError("errors must rise")
    return errors, charges


def detector_zero(errors, charges):
    """Error (ns) at which the net charge of the table crosses zero upward, linear between points."""
    errors, charges = _detector_table(errors, charges)
    index = np.flatnonzero((charges[:-1] <= 0) & (charges[1:] > 0))
    if index.size != 1:
        raise LoopError(f"the charge crosses zero upward {index.size} times, once expected")
    i = index[0]
    return float(errors[i] - charges[i] * (errors[i + 1] - errors[i]) / (charges[i + 1] - charges[i]))


def detector_gain(errors, charges, span=0.03, resolution=0.01, reach=0.05):
    """Small-signal detector gain in units of Icp at the zero-charge error, where the locked loop sits.

    errors and charges are the table's columns (ns and ns of Icp). The gain
    is the least-squares slope over the points within span (ns) of the zero.
    The table must hold points at most resolution apart from reach before
    the zero to reach after it, because a coarser table averages a steep
    centre with its sides.
    """
    errors, charges = _detector_table(errors, charges)
    lock = detector_zero(errors, charges)
    below = np.flatnonzero(errors <= lock - reach + 1e-9)
    above = np.flatnonzero(errors >= lock + reach - 1e-9)
    if below.size == 0 or above.size == 0:
        raise LoopError(f"the table does not reach {reach} ns either side of the zero at {lock:.4f} ns")
    gaps = np.diff(errors[below[-1]:above[0] + 1])
    if np.max(gaps) > resolution * 1.05:
        raise LoopError(f"table points {np.max(gaps) * 1e3:.1f} ps apart near the zero, at most "
                        f"{resolution * 1e3:.0f} ps needed")
    near = np.abs(errors - lock) <= span + 1e-9
    slope = float(np.polyfit(errors[near], charges[near], 1)[0])
    if slope <= 0:
        raise LoopError("detector gain is not positive")
    return slope


def merged_table(coarse_errors, coarse_charges, fine_errors, fine_charges):
    """The fine points with the coarse points that lie outside them, as one rising table."""
    coarse_errors, coarse_charges = _detector_table(coarse_errors, coarse_charges)
    fine_errors, fine_charges = _detector_table(fine_errors, fine_charges)
    outside = (coarse_errors < fine_errors[0]) | (coarse_errors > fine_errors[-1])
    errors = np.concatenate((coarse_errors[outside], fine_errors))
    charges = np.concatenate((coarse_charges[outside], fine_charges))
    order = np.argsort(errors)
    return _detector_table(errors[order], charges[order])


def slowest_pole(frequency, transfers, low, high):
    """Lowest single pole over several transfers, the worst for the loop."""
    if not transfers:
        raise LoopError("no transfers to fit")
    return min(pole_fit(frequency, transfer, low, high) for transfer in transfers)


def quadratic(x, y):
    """Coefficients (c0, c1, c2) of y = c0 + c1 x + c2 x^2, least squares."""
    x = _array(x, "x", 3)
    y = _array(y, "y", 3)
    if x.size != y.size:
        raise LoopError(f"x has {x.size} values, y has {y.size}")
    c2, c1, c0 = np.polyfit(x, y, 2)
    return float(c0), float(c1), float(c2)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def loop_gain(frequency, pump, resistance, c1, c2, gain, divide, pole, period, delay):
    """Open-loop gain Icp Z(s) Kv / (N s) exp(-s T / 2) exp(-s delay) / (1 + s / wp).

    pump in A, filter in Ohm and F, gain (Kv) in Hz/V, pole in Hz, period and
    delay in s. The detector gain Icp / 2 pi and the oscillator 2 pi Kv / s
    leave Icp Z Kv / s.
    """
    frequency = np.asarray(frequency, dtype=float)
    for value, name in ((pump, "pump"), (resistance, "resistance"), (c1, "c1"), (c2, "c2"),
                        (gain, "gain"), (divide, "divide"), (pole, "pole")):
        if not _number(value, name) > 0:
            raise LoopError(f"{name} must be positive")
    if _number(period, "period") < 0 or _number(delay, "delay") < 0:
        raise LoopError("period and delay must not be negative")
    s = 2j * np.pi * frequency
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    lag = np.exp(-s * (period / 2 + delay)) / (1 + s / (2 * np.pi * pole))
    return pump * impedance * gain / (divide * s) * lag


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin (degrees) of sampled loop gain.

    The gain must fall through 1 exactly once inside the grid, which must
    rise.
    """
    frequency = _array(frequency, "frequency", 3)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise LoopError("gain must be finite and match frequency")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency is not increasing")
    magnitude = np.log(np.abs(gain))
    index = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if index.size != 1 or np.any(magnitude[index[0] + 1:] >= 0):
        raise LoopError(f"loop gain crosses unity {index.size} times in the grid, once expected")
    i = index[0]
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    point = np.exp(np.log(frequency[i]) + share * (np.log(frequency[i + 1]) - np.log(frequency[i])))
    phase = np.unwrap(np.angle(gain))
    angle = phase[i] + share * (phase[i + 1] - phase[i])
    return float(point), float(180 + np.degrees(angle))


def margin(pump, resistance, c1, c2, gain, divide, pole, period, delay):
    """Crossover (Hz) and phase margin (degrees) of the loop with these values."""
    grid = np.logspace(3, 10, 2801)
    return crossover(grid, loop_gain(grid, pump, resistance, c1, c2, gain, divide, pole, period, delay))


# ---------------------------------------------------------------------------
# Sampled loop
# ---------------------------------------------------------------------------
def loop_impulse(times, pump, resistance, c1, c2, gain, divide, pole, delay):
    """Impulse response (1/s) of the loop gain without its hold, L exp(s T / 2).

    That is A (1 + s R C1) exp(-s delay) / (s^2 (1 + s tp) (1 + s tg)) with
    A = Icp Kv / (N (C1 + C2)), tp = R C1 C2 / (C1 + C2) and tg = 1 / (2 pi
    pole), inverted by partial fractions. A unit charge of error (one second
    of it times Icp) at time 0 moves the divided edge by T h(t) seconds.
    """
    times = np.asarray(times, dtype=float)
    gain_constant = pump * gain / (divide * (c1 + c2))
    zero = resistance * c1
    filter_pole = resistance * c1 * c2 / (c1 + c2)
    gm_pole = 1 / (2 * np.pi * pole)

    # Equal poles would need the double-pole form. Moving one by a part in
    # a million changes the response by less than that.
    if abs(filter_pole - gm_pole) < 1e-6 * max(filter_pole, gm_pole):
        gm_pole *= 1 + 1e-6

    after = np.maximum(times - delay, 0.0)
    response = gain_constant * (after + zero - filter_pole - gm_pole)
    for tau, other in ((filter_pole, gm_pole), (gm_pole, filter_pole)):
        residue = gain_constant * tau * (tau - zero) / (tau - other)
        response = response + residue * np.exp(-after / tau)
    return np.where(times > delay, response, 0.0)


def sampled_step_error(count, impulse, period):
    """Share of a reference phase step left at each of count edges, the first at the step.

    The detector turns the error e(k) of edge k into one charge at that
    edge, so e(n) = 1 - T sum over k < n of e(k) impulse((n - k) T), with
    e(0) = 1. impulse is the loop's response to that charge, in 1/s.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise LoopError("count must be an integer of at least 2")
    if not _number(period, "period") > 0:
        raise LoopError("period must be positive")
    response = period * np.asarray(impulse(period * np.arange(1, count)), dtype=float)
    if response.shape != (count - 1,) or not np.all(np.isfinite(response)):
        raise LoopError("impulse response must be finite, one value a lag")
    errors = np.empty(count)
    errors[0] = 1.0
    for edge in range(1, count):
        errors[edge] = 1.0 - np.dot(errors[:edge], response[edge - 1::-1])
    return errors


def loop_step_error(count, pump, resistance, c1, c2, gain, divide, pole, period, delay):
    """sampled_step_error of the loop with the arguments of loop_gain.

    The charge pump samples once a reference period, and that sampling is
    taken exactly here, in place of the exp(-s T / 2) that stands for it in
    the loop gain.
    """
    for value, name in ((pump, "pump"), (resistance, "resistance"), (c1, "c1"), (c2, "c2"),
                        (gain, "gain"), (divide, "divide"), (pole, "pole"), (period, "period")):
        if not _number(value, name) > 0:
            raise LoopError(f"{name} must be positive")
    if _number(delay, "delay") < 0:
        raise LoopError("delay must not be negative")
    impulse = partial(loop_impulse, pump=pump, resistance=resistance, c1=c1, c2=c2, gain=gain, divide=divide,
                      pole=pole, delay=delay)
    return sampled_step_error(count, impulse, period)


def step_track_error(times, errors, step, predicted, period):
    """Largest gap between a phase-step track and the loop's prediction, as a share of the step.

    times are the reference edges less the step edge and errors the divided
    minus reference edges, after the reference moved late by step. The mean
    error of the edges before the step is the static offset. From the step
    edge on, one period apart, the track less that offset and over step is
    compared edge by edge with -predicted, the share of the step that the
    loop leaves at each edge.
    """
    times = _array(times, "times", 3)
    errors = _array(errors, "errors", 3)
    predicted = _array(predicted, "predicted", 2)
    step, period = _number(step, "step"), _number(period, "period")
    if times.size != errors.size:
        raise LoopError(f"times has {times.size} entries, errors has {errors.size}")
    if step <= 0 or period <= 0:
        raise LoopError("step and period must be positive")
    before, after = times < -period / 4, times >= -period / 4
    if np.count_nonzero(before) == 0 or np.count_nonzero(after) < 2:
        raise LoopError("track needs edges before and after the step")
    edges = times[after]
    if np.any(np.abs(edges - period * np.arange(edges.size)) > period / 100):
        raise LoopError("edges after the step are not one period apart from the step edge")
    if predicted.size != edges.size:
        raise LoopError(f"{edges.size} edges after the step, {predicted.size} predicted")
    relative = (errors[after] - np.mean(errors[before])) / step
    return float(np.max(np.abs(relative + predicted)))


# ---------------------------------------------------------------------------
# Phase error tracks
# ---------------------------------------------------------------------------
def phase_errors(reference_edges, divided_edges):
    """Nearest divided edge minus each reference edge (positive = divided late)."""
    reference = _array(reference_edges, "reference_edges", 1)
    divided = _array(divided_edges, "divided_edges", 1)
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise LoopError("edge times are not increasing")
    right = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    left = np.clip(right - 1, 0, divided.size - 1)
    after = divided[right] - reference
    before = divided[left] - reference
    return np.where(np.abs(before) <= np.abs(after), before, after)


def lock_time(times, errors, start, bound=100e-12, hold=8):
    """Time from start to the entry into the bound that holds to the end.

    The entry must be followed by at least hold edges inside the bound
    (itself included), and the track must end inside it.
    """
    times = _array(times, "times", 1)
    errors = _array(errors, "errors", 1)
    if times.size != errors.size:
        raise LoopError(f"times has {times.size} entries, errors has {errors.size}")
    if np.any(np.diff(times) <= 0):
        raise LoopError("times are not increasing")
    start, bound = _number(start, "start"), _number(bound, "bound")
    if bound <= 0 or isinstance(hold, bool) or not isinstance(hold, (int, np.integer)) or hold < 1:
        raise LoopError("bound must be positive and hold a positive integer")
    window = times >= start
    times, errors = times[window], errors[window]
    outside = np.abs(errors) > bound
    if times.size == 0 or outside[-1]:
        raise LoopError("the phase error does not end inside the bound")
    violations = np.flatnonzero(outside)
    first = violations[-1] + 1 if violations.size else 0
    if times.size - first < hold:
        raise LoopError(f"only {times.size - first} edges inside the bound at the end, {hold} needed")
    return float(times[first] - start)


# ---------------------------------------------------------------------------
# Model logs
# ---------------------------------------------------------------------------
def read_log(text):
    """Edges, events and values from a testbench log.

    Lines are 'REF t', 'DIV t', 'EVENT name t' and 'VALUE name x', times in
    ns. A line beginning 'ERROR ' is an assertion of the model and raises.
    """
    if not isinstance(text, str) or not text.strip():
        raise LoopError("model log is empty")
    errors = [line for line in text.splitlines() if line.startswith("ERROR ")]
    if errors:
        raise LoopError(f"model asserted: {errors[0]}")
    reference, divided, events, values = [], [], {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in ("REF", "DIV", "EVENT", "VALUE"):
            continue
        try:
            if fields[0] in ("REF", "DIV") and len(fields) == 2:
                (reference if fields[0] == "REF" else divided).append(float(fields[1]) * 1e-9)
            elif fields[0] == "EVENT" and len(fields) == 3:
                events[fields[1]] = float(fields[2]) * 1e-9
            elif fields[0] == "VALUE" and len(fields) == 3:
                values[fields[1]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise LoopError(f"log line {number} is garbled: {line!r}") from None
    if "END" not in events:
        raise LoopError("model log has no END event, the run stopped early")
    return np.array(reference), np.array(divided), events, values
