# ---------------------------------------------------------------------------
# phase.py   impulse sensitivity, noise shaping and integrated jitter
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402


class BudgetError(loopgain.LoopError):
    pass


BOLTZMANN = 1.380649e-23

# Channel noise in place of one that ngspice gives as not a number: 4 k T
# gamma (gm + gds). gm + gds is the channel's conductance at zero drain
# voltage, so it holds in saturation and in the deep triode where ngspice
# fails (enable switches at a few mV). gamma is the long-channel 2/3. On a
# 12/0.15 um nfet_01v8 switch at 0.1 to 30 mV the kit's cards give 0.56 to
# 0.58 of 4 k T (gm + gds) at tt, while at ff and -40 C they give not a
# number up to 4 mV and fall towards zero below 100 mV (0.22 there), so
# the kit offers no better figure and 2/3 errs high (single-device .noise
# runs on the kit's models).
GAMMA = 2 / 3

# resistance of the stand-in whose noise voltage drives the VCCS
STAND_IN = 1.0

# phase grid on which cycle averages are taken
GRID = 720


def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not numeric") from None
    if array.size < minimum or not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} needs at least {minimum} finite values")
    return array


# ---------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ---------------------------------------------------------------------------
def kick_shifts(edges, kicks, settle=4, rates=(3, 6, 12, 24, 48), least=2):
    """Cycle phase of each kick, its edge shift (s, negative = edges earlier), the period and the fit residual.

    edges are the rising output edges and kicks the kick times, all between
    the second edge and the last. The edges are fitted at once by a slow
    drift plus a step at each kick. The drift is a quadratic in the edge
    number and a decay at each of the given rates (in cycles), because the
    ring is still settling from its start, faster at first. The first
    settle periods after a kick are left out, because the ring's supply
    nodes take some periods to recover and move the edges meanwhile. A
    kick's shift is its step, and its phase is its place in the cycle after
    the last edge before it, in periods of the cycle before that (0 to 1).
    """
    edges = _array(edges, "edges", 4)
    kicks = _array(kicks, "kicks", 1)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise BudgetError("edges and kicks must rise")
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-1]:
        raise BudgetError("kicks must lie between the second edge and the last")
    number = np.arange(edges.size)
    place = np.interp(kicks, edges, number)
    keep = np.ones(edges.size, dtype=bool)
    for kick in place:
        keep &= ~((number > kick) & (number < kick + settle))
    segments = np.searchsorted(place, number[keep])
    counts = np.bincount(segments, minlength=kicks.size + 1)
    if np.min(counts) < least:
        raise BudgetError(f"{np.min(counts)} settled edges between two kicks, {least} needed")

    scaled = number / number[-1]
    columns = [np.ones(edges.size), scaled, scaled ** 2] + [np.exp(-number / rate) for rate in rates]
    columns += [(number > kick).astype(float) for kick in place]
    design = np.array(columns).T
    solution = np.linalg.lstsq(design[keep], edges[keep], rcond=None)[0]
    residual = float(np.sqrt(np.mean((edges[keep] - design[keep] @ solution) ** 2)))

    last = np.floor(place).astype(int)
    phases = (kicks - edges[last]) / (edges[last] - edges[last - 1])
    if np.any(phases < 0) or np.any(phases >= 1):
        raise BudgetError("a kick falls outside the cycle after its last edge")
    return phases, solution[-kicks.size:], float(np.median(np.diff(edges))), residual


def step_tuning(edges, begin, step, settle, current):
    """Frequency change per unit current (Hz/A) of a current step at time step.

    The period before is fitted over the edges from begin to the step, the
    period after over the edges from settle after the step to the end.
    """
    edges = _array(edges, "edges", 6)
    if np.any(np.diff(edges) <= 0) or not current != 0:
        raise BudgetError("edges must rise and the step must not be zero")
    periods = []
    for inside in ((edges >= begin) & (edges < step), edges >= step + settle):
        if np.count_nonzero(inside) < 3:
            raise BudgetError(f"{np.count_nonzero(inside)} edges in a window of the current step, 3 needed")
        periods.append(np.polyfit(np.arange(np.count_nonzero(inside)), edges[inside], 1)[0])
    return (1 / periods[1] - 1 / periods[0]) / current


def sensitivity(shifts, period, charge):
    """Phase per unit charge (rad/C) from edge shifts, positive where the charge advances the phase."""
    if not charge > 0 or not period > 0:
        raise BudgetError("charge and period must be positive")
    return -2 * np.pi * _array(shifts, "shifts") / period / charge


def weights(phases, points=GRID):
    """Even cycle grid and the (grid, phase) matrix that interpolates values at phases (0 to 1) onto it.

    The interpolation is linear and periodic, the sorted phases extended by
    one on either side so that the cycle closes.
    """
    phases = _array(phases, "phases", 2)
    if np.any(phases < 0) or np.any(phases >= 1) or np.unique(phases).size != phases.size:
        raise BudgetError("phases must be distinct and lie in [0, 1)")
    grid = (np.arange(points) + 0.5) / points
    order = np.argsort(phases)
    count = phases.size
    extended = np.concatenate(([phases[order][-1] - 1], phases[order], [phases[order][0] + 1]))
    upper = np.searchsorted(extended, grid)
    share = (grid - extended[upper - 1]) / (extended[upper] - extended[upper - 1])
    matrix = np.zeros((points, count))
    np.add.at(matrix, (np.arange(points), order[(upper - 2) % count]), 1 - share)
    np.add.at(matrix, (np.arange(points), order[(upper - 1) % count]), share)
    return grid, matrix


def on_grid(phases, values, points=GRID):
    """Values at phases (0 to 1) interpolated onto an even cycle grid, periodically."""
    values = np.asarray(values, dtype=float)
    if values.shape[0] != np.size(phases):
        raise BudgetError(f"{np.size(phases)} phases, {values.shape[0]} values")
    grid, matrix = weights(phases, points)
    return grid, (matrix @ values.reshape(values.shape[0], -1)).reshape((points,) + values.shape[1:])


# ---------------------------------------------------------------------------
# Oscillator phase noise
# ---------------------------------------------------------------------------
def ring_density(frequency, kick_phases, gain, noise_phases, white, flicker, reservoir=None):
    """One-sided phase noise (rad^2/Hz) of devices injecting into one ring node.

    gain is the phase per unit charge (rad/C) at kick_phases. white and
    flicker map each device to its current noise (A^2/Hz) at noise_phases,
    one row a phase and one column a frequency. White noise adds as the
    cycle mean of gain^2 S(x). Flicker is one slow source whose strength
    follows the operating point, so it adds as the square of the cycle mean
    of gain sqrt(S(x)), with sqrt(S) interpolated between the phases.

    reservoir maps a device that takes its charge from a stage's supply
    node to that node's own phase per unit charge (rad/C). Its noise moves
    charge from the supply node into the ring node, so its gain is the ring
    node's less the supply node's.
    """
    frequency = _array(frequency, "frequency", 1)
    _, gains = on_grid(kick_phases, gain)
    _, matrix = weights(noise_phases)
    reservoir = reservoir or {}
    total = np.zeros_like(frequency)
    for name in white:
        own = gains - reservoir.get(name, 0.0)
        total += (matrix.T @ own ** 2) / own.size @ np.asarray(white[name])
        if name in flicker:
            total += ((matrix.T @ own) / own.size @ np.sqrt(np.asarray(flicker[name]))) ** 2
    return total / (2 * np.pi * frequency) ** 2


def current_density(frequency, tuning, current_noise):
    """One-sided phase noise (rad^2/Hz) of a current noise (A^2/Hz) into a node of tuning df/dI (Hz/A)."""
    frequency = _array(frequency, "frequency", 1)
    return tuning ** 2 * np.asarray(current_noise, dtype=float) / frequency ** 2


def relative_gain(tuning, current, frequency):
    """Relative frequency change per relative current change, (I / f) df/dI."""
    return tuning * current / frequency


# ---------------------------------------------------------------------------
# Loop shaping
# ---------------------------------------------------------------------------
def transfers(frequency, pump, resistance, c1, c2, gain, divide, pole, period, delay):
    """Transfers to the output phase, with the arguments of loopgain.loop_gain.

    oscillator: 1 / (1 + L) on the oscillator's own phase noise
    reference:  N L / (1 + L) on reference phase, and on detector and divider
                phase referred to the reference
    pump:       rad of output phase per A of pump noise current
    resistor:   rad of output phase per V of filter resistor noise
    """
    frequency = _array(frequency, "frequency", 1)
    loop = loopgain.loop_gain(frequency, pump, resistance, c1, c2, gain, divide, pole, period, delay)
    s = 2j * np.pi * frequency
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    oscillator = 2 * np.pi * gain / (s * (1 + s / (2 * np.pi * pole)))
    closed = 1 / (1 + loop)
    return {"oscillator": closed,
            "reference":  divide * loop * closed,
            "pump":       impedance * oscillator * closed,
            "resistor":   oscillator * closed / (1 + s * resistance * c2 + c2 / c1)}


def reference_density(level_dbc):
    """One-sided phase noise (rad^2/Hz) of a flat floor given as L in dBc/Hz."""
    return 2 * 10 ** (level_dbc / 10)


def edge_density(jitter, rate):
    """One-sided phase noise (rad^2/Hz) of white edge jitter (s rms) sampled at rate (Hz)."""
    return 2 * (2 * np.pi * rate * jitter) ** 2 / rate


def resistor_noise(resistance, celsius):
    return 4 * BOLTZMANN * (celsius + 273.15) * resistance


def channel_noise(gm, gds, celsius, gamma=GAMMA):
    """Channel current noise (A^2/Hz) from the operating point, 4 k T gamma (gm + gds)."""
    conductance = float(gm) + float(gds)
    if not np.isfinite(conductance) or conductance < 0 or not celsius > -273.15:
        raise BudgetError(f"gm + gds of {conductance:.4g} S or {celsius} C cannot give a channel noise")
    return 4 * BOLTZMANN * (celsius + 273.15) * gamma * conductance


def stand_in_gain(level, celsius):
    """VCCS gain (S) that turns the 1 Ohm stand-in's noise voltage into a current noise of level (A^2/Hz)."""
    if not level >= 0:
        raise BudgetError("a channel noise level must not be negative")
    return float(np.sqrt(level / resistor_noise(STAND_IN, celsius)))


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------
def integrate(frequency, density, low, high):
    """Integral of a one-sided density over [low, high], trapezoidal in frequency."""
    frequency = _array(frequency, "frequency", 2)
    density = _array(density, "density", 2)
    if density.size != frequency.size or np.any(np.diff(frequency) <= 0):
        raise BudgetError("density must match a rising frequency grid")
    if not (frequency[0] <= low < high <= frequency[-1]) or np.any(density < 0):
        raise BudgetError(f"[{low:.4g}, {high:.4g}] Hz lies outside the grid, or the density is negative")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def jitter(frequency, density, carrier, low, high):
    """rms jitter (s) of one-sided output phase noise (rad^2/Hz) at carrier (Hz) over [low, high]."""
    return np.sqrt(integrate(frequency, density, low, high)) / (2 * np.pi * carrier)


def dominant(split):
    """Name of the largest entry of {name: jitter}."""
    if not split:
        raise BudgetError("no sources")
    return max(split, key=lambda name: split[name])
