#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transconductor.py   gm lag, fine span and output headroom
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
from measure import MeasureError

CONTROLS      = (0.50, 0.85, 1.20)
BANDS         = (0, 16, 31)
AC_BAND       = 16
CROSSOVER     = 2.5e6
FORCED_SHARE  = 0.5
OUTPUTS       = {"m20": "pfet_01v8", "m21": "pfet_01v8", "m24": "nfet_01v8"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def read_figures(text, names):
    """{name: value} for each name printed exactly once as 'name = number'."""
    names = list(names)
    if not names:
        raise MeasureError("no figure names given")
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{name} is printed more than once")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value} is not a number") from None
        if not np.isfinite(number):
            raise MeasureError(f"{name} is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def lag_degrees(frequency, real, imaginary, target):
    """Phase lag at target relative to the lowest frequency, in degrees.

    The lowest frequency stands for DC, so it must lie at least two decades
    below target. The phase is unwrapped along the sweep and interpolated
    on a logarithmic frequency axis. A lead gives a negative lag.
    """
    frequency = measure._array(frequency, "frequency", 3)
    real = measure._array(real, "real", 3)
    imaginary = measure._array(imaginary, "imaginary", 3)
    target = measure._number(target, "target")
    if not frequency.size == real.size == imaginary.size:
        raise MeasureError("frequency, real and imaginary differ in length")
    measure._increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if not frequency[0] <= target / 100 or target > frequency[-1]:
        raise MeasureError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not hold DC and {target:.3g} Hz")
    response = real + 1j * imaginary
    if np.any(np.abs(response) == 0):
        raise MeasureError("response is zero at some frequency")

    phase = np.unwrap(np.angle(response))
    at_target = np.interp(np.log(target), np.log(frequency), phase)
    return float(np.degrees(phase[0] - at_target))


def dac_unit(supplied_low, supplied_high, codes):
    """One band DAC unit from the current a forced summing node supplies at two codes."""
    supplied_low = measure._number(supplied_low, "supplied_low")
    supplied_high = measure._number(supplied_high, "supplied_high")
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 1:
        raise MeasureError("codes must be a positive integer")
    unit = (supplied_high - supplied_low) / codes
    if unit <= 0:
        raise MeasureError(f"DAC unit {unit:.6g} A is not positive, check the code order")
    return unit


def span_units(sunk_low, sunk_high, unit):
    """Change of the sunk fine current over the control range, in DAC units."""
    sunk_low = measure._number(sunk_low, "sunk_low")
    sunk_high = measure._number(sunk_high, "sunk_high")
    unit = measure._number(unit, "unit")
    if unit <= 0:
        raise MeasureError("unit must be positive")
    return (sunk_high - sunk_low) / unit


def saturation_margin(vds, vdsat):
    """|vds| - |vdsat| in mV, negative in triode."""
    vds = measure._number(vds, "vds")
    vdsat = measure._number(vdsat, "vdsat")
    return 1e3 * (abs(vds) - abs(vdsat))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def label(control):
    return f"{round(control * 100):03d}"


def probe(device, model, quantity):
    return f"@m.xgm.x{device}.msky130_fd_pr__{model}[{quantity}]"


def operating_point(band, control):
    bits = [f"alterparam b{bit}={{vdd*{band >> bit & 1}}}" for bit in range(5)]
    tag = f"b{band}_v{label(control)}"
    lines = bits + [f"alterparam vfine={control:.3f}", "reset", "op",
                    f"let sunk_{tag} = -i(vsense)", f"let supplied_{tag} = -i(vforce)",
                    f"print sunk_{tag} supplied_{tag}"]
    if band == BANDS[-1] and control == CONTROLS[-1]:
        for device, model in OUTPUTS.items():
            lines += [f"let vds_{device} = {probe(device, model, 'vds')}",
                      f"let vdsat_{device} = {probe(device, model, 'vdsat')}",
                      f"print vds_{device} vdsat_{device}"]
    return lines


def small_signal(folder, control):
    bits = [f"alterparam b{bit}={{vdd*{AC_BAND >> bit & 1}}}" for bit in range(5)]
    return bits + [f"alterparam vfine={control:.3f}", "reset",
                   f"ac dec 20 {CROSSOVER / 1000:g} {CROSSOVER * 10:g}",
                   "let re = real(i(vsense))", "let im = imag(i(vsense))",
                   f"wrdata {folder}/ac_{label(control)}.txt re im"]


def printed_names():
    tags = [f"b{band}_v{label(control)}" for band in BANDS for control in CONTROLS]
    names = [f"{kind}_{tag}" for tag in tags for kind in ("sunk", "supplied")]
    return names + [f"{kind}_{device}" for device in OUTPUTS for kind in ("vds", "vdsat")]


def deck(corner, folder):
    runs = []
    for band in BANDS:
        for control in CONTROLS:
            runs += operating_point(band, control)
    for control in CONTROLS:
        runs += small_signal(folder, control)
    return f"""transconductor: gm into the cco summing node, with its own bias
{corner.includes()}
.param vfine=0.85 b0=0 b1=0 b2=0 b3=0 b4=0
.option method=trap

* supplies and codes
vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vcharge charge 0 0
vb4     band4  0 {{b4}}
vb3     band3  0 {{b3}}
vb2     band2  0 {{b2}}
vb1     band1  0 {{b1}}
vb0     band0  0 {{b0}}
vctrl   vctrl  0 dc {{vfine}} ac 1

* gm into the real summing node
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xgm     VDD 0 en vctrl ib_gm drain gm
vsense  drain ifine 0
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdccin  ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
cosc    osc 0 5f

* DAC unit: a second cco with its own bias and its summing node held at half
* the supply, so its summing mirror carries the same current at every code
xbiasu  VDD 0 ib_ccou ib_gmu ib_bufu ib_dccu charge readyu bias
xccou   VDD 0 en charge band4 band3 band2 band1 band0 ib_ccou forced oscu cco
vforce  forced 0 {{{FORCED_SHARE}*vdd}}
xgmu    ib_gmu ib_gmu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xpumpu  ib_bufu ib_bufu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdccinu ib_dccu ib_dccu 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
coscu   oscu 0 5f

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
def main():
    corner = spicerun.Corner()
    folder = corner.folder / "transconductor"
    text, cpu = spicerun.run(deck(corner, folder), folder, "transconductor")
    spicerun.note(f"transconductor at {corner.name}: {cpu:.1f} s of CPU")

    values = read_figures(text, printed_names())

    low, high = label(CONTROLS[0]), label(CONTROLS[-1])
    unit = dac_unit(values[f"supplied_b{BANDS[0]}_v{low}"], values[f"supplied_b{BANDS[-1]}_v{low}"],
                    BANDS[-1] - BANDS[0])

    for control in CONTROLS:
        frequency, vectors = measure.read_wrdata(folder / f"ac_{label(control)}.txt", ["re", "im"])
        spicerun.figure("lag_deg", lag_degrees(frequency, vectors["re"], vectors["im"], CROSSOVER))
    for band in BANDS:
        spicerun.figure("fine_span_units",
                        span_units(values[f"sunk_b{band}_v{low}"], values[f"sunk_b{band}_v{high}"], unit))
    for device in OUTPUTS:
        spicerun.figure("headroom_mv", saturation_margin(values[f"vds_{device}"], values[f"vdsat_{device}"]))

    middle = f"sunk_b{AC_BAND}_v"
    spicerun.figure("gm_ua_v", (values[middle + high] - values[middle + low]) / (CONTROLS[-1] - CONTROLS[0]) * 1e6)
    spicerun.figure("unit_ua", unit * 1e6)
    spicerun.figure("sunk_mid_ua", values[middle + label(CONTROLS[1])] * 1e6)


if __name__ == "__main__":
    spicerun.entry(main, "transconductor", MeasureError)
