#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# standby.py   analog core held in standby
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop
import measure
import spicerun
from loop import CLOCK_PIN, SOURCE, bits, code_sources, logic_input, reference_edges, reference_pwl

MeasureError = measure.MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
# Band and trim are held at mid scale, the codes that a reset leaves. The
# band DAC steers each unit either into the summing node or to VDD, so the
# standby current moves by under 0.5 uA from band 0 to 31, and the pump,
# the only user of trim, is off. The sequencer holds nsel at 0 in standby.
BAND        = 16
TRIM        = 16
DIVIDE      = 16

# The filter starts at the other two preset levels, so the run shows the
# preset pulling vctrl down and vc1 up.
START       = {"vctrl": "high", "vc1": "low"}

# From the start the preset comes within 1 mV of its final level in 125 ns
# at ff, 191 ns at tt and 281 ns at ss, so the window opens at 300 ns.
STOP        = 500e-9
WINDOW      = (300e-9, 500e-9)
MAX_STEP    = 0.5e-9


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def window_edges(time, values, level, start, stop):
    """Rising and falling crossings of level within [start, stop]."""
    time, values = measure._waveform(time, values)
    grid, _ = measure.window_samples(time, values, start, stop)
    edges = np.concatenate([measure.crossings(time, values, level, edge) for edge in ("rise", "fall")])
    return int(np.count_nonzero((edges >= grid[0]) & (edges <= grid[-1])))


def mean_current(time, current, start, stop):
    """Mean current delivered by a supply source over [start, stop].

    current is the source branch current as ngspice gives it, negative
    while the source delivers. Integration is trapezoidal, window ends
    interpolated.
    """
    grid, samples = measure.window_samples(time, current, start, stop)
    mean = -measure.trapezoid(grid, samples) / (grid[-1] - grid[0])

    # A reversed probe would give a negative figure that passes a maximum.
    if mean <= 0:
        raise MeasureError(f"supply delivers no current ({mean:.6g} A), check the current sign")
    return mean


def worst_deviation(time, waves, target, start, stop):
    """(name, value) of the largest |wave - target| within [start, stop], ends included."""
    if not isinstance(waves, dict) or not waves:
        raise MeasureError("waves must be a non-empty dict")
    target = measure._number(target, "target")
    worst = None
    for name, values in waves.items():
        _, samples = measure.window_samples(time, values, start, stop)
        size = float(np.max(np.abs(samples - target)))
        if worst is None or size > worst[1]:
            worst = (name, size)
    return worst


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(corner, save):
    codes = bits("band", BAND, 5) + bits("trim", TRIM, 5) + bits("nsel", DIVIDE - 16, 4)
    nets = [net for net, _ in codes]
    codes += [("charge", 0), ("psel1", 0), ("psel0", 0)]
    level = {name: loop.PRESET[name] * corner.vdd for name in loop.PRESET}
    switches = [(name, "pfet_01v8_lvt") for name in ("xmsu1", "xmsu2")]
    switches += [(name, "nfet_01v8") for name in ("xmsd1", "xmsd2")]
    probes = " ".join(f"@m.xpll.xpath.xcp.{name}.msky130_fd_pr__{model}[id]" for name, model in switches)
    return f"""standby: core held in standby, band {BAND}, trim {TRIM}, preset at Vmid
{corner.includes(ROOT / "spice/mmd.spice", ROOT / "spice/outputs.spice", ROOT / "spice/pll_core.spice")}
.option method=trap

* supplies and codes as the logic holds them in standby
vdd       VDD      0 {{vdd}}
{logic_input("en", "0 0")}
{logic_input("run", "0 0")}
{logic_input("preset", "0 {vdd}")}
{code_sources(codes)}

* reference through its source impedance
vref      refsrc   0 pwl({reference_pwl(reference_edges(STOP))})
rref      refsrc   ref {SOURCE:g}

* core, serializer loads and the logic's clock pin
xpll      VDD 0 en run ref charge {" ".join(nets[:5])} {" ".join(nets[5:10])} {" ".join(nets[10:])}
+         preset psel1 psel0 fout fout_n divclk vctrl ready pll_core
cload     fout     0 100f
cloadn    fout_n   0 100f
cclock    divclk   0 {CLOCK_PIN:.3g}

* filter away from Vmid at the start
.ic v(vctrl)={level[START["vctrl"]]:.6f} v(xpll.xpath.vc1)={level[START["vc1"]]:.6f}

.control
{loop.control_lines()}
save v(ref) v(fout) v(fout_n) v(divclk) v(vctrl) v(xpll.xpath.vc1) v(xpll.xpath.xcp.vmid) i(vdd) {probes}
tran 10p {STOP:.4e} 0 {MAX_STEP:.4e}
wrdata {save} v(ref) v(fout) v(fout_n) v(divclk) v(vctrl) v(xpll.xpath.vc1) v(xpll.xpath.xcp.vmid) i(vdd) {probes}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
NAMES = ["ref", "fout", "fout_n", "divclk", "vctrl", "vc1", "tap", "supply", "up1", "up2", "dn1", "dn2"]


def figures(time, waves, vdd):
    """Standby figures over WINDOW from the waves of one run, named as NAMES.

    fout_edges holds one count for each output, fout_p (the wave named
    fout) first.
    """
    missing = [name for name in NAMES if name not in waves]
    if missing:
        raise MeasureError(f"waves lack {', '.join(missing)}")
    start, stop = WINDOW
    level = measure._number(vdd, "vdd") / 2
    middle = loop.PRESET["mid"] * vdd
    if window_edges(time, waves["ref"], level, start, stop) < 2 * (stop - start) / loop.PERIOD - 1:
        raise MeasureError("the reference does not run through the window")

    # Each UP source and DN sink reaches vctrl or the buffer's hold node
    # through one switch of its pair, so the pair's drain currents add up to
    # the current that the pump's sources pass.
    pump = {"up": -(waves["up1"] + waves["up2"]), "dn": waves["dn1"] + waves["dn2"]}
    name, error = worst_deviation(time, {"vctrl": waves["vctrl"], "vc1": waves["vc1"]}, middle, start, stop)
    _, tap = worst_deviation(time, {"tap": waves["tap"]}, middle, start, stop)
    spicerun.note(f"Vmid {middle:.4f} V, ladder tap within {tap * 1e3:.2f} mV of it, worst is {name}")
    return {"supply_ua": mean_current(time, waves["supply"], start, stop) * 1e6,
            "fout_edges": [window_edges(time, waves[name], level, start, stop) for name in ("fout", "fout_n")],
            "divclk_edges": window_edges(time, waves["divclk"], level, start, stop),
            "vctrl_error_mv": error * 1e3,
            "pump_current_na": worst_deviation(time, pump, 0.0, start, stop)[1] * 1e9}


def main():
    corner = spicerun.Corner()
    folder = corner.folder / "standby"
    save = folder / "standby.txt"
    _, cpu = spicerun.run(deck(corner, save), folder, "standby")
    spicerun.note(f"standby at {corner.name}: {cpu:.1f} s of CPU")

    time, waves = measure.read_wrdata(save, NAMES)
    for key, value in {**figures(time, waves, corner.vdd), "cpu_s": cpu}.items():
        for each in value if isinstance(value, list) else [value]:
            spicerun.figure(key, each)


if __name__ == "__main__":
    spicerun.entry(main, "standby", MeasureError)
