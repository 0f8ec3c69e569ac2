# ---------------------------------------------------------------------------
# gatefit.py   large-signal fits of the band DAC gate
# ---------------------------------------------------------------------------
import numpy as np

import measure

MeasureError = measure.MeasureError

SLEW_LOW    = 0.2
SLEW_HIGH   = 0.6
SETTLE_LOW  = 0.9
SETTLE_HIGH = 0.99


def _crossing(time, share, level):
    """First time share rises through level, linear between samples."""
    index = np.flatnonzero((share[:-1] < level) & (share[1:] >= level))
    if index.size == 0:
        raise MeasureError(f"the share never rises through {level:.0%}")
    i = index[0]
    return time[i] + (level - share[i]) / (share[i + 1] - share[i]) * (time[i + 1] - time[i])


def _share(time, values, final):
    time, values = measure._waveform(time, values)
    final = measure._number(final, "final")
    if final <= 0:
        raise MeasureError("final value must be positive")
    return time, values / final


def charge_fit(time, values, final, stop=None):
    """Slew rate (share per second) and settling time constant of a charge from empty.

    values is the unit current or any quantity that rises toward final. The
    slew is the slope between 20% and 60% of final. The time constant comes
    from the slope of ln(1 - share) while share lies between 90% and 99%,
    up to stop.
    """
    time, share = _share(time, values, final)
    if stop is not None:
        keep = time <= measure._number(stop, "stop")
        time, share = time[keep], share[keep]
        if time.size < 2:
            raise MeasureError("fewer than two samples before stop")

    # Slew
    low, high = _crossing(time, share, SLEW_LOW), _crossing(time, share, SLEW_HIGH)
    slew = (SLEW_HIGH - SLEW_LOW) / (high - low)

    # Settling after the slew
    start = _crossing(time, share, SETTLE_LOW)
    end = _crossing(time, share, SETTLE_HIGH)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three samples between 90% and 99% of final")
    slope = np.polyfit(time[inside], np.log(1 - share[inside]), 1)[0]
    if slope >= 0:
        raise MeasureError("the share does not approach final")
    return float(slew), float(-1 / slope)


def settled_at(time, values, final, tolerance=0.01):
    """Time after which values stay within tolerance of final."""
    time, share = _share(time, values, final)
    outside = np.flatnonzero(np.abs(share - 1) > tolerance)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError(f"still outside {tolerance:.0%} of final at the end of the run")
    return float(time[outside[-1] + 1])


def error_at(time, values, final, when):
    """Relative error from final at one time inside the run."""
    time, share = _share(time, values, final)
    when = measure._number(when, "when")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, share) - 1)


def first_rise(time, values, level):
    """First rising crossing of level, for a logic output such as ready."""
    edges = measure.crossings(time, values, level, "rise")
    if edges.size == 0:
        raise MeasureError(f"never rises through {level:.3g}")
    return float(edges[0])
