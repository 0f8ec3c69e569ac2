# ---------------------------------------------------------------------------
# wake.py   transistor core woken from standby with retained codes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop
import measure
import spicerun

ROOT = Path(__file__).resolve().parent.parent

# The logic holds the preset for WAKE_CYCLES (10) reference cycles after en
# rises, then raises run and drops the preset on one reference edge. The
# bench releases after 5 cycles to save CPU. The gm starts sinking its fine
# current 60 to 70 ns after en, and 90 ns after en the ring runs within 0.1%
# of its settled frequency at tt, ss and ff. The shorter step of the runs
# started in lock would release the ring about 16% slow at tt.
WAKE_STEP = 5
RELEASE   = WAKE_STEP * loop.PERIOD
MARGIN    = 1.01


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def wake_count_error(divided_edges, output_edges, divide, periods):
    """Sum of |output cycles - N| over the first periods divided periods."""
    divided = measure._array(divided_edges, "divided_edges", 2)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise measure.MeasureError("periods must be a positive integer")
    divide = measure._number(divide, "divide")
    if divide < 1 or divide != int(divide):
        raise measure.MeasureError(f"divide ratio {divide:g} is not a positive integer")
    if divided.size < periods + 1:
        raise measure.MeasureError(f"{divided.size} divided edges, {periods + 1} needed for {periods} periods")
    counts = measure.period_counts(divided[:periods + 1], output_edges)
    return int(sum(abs(count - divide) for count in counts))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def preset_frequency(corner, fit):
    """Output frequency of the fitted band at the Vmid preset, from the calibration points."""
    middle = round(loop.PRESET["mid"] * corner.vdd, 6)
    found = [point.frequency for point in fit.points if point.band == fit.band and point.control == middle]
    if len(found) != 1:
        raise measure.MeasureError(f"band {fit.band} has {len(found)} calibration points at Vmid")
    return found[0]


def wake_deck(corner, fit, edges, stop, step, save):
    codes = loop.bits("band", fit.band, 5) + loop.bits("trim", fit.trim, 5) + loop.bits("nsel", fit.divide - 16, 4)
    nets = [net for net, _ in codes]
    codes += [("charge", 0), ("psel1", 0), ("psel0", 0)]
    vdd = "{vdd}"
    return f"""loop: wake from standby, N = {fit.divide}, band {fit.band}, trim {fit.trim}
{corner.includes(ROOT / "spice/mmd.spice", ROOT / "spice/outputs.spice", ROOT / "spice/pll_core.spice")}
.option method=trap

* supplies and codes
* The operating point is the standby state, with en low and the preset on.
* nsel is set from the start, because the divider is held until run.
vdd       VDD      0 {vdd}
{loop.logic_input("en", f"0 0 {loop.EDGE:.4e} {vdd}")}
{loop.logic_input("run", f"0 0 {RELEASE:.4e} 0 {RELEASE + loop.EDGE:.4e} {vdd}")}
{loop.logic_input("preset", f"0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + loop.EDGE:.4e} 0")}
{loop.code_sources(codes)}

* reference through its source impedance
vref      refsrc   0 pwl({loop.reference_pwl(edges)})
rref      refsrc   ref {loop.SOURCE:g}

* core, serializer loads and the logic's clock pin
xpll      VDD 0 en run ref charge {" ".join(nets[:5])} {" ".join(nets[5:10])} {" ".join(nets[10:])}
+         preset psel1 psel0 fout fout_n divclk vctrl ready pll_core
cload     fout     0 100f
cloadn    fout_n   0 100f
cclock    divclk   0 {loop.CLOCK_PIN:.3g}

* corrector held at its preset level
.ic {loop.corrector_preset("xpll.")}

.control
{loop.control_lines()}
tran 10p {stop:.4e} 0 {step:.4e}
wrdata {save} v(ref) v(divclk) v(vctrl) v(fout) v(xpll.xpath.vc1)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def wake_run(corner, fit, folder):
    """Ten divided periods after a wake from the Vmid preset. Returns (figures, CPU seconds)."""
    frequency = preset_frequency(corner, fit)
    period = fit.divide / frequency
    stop = RELEASE + loop.EDGE / 2 + fit.latency + MARGIN * (loop.COUNT_PERIODS + 1) * period + 2e-9
    edges = loop.reference_edges(stop, first=loop.PERIOD - loop.RELEASE_LAG)
    step = loop.maximum_step(loop.LOCKED_CEILING * max(frequency, fit.divide * loop.REFERENCE))
    save = Path(folder) / "wake.txt"
    _, cpu = spicerun.run(wake_deck(corner, fit, edges, stop, step, save), folder, "wake")
    spicerun.note(f"wake: {cpu:.1f} s of CPU")

    time, waves = measure.read_wrdata(save, ["ref", "divclk", "vctrl", "fout", "vc1"])
    level = corner.vdd / 2
    references = measure.crossings(time, waves["ref"], level, "rise")
    divided = measure.crossings(time, waves["divclk"], level, "rise")
    outputs = measure.crossings(time, waves["fout"], level, "rise")
    references, divided = references[references > RELEASE], divided[divided > RELEASE]
    error = wake_count_error(divided, outputs, fit.divide, loop.COUNT_PERIODS)
    first = measure.first_offset(references, divided)

    # ring settling at the release, for the log
    before = outputs[(outputs > RELEASE - 10e-9) & (outputs < RELEASE)]
    late = outputs[(outputs > divided[0]) & (outputs < divided[loop.COUNT_PERIODS])]
    if before.size < 2 or late.size < 2:
        raise measure.MeasureError("too few output edges around the release to read the ring's frequency")
    rates = [(edges.size - 1) / (edges[-1] - edges[0]) for edges in (before, late)]
    spicerun.note(f"wake: fout {rates[0] / 1e9:.5f} GHz before the release, {rates[1] / 1e9:.5f} GHz over the "
                  f"ten periods, {frequency / 1e9:.5f} GHz at Vmid in calibration; first divided edge "
                  f"{(divided[0] - RELEASE) * 1e9:.3f} ns after the release, {first * 1e9:+.3f} ns from its "
                  f"reference edge; vctrl {np.interp(RELEASE, time, waves['vctrl']):.4f} V at the release")
    return {"wake_count_error": error, "wake_first_offset_ns": first * 1e9}, cpu
