#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# detector.py   detector characteristic over the whole phase range
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
from pfdcp import EDGE, PERIOD, SOURCE, TRIM, MeasureError, net_charge

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
SEGMENT     = 25e-9
FIRST_EDGE  = 2e-9
RUN_LEAD    = 1.5e-9
WINDOW_END  = 22.5e-9
RUN_FALL    = 23.5e-9
MAX_STEP    = PERIOD / 50
LEVEL       = 0.85
DUTY        = {16: 1 / 2, 24: 8 / 24}
PHASES      = (19e-9, 17e-9, 14e-9, 11e-9, 8e-9, 5e-9, 2e-9, 0.5e-9)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def sign_errors(offsets, charges):
    """Points whose net charge has not the sign of the offset (zero counts as wrong)."""
    offsets = measure._array(offsets, "offsets")
    charges = measure._array(charges, "charges")
    if offsets.size != charges.size:
        raise MeasureError(f"offsets has {offsets.size} entries, charges has {charges.size}")
    if np.any(offsets == 0):
        raise MeasureError("an offset of zero has no expected sign")
    return int(np.count_nonzero(np.sign(charges) != np.sign(offsets)))


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def points():
    """Offsets in run order, alternating in sign so that the filter stays near its level."""
    return [sign * phase for phase in PHASES for sign in (1, -1)]


def segments(cases, vdd):
    """PWL text of run, ref and div, and the measuring windows.

    Each (divide, offset) case gets its own segment: the detector is
    released, sees one edge of each clock (ref first for a positive offset),
    and is disabled again before the next segment. Every pulse ends before
    its segment does.
    """
    run, ref, div, spans = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], []
    for index, (divide, offset) in enumerate(cases):
        start = index * SEGMENT
        first = start + FIRST_EDGE + RUN_LEAD
        ref_edge = first + max(0.0, -offset)
        div_edge = first + max(0.0, offset)
        last = start + RUN_FALL
        run += [(start + FIRST_EDGE, 0.0), (start + FIRST_EDGE + EDGE, vdd), (last, vdd), (last + EDGE, 0.0)]
        for wave, edge, high in ((ref, ref_edge, PERIOD / 2), (div, div_edge, PERIOD * DUTY[divide])):
            fall = min(edge + high, last)
            wave += [(edge, 0.0), (edge + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        spans.append((first - 1e-9, start + WINDOW_END))

    def text(wave):
        return " ".join(f"{time * 1e9:.5f}n {volts:g}" for time, volts in wave)
    return text(run), text(ref), text(div), spans


def deck(corner, folder, cases):
    stop = len(cases) * SEGMENT
    run, ref, div, _ = segments(cases, corner.vdd)
    trim = [f"vtrim{bit} trim{bit} 0 {corner.vdd if TRIM >> bit & 1 else 0}" for bit in range(5)]
    return f"""detector: net pump charge per cycle against the phase error
{corner.includes()}
.option method=trap

* supplies, enables and codes
vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
{chr(10).join(trim)}
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 {{vdd}}

* release and clocks through their source impedance
vruns   runs   0 pwl({run})
rrun    runs   run {SOURCE:g}
vrefs   refs   0 pwl({ref})
rref    refs   ref {SOURCE:g}
vdivs   divs   0 pwl({div})
rdiv    divs   div {SOURCE:g}

* detector, pump and their loads
xbias   VDD 0 ib_cco ib_gm ib_buf bias
xpfd    VDD 0 run ref div up upb dn dnb pfd
xcp     VDD 0 en up upb dn dnb trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 ib_buf pump vc1 cp
vmeas   pump   vctrl 0
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm ifine gm

* next stages of the bias and gm outputs
xsum    ifine  ifine  VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4
xcco    ib_cco ib_cco 0   0   sky130_fd_pr__nfet_01v8 l=1 w=2

* estimated wire loads of the core
cwup    up     0 4f
cwupb   upb    0 4f
cwdn    dn     0 4f
cwdnb   dnb    0 4f
cwvc    vctrl  0 10f

.ic v(vctrl)={LEVEL} v(vc1)={LEVEL}

.control
set num_threads=1
set wr_singlescale
tran 10p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:.0f}p
wrdata {folder}/detector.txt i(vmeas) v(vctrl)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = spicerun.Corner()
    folder = corner.folder / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(divide, offset) for divide in DUTY for offset in points()]
    _, cpu = spicerun.run(deck(corner, folder, cases), folder, "detector")
    spicerun.note(f"detector at {corner.name}: {cpu:.1f} s of CPU")

    time, waves = measure.read_wrdata(folder / "detector.txt", ["current", "vctrl"])
    _, _, _, spans = segments(cases, corner.vdd)
    charges = [net_charge(time, waves["current"], start, stop) for start, stop in spans]
    for (divide, offset), charge, (_, stop) in zip(cases, charges, spans):
        spicerun.note(f"divide by {divide}, offset {offset * 1e9:+5.1f} ns: {charge * 1e15:+9.2f} fC, "
                      f"vctrl {np.interp(stop, time, waves['vctrl']):.3f} V")
    for divide in DUTY:
        picked = [index for index, case in enumerate(cases) if case[0] == divide]
        spicerun.figure("sign_errors", sign_errors([cases[index][1] for index in picked],
                                                   [charges[index] for index in picked]))


if __name__ == "__main__":
    spicerun.entry(main, "detector", MeasureError)
