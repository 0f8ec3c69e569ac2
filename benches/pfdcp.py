#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pfdcp.py   static phase error and reset pulse of detector and pump
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
PERIOD      = 20e-9
EDGE        = 100e-12
SOURCE      = 1e3
RELEASE     = 4e-9
FIRST_EDGE  = 8e-9
SETTLE      = 1
MAX_STEP    = PERIOD / 50
TRIM        = 16
LEVELS      = (0.50, 0.85, 1.20)
# The cycles run in this order and are sorted for the crossing. A cycle's
# charge moves by about 0.7 fC for 100 ps on the cycle before it, so -100 ps
# runs last, where it leaves the other cycles as they were. It serves only
# crossings below -50 ps (-46 ps at ss and 1.20 V under mismatch), which it
# reads a few ps off.
OFFSETS     = (-50e-12, 0.0, 50e-12, -100e-12)
# The hold node is compared with vctrl over the last QUIET before the next
# pulse, because that is the offset the switch nodes carry onto vctrl when
# they turn on. Earlier in the cycle hold still follows the pulse's ripple.
QUIET       = 1e-9

MeasureError = measure.MeasureError


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def net_charge(time, current, start, stop):
    """Charge carried by current over [start, stop], trapezoidal, ends interpolated."""
    return measure.trapezoid(*measure.window_samples(time, current, start, stop))


def cycle_charges(time, current, boundaries):
    """Net charge between each pair of consecutive boundaries."""
    boundaries = measure._array(boundaries, "boundaries", 2)
    measure._increasing(boundaries, "boundaries")
    return [net_charge(time, current, start, stop) for start, stop in zip(boundaries[:-1], boundaries[1:])]


def zero_crossing(offsets, charges):
    """Offset at which the net charge crosses zero, linear between neighbours.

    The charge must change sign exactly once over the increasing offsets,
    because a second change means the detector or the run is broken.
    """
    offsets = measure._array(offsets, "offsets", 2)
    charges = measure._array(charges, "charges", 2)
    if offsets.size != charges.size:
        raise MeasureError(f"offsets has {offsets.size} entries, charges has {charges.size}")
    measure._increasing(offsets, "offsets")

    signs = np.sign(charges)
    nonzero = signs[signs != 0]
    changes = np.count_nonzero(np.diff(nonzero) != 0)
    if changes == 0:
        raise MeasureError("the net charge does not change sign over the offsets")
    if changes > 1:
        raise MeasureError(f"the net charge changes sign {changes} times over the offsets")

    exact = np.flatnonzero(charges == 0)
    if exact.size:
        return float(offsets[exact[0]])
    index = np.flatnonzero(signs[:-1] != signs[1:])[0]
    q0, q1 = charges[index], charges[index + 1]
    t0, t1 = offsets[index], offsets[index + 1]
    return float(t0 - q0 * (t1 - t0) / (q1 - q0))


def mean_difference(time, first, second, start, stop):
    """Time average of first - second over [start, stop]."""
    time, first = measure._waveform(time, first)
    _, second = measure._waveform(time, second)
    return net_charge(time, first - second, start, stop) / (stop - start)


def pulse_width(time, values, level, start, stop):
    """Width of the one pulse above level inside [start, stop]."""
    start = measure._number(start, "start")
    stop = measure._number(stop, "stop")
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling edges in the window, one pulse expected")
    if not falls[0] > rises[0]:
        raise MeasureError("the pulse falls before it rises")
    return float(falls[0] - rises[0])


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def clock(edges, high, vdd):
    """PWL points of rising edges at the given times, each held high for high."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + high, vdd), (edge + high + EDGE, 0.0)]
    return " ".join(f"{time * 1e9:.5f}n {volts:g}" for time, volts in points)


def schedule(offsets):
    """Reference edges, divided-clock offsets per cycle, and the measured cycles."""
    offsets = [0.0] * SETTLE + list(offsets)
    edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(offsets))]
    return edges, offsets


def detector_and_pump(corner):
    """Deck lines shared by the pump benches: supplies, codes, blocks and their loads."""
    trim = [f"vtrim{bit} trim{bit} 0 {corner.vdd if TRIM >> bit & 1 else 0}" for bit in range(5)]
    return f"""* supplies, enables and codes
vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
{chr(10).join(trim)}
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 {{vdd}}

* detector, pump and their loads
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc 0 ready bias
xpfd    VDD 0 run ref div up upb dn dnb pfd
xcp     VDD 0 en up upb dn dnb trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 ib_buf pump vc1 cp
vmeas   pump   vctrl 0
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm ifine gm

* next stages of the bias and gm outputs
xsum    ifine  ifine  VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=4 mult=12 m=12
xcco    ib_cco ib_cco rdeg 0 sky130_fd_pr__nfet_01v8 l=4 w=2.2 mult=4 m=4
xdeg    0      rdeg   0   sky130_fd_pr__res_high_po w=0.35 l=50 mult=4 m=4
xdcc    ib_dcc ib_dcc 0   0   sky130_fd_pr__nfet_01v8 l=4 w=1

* estimated wire loads of the core
cwup    up     0 4f
cwupb   upb    0 4f
cwdn    dn     0 4f
cwdnb   dnb    0 4f
cwvc    vctrl  0 10f
"""


def clock_sources(run, reference, divided):
    """run, ref and div from their PWL texts, each through its source impedance."""
    return f"""* release and clocks through their source impedance
vruns   runs   0 pwl({run})
rrun    runs   run {SOURCE:g}
vrefs   refs   0 pwl({reference})
rref    refs   ref {SOURCE:g}
vdivs   divs   0 pwl({divided})
rdiv    divs   div {SOURCE:g}
"""


def deck(corner, folder, offsets, divided_high=PERIOD / 2):
    edges, shifts = schedule(offsets)
    stop = edges[-1] + PERIOD / 2 + 1e-9
    reference = clock(edges, PERIOD / 2, corner.vdd)
    divided = clock([edge + shift for edge, shift in zip(edges, shifts)], divided_high, corner.vdd)
    runs = []
    for level in LEVELS:
        runs += [f"alter vhold dc={level:.3f}",
                 f"tran 10p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:.0f}p",
                 f"wrdata {folder}/level_{level:.2f}.txt i(vmeas) v(up) v(dn) v(vctrl) v(xcp.hold)"]
    return f"""pfdcp: detector and pump into the loop filter and gm, offset sweep
{corner.includes()}

* The default trtol lets 400 ps steps cross the reset pulse, which moves its
* width by up to 15 ps and the zero crossing by up to 10 ps. trtol=1.5 holds
* both within 3 ps of a run with 5 ps steps, and trtol=2 does not at ss.
.option method=trap trtol=1.5

{clock_sources(f"0 0 {RELEASE * 1e9:g}n 0 {(RELEASE + EDGE) * 1e9:g}n {{vdd}}", reference, divided)}
{detector_and_pump(corner)}
* The operating point puts the filter at the level under test through
* rhold, and the filter stays within 30 mV of it over the sweep. alter
* moves the level without the reset that an .ic change needs, a quarter of
* the run. Against .ic starts the crossings and pulse widths of samples at
* tt and ss differ by 0.06 ps or less.
vhold   hold   0 dc {LEVELS[0]:.3f}
rhold   hold   vctrl 10meg

.control
set num_threads=1
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def windows(offsets):
    """(start, stop) of each measured cycle, centred on its reference edge."""
    edges, _ = schedule(offsets)
    return [(edge - PERIOD / 2, edge + PERIOD / 2) for edge in edges[SETTLE:]]


def switch_on_window(offsets):
    """(start, stop) of the QUIET before the first edge of the cycle after zero offset."""
    edges, shifts = schedule(offsets)
    if 0.0 not in list(offsets):
        raise MeasureError("the offsets hold no zero")
    index = SETTLE + list(offsets).index(0.0) + 1
    if index >= len(edges):
        raise MeasureError("no cycle follows the zero offset")
    first = edges[index] + min(0.0, shifts[index])
    return first - QUIET, first


def level_figures(path, offsets, vdd):
    """Static phase error, pulse widths and hold offset at zero offset, from one level's run."""
    switch_on = switch_on_window(offsets)
    time, waves = measure.read_wrdata(path, ["current", "up", "dn", "vctrl", "hold"])
    spans = windows(offsets)
    charges = [net_charge(time, waves["current"], start, stop) for start, stop in spans]
    order = np.argsort(offsets)
    error = zero_crossing(np.asarray(offsets)[order], np.asarray(charges)[order])
    start, stop = spans[list(offsets).index(0.0)]
    widths = {name: pulse_width(time, waves[name], vdd / 2, start, stop) for name in ("up", "dn")}
    offset = mean_difference(time, waves["hold"], waves["vctrl"], *switch_on)
    return error, widths, offset, charges


def main():
    corner = spicerun.Corner()
    folder = corner.folder / "pfdcp"
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = spicerun.run(deck(corner, folder, OFFSETS), folder, "pfdcp")
    spicerun.note(f"pfdcp at {corner.name}: {cpu:.1f} s of CPU")

    for level in LEVELS:
        error, widths, offset, charges = level_figures(folder / f"level_{level:.2f}.txt", OFFSETS, corner.vdd)
        spicerun.note(f"vctrl {level:.2f} V: charges " + " ".join(f"{charge * 1e15:.3f}" for charge in charges)
                      + f" fC, hold offset {offset * 1e3:+.2f} mV")
        spicerun.figure("spe_ps", abs(error) * 1e12)
        spicerun.figure("pulse_up_ps", widths["up"] * 1e12)
        spicerun.figure("pulse_dn_ps", widths["dn"] * 1e12)
        spicerun.figure("hold_offset_mv", abs(offset) * 1e3)


if __name__ == "__main__":
    spicerun.entry(main, "pfdcp", MeasureError)
