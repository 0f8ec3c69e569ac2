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
from pfdcp import EDGE, PERIOD, MeasureError, clock_sources, detector_and_pump, net_charge

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
FIRST_EDGE  = 2e-9
RUN_LEAD    = 1.5e-9
SEGMENT     = 26e-9
WINDOW_END  = 24.5e-9
RUN_FALL    = 25.5e-9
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
    """PWL text of run, ref and div, the measuring windows and the stop time.

    Each (divide, offset) case gets its own segment: the detector is
    released, sees one edge of each clock (ref first for a positive offset),
    and is disabled again before the next segment. The window holds both
    clocks' falling edges as well as 2 ns after the later rising edge, so a
    pulse that wrongly ends or starts on a falling edge is counted.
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
    return text(run), text(ref), text(div), spans, len(cases) * SEGMENT


def deck(corner, folder, cases):
    run, ref, div, _, stop = segments(cases, corner.vdd)
    return f"""detector: net pump charge per cycle against the phase error
{corner.includes()}
.option method=trap

{clock_sources(run, ref, div)}
{detector_and_pump(corner)}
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
    _, _, _, spans, _ = segments(cases, corner.vdd)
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
