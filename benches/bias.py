#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias.py   bias supply sensitivity and ready through a brown-out
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
import transconductor
from measure import MeasureError

# Supply step of the sensitivity run
STEP     = 0.01

# Brown-out: the supply falls from the corner's level through the ready
# threshold to BOTTOM and comes back, with a ripple on top
HOLD     = 1e-6
RAMP     = 10e-6
DWELL    = 2e-6
SETTLE   = 5e-6
BOTTOM   = 1.20
RIPPLE   = 20e-3
RIPPLE_F = 50e6
MAX_STEP = 1e-9

# ib_cco is judged over one ripple period at the ready edge, and its final
# value over the last FINAL seconds of the run
FINAL    = 1e-6

# the cco's reference diode, Mn_ref and R_deg_ref, on ib_cco, and NMOS
# diodes in place of the gm, the pump and the duty corrector
LOADS = """vprobe  ib_cco  reference 0
xref    reference reference ref_source 0 sky130_fd_pr__nfet_01v8 l=4 w=2.2 mult=4 m=4
xdegen  0 ref_source 0 sky130_fd_pr__res_high_po w=0.35 l=50 mult=4 m=4
xgm     ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdcc    ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
cready  ready 0 5f"""

SUPPLY_NAMES = ("down", "nominal", "up")
SHARES       = (1 - STEP, 1, 1 + STEP)
WAVES        = ("ramp", "supply", "ready", "current")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def sensitivity(currents, supplies):
    """Largest |%/%| of ib_cco over the step down and the step up from nominal."""
    for name in SUPPLY_NAMES:
        if name not in currents or name not in supplies:
            raise MeasureError(f"no {name} current or supply")
    steps = measure.pushing_steps(*(abs(measure._number(currents[name], f"{name} current")) for name in SUPPLY_NAMES),
                                  *(supplies[name] for name in SUPPLY_NAMES))
    return abs(measure.worst(steps)[1])


def supply_figures(text, vdd):
    """Sensitivity and nominal ib_cco from the printed currents of the supply run."""
    vdd = measure._number(vdd, "vdd")
    values = transconductor.read_figures(text, [f"current_{name}" for name in SUPPLY_NAMES])
    currents = {name: values[f"current_{name}"] for name in SUPPLY_NAMES}
    supplies = {name: vdd * share for name, share in zip(SUPPLY_NAMES, SHARES)}
    return {"supply_sensitivity_pct": sensitivity(currents, supplies),
            "ib_cco_ua": abs(currents["nominal"]) * 1e6}


def ready_edges(time, supply, ready):
    """Times where ready crosses half the supply, as (rises, falls)."""
    time, supply = measure._waveform(time, supply)
    ready = measure._array(ready, "ready", time.size)
    if ready.size != time.size:
        raise MeasureError(f"ready has {ready.size} samples, time has {time.size}")
    margin = ready - supply / 2
    return measure.crossings(time, margin, 0.0, "rise"), measure.crossings(time, margin, 0.0, "fall")


def period_mean(time, values, centre, period):
    """Mean of values over one period centred on centre, trapezoidal."""
    time, values = measure._waveform(time, values)
    centre = measure._number(centre, "centre")
    period = measure._number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    start, stop = centre - period / 2, centre + period / 2
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the period around {centre:.6g} s is outside the data")
    return measure.trapezoid(*measure.window_samples(time, values, start, stop)) / period


def brownout(time, waves, period, final):
    """Figures of one brown-out run from its waves (ramp, supply, ready, current).

    ready must start and end high and fall before it rises. Every ready
    edge counts as a toggle, so a chattering ready gives more than two. The
    current error is the worst over every rise, against the mean current
    over the last final seconds.
    """
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} wave")
    time, ramp = measure._waveform(time, waves["ramp"])
    rises, falls = ready_edges(time, waves["supply"], waves["ready"])
    current = measure._array(waves["current"], "current", time.size)
    if current.size != time.size:
        raise MeasureError(f"current has {current.size} samples, time has {time.size}")

    supply = measure._array(waves["supply"], "supply", time.size)
    if waves["ready"][0] < supply[0] / 2 or waves["ready"][-1] < supply[-1] / 2:
        raise MeasureError("ready is not high at the start and the end of the run")
    if not falls.size or not rises.size:
        raise MeasureError("ready never fell and rose again")
    if rises[0] < falls[0]:
        raise MeasureError("ready rose before it first fell")

    final = measure._number(final, "final")
    if not 0 < final < time[-1] - rises[-1]:
        raise MeasureError("the final window reaches back to the last ready edge")
    target = period_mean(time, current, time[-1] - final / 2, final)
    if target == 0:
        raise MeasureError("ib_cco is zero at the end of the run")
    errors = [abs(period_mean(time, current, edge, period) / target - 1) for edge in rises]

    fall_v = float(np.interp(falls[0], time, ramp))
    rise_v = float(np.interp(rises[-1], time, ramp))
    return {"ready_toggles": rises.size + falls.size,
            "ready_fall_v": fall_v,
            "ready_rise_v": rise_v,
            "ready_hysteresis_mv": (rise_v - fall_v) * 1e3,
            "current_at_ready_pct": max(errors) * 100,
            "current_final_ua": abs(target) * 1e6}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def supply_deck(corner):
    lines = []
    for name, share in zip(SUPPLY_NAMES, SHARES):
        lines += [f"alter vdd dc={corner.vdd * share:.6f}", "op", f"let current_{name} = i(vprobe)",
                  f"print current_{name}"]
    return f"""bias: ib_cco into the cco's reference diode at three supplies
{corner.includes()}

vdd     VDD     0 {corner.vdd:.4f}
vcharge charge  0 0
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
{LOADS}

.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""


def brownout_times():
    fall = HOLD + RAMP
    rise = fall + DWELL
    return (0, HOLD, fall, rise, rise + RAMP, rise + RAMP + SETTLE)


def brownout_deck(corner):
    times = brownout_times()
    levels = (corner.vdd, corner.vdd, BOTTOM, BOTTOM, corner.vdd, corner.vdd)
    points = " ".join(f"{time:.4g} {level:.4f}" for time, level in zip(times, levels))
    return f"""bias: ready and ib_cco through a slow brown-out with supply ripple
{corner.includes()}

* ramp, and the ripple in series on top of it
vramp   ramp    0 pwl({points})
vripple VDD     ramp sin(0 {RIPPLE:.4g} {RIPPLE_F:.4g})
vcharge charge  0 0
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
{LOADS}

.control
set num_threads=1
set wr_singlescale
tran {MAX_STEP:.4g} {times[-1]:.4g} 0 {MAX_STEP:.4g}
wrdata brownout.txt v(ramp) v(VDD) v(ready) i(vprobe)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = spicerun.Corner()
    folder = corner.folder / "bias"

    text, cpu_supply = spicerun.run(supply_deck(corner), folder, "supply")
    for name, value in supply_figures(text, corner.vdd).items():
        spicerun.figure(name, value)

    _, cpu_brownout = spicerun.run(brownout_deck(corner), folder, "brownout")
    time, waves = measure.read_wrdata(folder / "brownout.txt", WAVES)
    found = brownout(time, waves, 1 / RIPPLE_F, FINAL)
    for name, value in found.items():
        spicerun.figure(name, value)
    spicerun.note(f"bias at {corner.name}: supply run {cpu_supply:.1f} s, brown-out run "
                  f"{cpu_brownout:.1f} s of CPU")


if __name__ == "__main__":
    spicerun.entry(main, "bias", MeasureError)
