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
def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is nan or inf")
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
    return reference.copy(), errors


def hold_error(errors, cycles=8):
    """Peak |error| over the last cycles entries."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError("cycles must be a positive integer")
    errors = _array(errors, "errors", cycles)
    return float(np.max(np.abs(errors[-cycles:])))


def settling_time(times, errors, bound, start):
    """Time from start after which every later |error| stays within bound.

    Only entries at or after start are judged. The result is the time of
    the first entry after the last violation, minus start.
    """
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
    times, errors = times[window], errors[window]
    outside = np.abs(errors) > bound
    if outside[-1]:
        raise MeasureError(f"not settled, last error {errors[-1]:.6g} is outside {bound:.6g}")

    violations = np.flatnonzero(outside)
    first = violations[-1] + 1 if violations.size else 0
    return float(times[first] - start)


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
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not stop > start:
        raise MeasureError("window is empty, stop must be after start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] s is outside the data")

    # Window edges interpolated
    power = -supply * current
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    mean = float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))

    # A source that absorbs power on average means a reversed current probe
    # or the wrong source, and a negative figure would pass a maximum limit.
    if mean <= 0:
        raise MeasureError(f"supply delivers no power ({mean:.6g} W), check the current sign")
    return mean
