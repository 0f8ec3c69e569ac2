# ---------------------------------------------------------------------------
# measure.py   figures from ngspice waveforms
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _array(values, name, minimum=1, error=MeasureError):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} is not numeric") from cause
    if array.ndim != 1:
        raise error(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise error(f"{name} needs at least {minimum} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds nan or inf")
    return array


def _number(value, name, error=MeasureError):
    try:
        number = float(value)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} is not a number") from cause
    if not np.isfinite(number):
        raise error(f"{name} is nan or inf")
    return number


def _waveform(time, values, minimum=2):
    time = _array(time, "time", minimum)
    values = _array(values, "values", minimum)
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} samples, values has {values.size}")
    _increasing(time, "time", strict=False)
    return time, values


def _increasing(array, name, strict=True):
    steps = np.diff(array)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError(f"{name} is not increasing")


def window_samples(time, values, start, stop):
    """(grid, samples) of values over [start, stop]: the samples inside, the ends interpolated."""
    time, values = _waveform(time, values)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not stop > start:
        raise MeasureError("window is empty, stop must be after start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] s is outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return grid, samples


def trapezoid(grid, samples):
    """Integral of samples over grid, trapezoidal."""
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------
def read_wrdata(path, names):
    """Read an ngspice wrdata file into (time, {name: values}).

    Both layouts are accepted. By default ngspice writes a scale column in
    front of every vector (t v1 t v2 ...), and with wr_singlescale set it
    writes one scale column (t v1 v2 ...). The layout is chosen from the
    column count, and the vectors are named in column order. An optional
    header line (wr_vecnames) is skipped.
    """
    if isinstance(names, str) or not hasattr(names, "__iter__"):
        raise MeasureError("names must be a list of vector names")
    names = list(names)
    if not names:
        raise MeasureError("names is empty")
    if len(set(names)) != len(names):
        raise MeasureError("names are not unique")

    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, TypeError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if header is None and not rows:
                header = fields
                continue
            raise MeasureError(f"{path}:{number}: row is not numeric") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # Layout
    paired = 2 * len(names)
    single = len(names) + 1
    columns = len(rows[0])
    if columns not in (paired, single):
        raise MeasureError(
            f"{path}: {columns} columns do not fit {len(names)} vectors "
            f"({single} single-scale or {paired} paired)")
    if header is not None and len(header) != columns:
        raise MeasureError(f"{path}: header has {len(header)} names for {columns} columns")
    for number, row in enumerate(rows, start=1):
        if len(row) != columns:
            raise MeasureError(f"{path}: data row {number} has {len(row)} columns, expected {columns}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")

    # Scale and vectors
    time = table[:, 0]
    if columns == paired:
        scales = table[:, 0::2]
        vectors = table[:, 1::2]
        if not np.all(scales == time[:, None]):
            raise MeasureError(f"{path}: scale columns differ, vectors are from different plots")
    else:
        vectors = table[:, 1:]

        # A paired file read with too many names can fit the single-scale
        # count (2 vectors against 3 names), so repeated scale columns raise.
        if columns >= 4 and columns % 2 == 0 and np.all(table[:, 0::2] == time[:, None]):
            raise MeasureError(f"{path}: file is paired for {columns // 2} vectors, not {len(names)}")
    _increasing(time, f"{path}: time", strict=False)

    return time.copy(), {name: vectors[:, index].copy() for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------
def crossings(time, values, level, edge):
    """Times where values cross level on the given edge ("rise" or "fall")."""
    time, values = _waveform(time, values)
    level = _number(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f'edge must be "rise" or "fall", not {edge!r}')

    # A sample exactly at the level counts as above it, so a waveform
    # touching the level and turning back gives no edge.
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(time, values, level, start):
    """Mean frequency from rising crossings at or after start."""
    start = _number(start, "start")
    edges = crossings(time, values, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasureError(f"{edges.size} rising crossings after start, at least 4 needed")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("rising crossings span no time")
    return (edges.size - 1) / span


def settled_frequency(time, values, level, start, stop, skip, window):
    """Mean frequency over window periods that follow skip periods after start.

    Only rising crossings in [start, stop) count. A segment that holds fewer
    than skip + window periods raises, so a short run is never measured on
    the ring's settling tail.
    """
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not stop > start:
        raise MeasureError("stop must be after start")
    for count, name in ((skip, "skip"), (window, "window")):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise MeasureError(f"{name} must be a whole number of periods")
    if window < 1:
        raise MeasureError("window must hold at least one period")

    edges = crossings(time, values, level, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < skip + window + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} periods in the segment, "
                           f"{skip} skipped and {window} measured are needed")
    return window / (edges[skip + window] - edges[skip])


# ---------------------------------------------------------------------------
# Oscillator bands
# ---------------------------------------------------------------------------
def band_overlap(low, high):
    """Overlap of adjacent bands as a share of the wider band (negative = gap).

    low and high hold, per band code, the frequency at the low and the high
    end of the control range. A pair out of code order scores negative, so
    a reversed bus fails rather than giving a plausible table.
    """
    low = _array(low, "low", 2)
    high = _array(high, "high", 2)
    if low.size != high.size:
        raise MeasureError(f"low has {low.size} bands, high has {high.size}")
    if np.any(low <= 0):
        raise MeasureError("band frequencies must be positive")
    narrow = np.flatnonzero(high <= low)
    if narrow.size:
        raise MeasureError(f"band {narrow[0]} has high <= low")

    # A band that starts at or below its lower neighbour breaks the binary
    # search, so that pair scores its backward step as a gap.
    width = high - low
    wider = np.maximum(width[:-1], width[1:])
    step = np.diff(low)
    shares = np.where(step > 0, high[:-1] - low[1:], step) / wider
    return [float(share) for share in shares]


def tuning_gain(frequency_low, frequency_high, control_low, control_high):
    """Oscillator gain in Hz/V between two control voltages, signed."""
    frequency_low = _number(frequency_low, "frequency_low")
    frequency_high = _number(frequency_high, "frequency_high")
    control_low = _number(control_low, "control_low")
    control_high = _number(control_high, "control_high")
    if min(frequency_low, frequency_high) <= 0:
        raise MeasureError("frequencies must be positive")
    if control_high == control_low:
        raise MeasureError("the two control voltages are equal")
    return (frequency_high - frequency_low) / (control_high - control_low)


def pump_trim(gain, divide, design_pump=90e-6, design_gain=140e6, unit=5e-6, fixed_units=8):
    """Trim code whose pump current (trim + fixed_units) x unit goes as N / Kv.

    The design point is design_pump at N = 20 and design_gain. The code is
    clipped to 0 to 31.
    """
    gain = _number(gain, "gain")
    divide = _number(divide, "divide")
    if gain <= 0:
        raise MeasureError(f"oscillator gain {gain:g} Hz/V is not positive")
    if divide <= 0:
        raise MeasureError(f"divide ratio {divide:g} is not positive")
    pump = design_pump * (divide / 20) * (design_gain / gain)
    return int(min(31, max(0, round(pump / unit) - fixed_units)))


def pushing(frequency_low, frequency_high, supply_low, supply_high):
    """Supply pushing in %/%, signed."""
    values = [_number(frequency_low, "frequency_low"), _number(frequency_high, "frequency_high"),
              _number(supply_low, "supply_low"), _number(supply_high, "supply_high")]
    if min(values) <= 0:
        raise MeasureError("frequencies and supplies must be positive")
    frequency_low, frequency_high, supply_low, supply_high = values
    if supply_high == supply_low:
        raise MeasureError("supply step is zero")

    frequency_middle = (frequency_high + frequency_low) / 2
    supply_middle = (supply_high + supply_low) / 2
    return ((frequency_high - frequency_low) / frequency_middle) / ((supply_high - supply_low) / supply_middle)


def frequency_drift(frequency_cold, frequency_hot):
    """Frequency change between the temperature ends, as a share of the lower one.

    The result is unsigned, so a row with a lone maximum judges a fall as
    strictly as a rise.
    """
    cold = _number(frequency_cold, "frequency_cold")
    hot = _number(frequency_hot, "frequency_hot")
    if min(cold, hot) <= 0:
        raise MeasureError("frequencies must be positive")
    return abs(hot - cold) / min(hot, cold)


# ---------------------------------------------------------------------------
# Supply pushing
# ---------------------------------------------------------------------------
def pushing_steps(frequency_down, frequency_nominal, frequency_up, supply_down, supply_nominal, supply_up):
    """Signed pushing in %/% of the step down and the step up from nominal."""
    supplies = [_number(supply_down, "supply_down"), _number(supply_nominal, "supply_nominal"),
                _number(supply_up, "supply_up")]
    if not supplies[0] < supplies[1] < supplies[2]:
        raise MeasureError("supplies must rise from the step down through nominal to the step up")
    return {"down": pushing(frequency_down, frequency_nominal, supplies[0], supplies[1]),
            "up": pushing(frequency_nominal, frequency_up, supplies[1], supplies[2])}


def worst(figures):
    """(key, value) of the figure largest in magnitude."""
    if not isinstance(figures, dict) or not figures:
        raise MeasureError("figures must be a non-empty dict")
    values = {key: _number(value, f"figure {key}") for key, value in figures.items()}
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


# ---------------------------------------------------------------------------
# Loop phase error
# ---------------------------------------------------------------------------
def phase_errors(reference_edges, divided_edges):
    """Signed error of the nearest divided edge per reference edge (positive = divided late)."""
    reference = _array(reference_edges, "reference_edges", 2)
    divided = _array(divided_edges, "divided_edges", 1)
    _increasing(reference, "reference_edges")
    _increasing(divided, "divided_edges")

    # Nearest divided edge
    right = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    left = np.clip(right - 1, 0, divided.size - 1)
    after = divided[right] - reference
    before = divided[left] - reference
    errors = np.where(np.abs(before) <= np.abs(after), before, after)

    limit = (reference[-1] - reference[0]) / (reference.size - 1) / 2
    far = np.flatnonzero(np.abs(errors) > limit)
    if far.size:
        raise MeasureError(
            f"no divided edge within half a reference period of the edge at {reference[far[0]]:.6g} s")

    # A divided clock at twice the rate puts a spare edge between every pair
    # of matched ones, which the nearest-edge errors alone would accept.
    matched = np.where(np.abs(before) <= np.abs(after), left, right)
    skipped = np.flatnonzero(np.diff(matched) != 1)
    if skipped.size:
        raise MeasureError(
            f"divided edges do not follow the reference one for one after the edge at {reference[skipped[0]]:.6g} s")
    return reference.copy(), errors


def hold_error(errors, cycles=8):
    """Peak |error| over the last cycles entries."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError("cycles must be a positive integer")
    errors = _array(errors, "errors", cycles)
    return float(np.max(np.abs(errors[-cycles:])))


def _settling_window(times, errors, bound, start):
    """Times and |errors| from start on, checked to end within bound."""
    times = _array(times, "times")
    errors = _array(errors, "errors")
    if times.size != errors.size:
        raise MeasureError(f"times has {times.size} entries, errors has {errors.size}")
    _increasing(times, "times")
    bound = _number(bound, "bound")
    start = _number(start, "start")
    if bound <= 0:
        raise MeasureError("bound must be positive")

    window = times >= start
    if not np.any(window):
        raise MeasureError("no entries at or after start")
    times, size = times[window], np.abs(errors[window])
    if size[-1] > bound:
        raise MeasureError(f"not settled, last error {size[-1]:.6g} is outside {bound:.6g}")
    return times, size, bound, start


def settling_time(times, errors, bound, start):
    """Time from start after which every later |error| stays within bound.

    Only entries at or after start are judged. The result is the time of
    the first entry after the last violation, minus start.
    """
    times, size, bound, start = _settling_window(times, errors, bound, start)
    violations = np.flatnonzero(size > bound)
    first = violations[-1] + 1 if violations.size else 0
    return float(times[first] - start)


def settling_crossing(times, errors, bound, start):
    """Time from start at which |error| last falls through bound, interpolated.

    Unlike settling_time, the result is not a whole number of reference
    periods: the crossing is placed linearly between the last entry outside
    bound and the next one.
    """
    times, size, bound, start = _settling_window(times, errors, bound, start)
    outside = np.flatnonzero(size > bound)
    if not outside.size:
        return 0.0
    last = outside[-1]
    share = (size[last] - bound) / (size[last] - size[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def first_offset(reference_edges, divided_edges):
    """Divided edge minus the nearest reference edge at the first divided edge."""
    reference = _array(reference_edges, "reference_edges", 1)
    divided = _array(divided_edges, "divided_edges", 1)
    _increasing(reference, "reference_edges")
    _increasing(divided, "divided_edges")
    return float(divided[0] - reference[np.argmin(np.abs(reference - divided[0]))])


def locked_frequency(frequency, divide, reference, tolerance=1e-3):
    """Relative error of fout against N x fref. Raises when it exceeds tolerance."""
    frequency = _number(frequency, "frequency")
    divide = _number(divide, "divide")
    reference = _number(reference, "reference")
    tolerance = _number(tolerance, "tolerance")
    if min(frequency, divide, reference, tolerance) <= 0:
        raise MeasureError("frequency, divide, reference and tolerance must be positive")
    error = frequency / (divide * reference) - 1
    if abs(error) > tolerance:
        raise MeasureError(f"fout {frequency / 1e9:.6g} GHz is {error * 100:+.3f} % from "
                           f"{divide:g} x {reference / 1e6:.6g} MHz, not locked")
    return float(error)


def period_counts(divided_edges, output_edges):
    """Output rising edges in each divided period.

    Each period is counted between boundaries placed half an output cycle
    after the output edge that precedes each divided edge, so the divider's
    own delay never puts an output edge on a boundary.
    """
    divided = _array(divided_edges, "divided_edges", 2)
    output = _array(output_edges, "output_edges", 4)
    _increasing(divided, "divided_edges")
    _increasing(output, "output_edges")
    if divided[0] <= output[0] or divided[-1] >= output[-1]:
        raise MeasureError("output edges do not cover the divided edges")

    cycle = float(np.median(np.diff(output)))
    preceding = output[np.searchsorted(output, divided, side="right") - 1]
    lag = float(np.median(divided - preceding))
    boundaries = divided - lag + cycle / 2
    counts = np.diff(np.searchsorted(output, boundaries, side="left"))
    return [int(count) for count in counts]


def count_error(divided_edges, reference_edges, output_edges, divide, periods=10):
    """Sum of |output cycles - N| over each divided period and |divided - reference edges|.

    The first periods + 1 divided edges set the window. Reference edges are
    counted within half a divided period of its ends.
    """
    divided = _array(divided_edges, "divided_edges", 2)
    reference = _array(reference_edges, "reference_edges", 1)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError("periods must be a positive integer")
    divide = _number(divide, "divide")
    if divide < 1 or divide != int(divide):
        raise MeasureError(f"divide ratio {divide:g} is not a positive integer")
    if divided.size < periods + 1:
        raise MeasureError(f"{divided.size} divided edges, {periods + 1} needed for {periods} periods")
    _increasing(reference, "reference_edges")

    window = divided[:periods + 1]
    counts = period_counts(window, output_edges)
    half = (window[-1] - window[0]) / periods / 2
    inside = np.count_nonzero((reference >= window[0] - half) & (reference < window[-1] + half))
    return int(sum(abs(count - divide) for count in counts) + abs(inside - window.size))


def correction_sign(time, vctrl, reference_edges, divided_edges, before=1e-9, after=1.5e-9, least=1e-3):
    """+1 when vctrl moves across the first comparison so as to cancel its offset.

    A divided edge late on the reference needs a faster oscillator, so vctrl
    must rise. vctrl is read before the earlier edge and after the later one.
    """
    time, vctrl = _waveform(time, vctrl)
    offset = first_offset(reference_edges, divided_edges)
    if offset == 0:
        raise MeasureError("the first comparison has no offset to correct")
    divided = float(np.asarray(divided_edges, dtype=float)[0])
    early, late = min(divided, divided - offset), max(divided, divided - offset)
    start, stop = early - _number(before, "before"), late + _number(after, "after")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("vctrl does not cover the first comparison")
    change = float(np.interp(stop, time, vctrl) - np.interp(start, time, vctrl))
    if abs(change) < _number(least, "least"):
        raise MeasureError(f"vctrl moved {change * 1e3:.3f} mV across the first comparison, too little to judge")
    return 1 if np.sign(change) == np.sign(offset) else -1


def track_difference(model, transistor, period, least=20):
    """Largest difference of two phase-error tracks after a step, as a share of the transistor's largest error.

    model and transistor are each (times less the step edge, errors). The
    edges from a quarter period before the step edge on are paired in
    order, as many as the shorter track holds and at least least, and the
    edges of a pair must lie within a tenth of a period. The difference of
    the errors at each pair, static offsets included, is divided by the
    largest transistor error over the pairs. For a phase step that error
    is the step itself.
    """
    period = _number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    tracks = []
    for track, name in ((model, "model"), (transistor, "transistor")):
        try:
            times, errors = track
        except (TypeError, ValueError) as cause:
            raise MeasureError(f"{name} track must be a pair of times and errors") from cause
        times, errors = _array(times, f"{name} times", 2), _array(errors, f"{name} errors", 2)
        if times.size != errors.size:
            raise MeasureError(f"{name} track has {times.size} times and {errors.size} errors")
        _increasing(times, f"{name} times")
        after = times >= -period / 4
        tracks.append((times[after], errors[after]))
    count = min(tracks[0][0].size, tracks[1][0].size)
    if count < least:
        raise MeasureError(f"{count} edges after the step in the shorter track, at least {least} needed")
    (model_times, model_errors), (transistor_times, transistor_errors) = ((t[:count], e[:count]) for t, e in tracks)
    if np.any(np.abs(model_times - transistor_times) > period / 10):
        raise MeasureError("the edges of the two tracks do not pair after the step")
    largest = np.max(np.abs(transistor_errors))
    if largest == 0:
        raise MeasureError("the transistor track holds no error after the step")
    return float(np.max(np.abs(model_errors - transistor_errors)) / largest)


# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------
def average_power(time, current, supply, start, stop):
    """Mean power delivered by a supply source over [start, stop], in W.

    current is the source branch current as ngspice gives it, negative while
    the source delivers power. supply is a voltage or a waveform on the same
    time points. Integration is trapezoidal over the actual samples.
    """
    time, current = _waveform(time, current)
    if np.ndim(supply) == 0:
        supply = np.full(time.size, _number(supply, "supply"))
    else:
        supply = _array(supply, "supply")
        if supply.size != time.size:
            raise MeasureError(f"supply has {supply.size} samples, time has {time.size}")
    grid, samples = window_samples(time, -supply * current, start, stop)
    mean = trapezoid(grid, samples) / (grid[-1] - grid[0])

    # A source that absorbs power on average means a reversed current probe
    # or the wrong source, and a negative figure would pass a maximum limit.
    if mean <= 0:
        raise MeasureError(f"supply delivers no power ({mean:.6g} W), check the current sign")
    return mean


# ---------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------
HARMONICS = 8


def reference_spur(time, vctrl, reference_edges, gain, reference, periods=4, least=1e-9):
    """Reference sideband of the output in dBc, from the control ripple through the oscillator gain.

    The fundamental of vctrl at the reference rate is taken over the last
    periods whole reference periods, fitted together with a straight line
    and the next harmonics, so a loop still pulling in adds no sawtooth. Its peak
    amplitude A frequency-modulates the output with index gain * A /
    reference, and each first sideband then lies at 20 log10(index / 2).
    """
    time, vctrl = _waveform(time, vctrl)
    edges = _array(reference_edges, "reference_edges", 2)
    _increasing(edges, "reference_edges")
    gain = _number(gain, "gain")
    reference = _number(reference, "reference")
    if gain <= 0 or reference <= 0:
        raise MeasureError("gain and reference must be positive")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError("periods must be a positive integer")

    # last whole periods inside the waveform
    covered = edges[(edges >= time[0]) & (edges <= time[-1])]
    if covered.size < periods + 1:
        raise MeasureError(f"{covered.size} reference edges in the waveform, {periods + 1} needed")
    start, stop = covered[-periods - 1], covered[-1]
    span = stop - start
    if abs(span * reference - periods) > 0.05 * periods:
        raise MeasureError(f"{periods} reference periods span {span * 1e9:.3f} ns, not {periods / reference * 1e9:.3f} ns")

    # window on the waveform's own samples, its ends interpolated
    grid, values = window_samples(time, vctrl, start, stop)
    if grid.size < 8 * periods:
        raise MeasureError(f"{grid.size} samples over {periods} reference periods, too few")

    # line and harmonics fitted together, weighted by each sample's share of
    # the window, because a line fitted alone takes part of the fundamental
    weights = np.sqrt(np.concatenate(([0.0], np.diff(grid))) / 2 + np.concatenate((np.diff(grid), [0.0])) / 2)
    phase = 2 * np.pi * (grid - start) / (span / periods)
    columns = [np.ones(grid.size), (grid - start) / span]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    amplitude = float(np.hypot(solution[2], solution[3]))
    if amplitude < least:
        raise MeasureError(f"vctrl carries {amplitude:.3g} V of ripple at the reference rate, too little to judge")
    return 20 * np.log10(gain * amplitude / reference / 2)


# ---------------------------------------------------------------------------
# Half-rate outputs
# ---------------------------------------------------------------------------
def _whole(count, name, least=1):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < least:
        raise MeasureError(f"{name} must be a whole number, at least {least}")
    return int(count)


def _one_each(rises, events, what):
    """The single event inside each cycle [rises[k], rises[k + 1])."""
    first = np.searchsorted(events, rises)
    counts = np.diff(first)
    odd = np.flatnonzero(counts != 1)
    if odd.size:
        raise MeasureError(f"the cycle from {rises[odd[0]]:.6g} s holds {counts[odd[0]]} {what}, not one")
    return events[first[:-1]]


def _rises_from(time, values, level, start, what):
    rises = crossings(time, values, level, "rise")
    if start is not None:
        rises = rises[rises >= _number(start, "start")]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings of {what} after start, a whole cycle needs 2")
    return rises


def duty_trace(time, values, level, start=None):
    """(start, duty) of every whole cycle from start on, rise to rise, with values above level."""
    rises = _rises_from(time, values, level, start, "the output")
    falls = crossings(time, values, level, "fall")
    inside = _one_each(rises, falls, "falling edges")
    return rises[:-1], (inside - rises[:-1]) / np.diff(rises)


def spacing_trace(time, first, second, level, start=None):
    """(start, degrees) of every whole cycle of first from start on: the rise of second after the rise of first.

    The rise of second is taken within the same cycle of first, so the two
    outputs exchanged read 360 degrees less the spacing.
    """
    time, first = _waveform(time, first)
    _, second = _waveform(time, second)
    rises = _rises_from(time, first, level, start, "the first output")
    later = crossings(time, second, level, "rise")
    inside = _one_each(rises, later, "rising edges of the second output")
    return rises[:-1], (inside - rises[:-1]) / np.diff(rises) * 360


def last_cycles(time, values, level, cycles):
    """Rising crossings that bound the last cycles whole cycles, whose periods lie within 10% of their median."""
    cycles = _whole(cycles, "cycles")
    rises = crossings(time, values, level, "rise")
    if rises.size < cycles + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole cycles, the last {cycles} are judged")
    rises = rises[-cycles - 1:]
    periods = np.diff(rises)
    middle = np.median(periods)
    if np.any(np.abs(periods - middle) > 0.1 * middle):
        raise MeasureError(f"the last {cycles} periods range from {periods.min():.4g} to {periods.max():.4g} s, "
                           f"not one steady clock")
    return rises


def duty(time, values, level, cycles=16):
    """Mean duty of the last cycles whole cycles."""
    rises = last_cycles(time, values, level, cycles)
    _, duties = duty_trace(time, values, level, rises[0])
    return float(np.mean(duties))


def spacing(time, first, second, level, cycles=16):
    """Mean spacing in degrees over the last cycles whole cycles of first."""
    rises = last_cycles(time, first, level, cycles)
    last_cycles(time, second, level, cycles)
    _, degrees = spacing_trace(time, first, second, level, rises[0])
    return float(np.mean(degrees))


def swing(time, values, supply, level, cycles=16):
    """Least high level less the highest low level over the last cycles whole cycles, as a share of supply.

    Each level is read in the middle of its half cycle, so an overshoot at
    the edge does not count and an output that never settles reads low.
    """
    supply = _number(supply, "supply")
    if supply <= 0:
        raise MeasureError("supply must be positive")
    rises = last_cycles(time, values, level, cycles)
    falls = _one_each(rises, crossings(time, values, level, "fall"), "falling edges")
    highs = np.interp((rises[:-1] + falls) / 2, time, values)
    lows = np.interp((falls + rises[1:]) / 2, time, values)
    return float((highs.min() - lows.max()) / supply)


def settle_within(times, values, low, high, start):
    """Time from start until a per-cycle trace enters [low, high] for the last time.

    The result is the start of the first cycle after the last one outside
    the bounds, less start, and 0 when none lies outside. A trace that ends
    outside raises, because it has not settled.
    """
    times = _array(times, "times")
    values = _array(values, "values")
    if times.size != values.size:
        raise MeasureError(f"times has {times.size} entries, values has {values.size}")
    _increasing(times, "times")
    low, high, start = _number(low, "low"), _number(high, "high"), _number(start, "start")
    if not low < high:
        raise MeasureError("low must lie below high")
    after = times >= start
    if not np.any(after):
        raise MeasureError("no cycle at or after start")
    times, values = times[after], values[after]
    outside = np.flatnonzero((values < low) | (values > high))
    if not outside.size:
        return 0.0
    if outside[-1] == values.size - 1:
        raise MeasureError(f"not settled, the last cycle reads {values[-1]:.6g}, outside {low:.6g} to {high:.6g}")
    return float(times[outside[-1] + 1] - start)


def latest_settle(traces, start):
    """(name, time) of the trace that settles last, traces as {name: (times, values, low, high)}."""
    if not isinstance(traces, dict) or not traces:
        raise MeasureError("traces must be a non-empty dict")
    found = {}
    for name, trace in traces.items():
        try:
            times, values, low, high = trace
        except (TypeError, ValueError) as cause:
            raise MeasureError(f"trace {name} must be (times, values, low, high)") from cause
        found[name] = settle_within(times, values, low, high, start)
    name = max(found, key=found.get)
    return name, found[name]


def duty_shift(before, after):
    """Change of duty between two readings, in percent of the period, unsigned."""
    before, after = _number(before, "before"), _number(after, "after")
    for value, name in ((before, "before"), (after, "after")):
        if not 0 < value < 1:
            raise MeasureError(f"duty {name} is {value:.6g}, not a share of the period")
    return abs(after - before) * 100
