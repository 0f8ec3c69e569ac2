#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_full.py   whole transistor loop, phase step from preset
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop
import measure
import spicerun

ROOT = loop.ROOT
LEAVES = ["bias", "cco", "gm", "cp", "lpf", "pfd", "div23_first", "div23", "outbuf", "dcc"]

# Passives stay typical with the transistor section, so only the typical
# corner is a sign-off corner here. The slow and fast corners of this run
# would cost an hour each and are covered by the two-run form.
CORNERS = {"tt": (1.80, 27)}


# ---------------------------------------------------------------------------
# Corner outside signoff
# ---------------------------------------------------------------------------
def corner_files(name, folder):
    """Header and leaf netlist as signoff hands them to a command bench."""
    vdd, temp = CORNERS[name]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise spicerun.SimulationError(f"{library} does not exist")
    header = folder / "header.spice"
    header.write_text(f"* {name}\n.lib {library} {name}\n.option seed=1 method=trap\n"
                      f".temp {temp:g}\n.param vdd={vdd:g}\n")
    netlist = folder / "cells.spice"
    texts = []
    for leaf in LEAVES:
        path = spicerun.leaf_path(ROOT, leaf)
        if not path.is_file():
            raise spicerun.SimulationError(f"{path} does not exist, run make netlists extracted")
        texts.append(path.read_text())
    netlist.write_text("\n".join(texts))
    os.environ.update(SIGNOFF_CORNER=name, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED="1",
                      SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return spicerun.Corner()


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def full_deck(corner, fit, edges, release, stop, step, save):
    codes = loop.bits("band", fit.band, 5) + loop.bits("trim", fit.trim, 5) + loop.bits("nsel", fit.divide - 16, 4)
    nets = [net for net, _ in codes]
    codes += [("charge", 0), ("psel1", 0), ("psel0", 0)]
    return f"""loop_full: phase step from preset, N = {fit.divide}, band {fit.band}, trim {fit.trim}
{corner.includes(ROOT / "spice/mmd.spice", ROOT / "spice/outputs.spice", ROOT / "spice/pll_core.spice")}
.option method=trap

* supplies and codes
vdd       VDD      0 {{vdd}}
{loop.logic_input("en", "0 {vdd}")}
{loop.logic_input("run", f"0 0 {release:.4e} 0 {release + loop.EDGE:.4e} {{vdd}}")}
{loop.logic_input("preset", f"0 {{vdd}} {release:.4e} {{vdd}} {release + loop.EDGE:.4e} 0")}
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

.ic v(xpll.osc)=0 {loop.corrector_preset("xpll.")}

.control
{loop.control_lines()}
tran 10p {stop:.4e} 0 {step:.4e}
wrdata {save} v(ref) v(divclk) v(vctrl) v(fout) i(vdd)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Run and figures
# ---------------------------------------------------------------------------
def arguments():
    parser = argparse.ArgumentParser(description="Whole transistor loop: 1 ns phase step after lock from preset.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/loop_full"), help="run folder")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="corner")
    parser.add_argument("--divide", type=int, choices=[17, 19, 21, 23], default=loop.LOCK_DIVIDE,
                        help="odd N, so that the first two cells divide by three")
    return parser.parse_args()


def main():
    options = arguments()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_files(options.corner, folder)
    oscillator = loop.Oscillator(corner, folder / "oscillator")
    fit = loop.fit_corner(oscillator, options.divide)

    # Phase step after lock from the Vmid preset
    release = loop.FIRST_EDGE + loop.RELEASE_CYCLE * loop.PERIOD + loop.RELEASE_LAG
    edges = loop.reference_edges(loop.STOP, step_at=loop.STEP_AT, step=loop.STEP)
    fastest = max(point.frequency for point in fit.points)
    save = folder / "full.txt"
    deck = full_deck(corner, fit, edges, release, loop.STOP, loop.maximum_step(1.05 * fastest), save)
    loop.simulate(deck, folder, "full", "full")

    # Hold window and step response
    time, waves = measure.read_wrdata(save, ["ref", "divclk", "vctrl", "fout", "supply"])
    level = corner.vdd / 2
    references = measure.crossings(time, waves["ref"], level, "rise")
    divided = measure.crossings(time, waves["divclk"], level, "rise")
    outputs = measure.crossings(time, waves["fout"], level, "rise")
    since = loop.STEP_AT - 5 * loop.PERIOD
    times, errors = measure.phase_errors(references[references >= since], divided[divided >= since - loop.PERIOD])
    hold = times[-loop.HOLD_CYCLES - 1:]
    inside = outputs[(outputs >= hold[0]) & (outputs <= hold[-1])]
    measure.locked_frequency((inside.size - 1) / (inside[-1] - inside[0]), fit.divide, loop.REFERENCE, loop.TOLERANCE)
    window = divided[(divided >= hold[0] - loop.PERIOD / 2) & (divided < outputs[-1] - loop.PERIOD / 2)]
    counted = measure.count_error(window, references, outputs, fit.divide, window.size - 1)
    step_edge = edges[edges >= loop.STEP_AT][0]
    np.savetxt(folder / "full_phase.txt", np.column_stack([times, errors]), fmt="%.6e",
               header="reference_edge_s phase_error_s")

    figures = {"band": fit.band, "trim": fit.trim, "hold_error_ps": measure.hold_error(errors, loop.HOLD_CYCLES) * 1e12,
               "settling_us": measure.settling_time(times, errors, loop.BOUND, step_edge) * 1e6,
               "hold_count_error": counted,
               "hold_power_mw": measure.average_power(time, waves["supply"], corner.vdd, hold[0], hold[-1]) * 1e3}
    for name, value in figures.items():
        spicerun.figure(name, value)
    for stage, seconds in loop.CPU.items():
        spicerun.figure(f"cpu_{stage}_s", seconds)


if __name__ == "__main__":
    spicerun.entry(main, "loop_full", measure.MeasureError, loop.LoopError)
