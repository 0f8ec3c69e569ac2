#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_dev.py   development loop, behavioural or mixed blocks
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
import measure
import spicerun
from loop import BOUND, PERIOD, REFERENCE, STOP, reference_edges, reference_pwl, trim_code

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
DIVIDE       = 20
PRESET_UNTIL = 50e-9
STEP_AT      = 0.2e-6
MAX_STEP     = 20e-12
HOLD_CYCLES  = 8

# behavioural oscillator and pump
UNIT_FREQUENCY = 34e6
FINE_SLOPE     = 25e-6
FINE_OFFSET    = 0.5
FINE_LIMIT     = 17.5e-6
FINE_UNIT      = 5e-6
PRESET_MID     = 0.85

BLOCKS = ("bias", "cco", "gm", "cp", "lpf", "pfd", "mmd", "outbuf", "dcc")
NETLISTS = {"mmd": ["build/xschem/div23_first.spice", "build/xschem/div23.spice", "spice/mmd.spice"]}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# ---------------------------------------------------------------------------
# Default codes
# ---------------------------------------------------------------------------
def fine_units(vctrl):
    return min(FINE_LIMIT, max(0.0, FINE_SLOPE * (vctrl - FINE_OFFSET))) / FINE_UNIT


def default_band(vdd):
    """Band whose behavioural frequency at the Vmid preset is nearest N x fref."""
    units = DIVIDE * REFERENCE / UNIT_FREQUENCY - 12 - fine_units(PRESET_MID * vdd / 1.8)
    return int(min(31, max(0, round(units))))


def default_trim():
    """Trim that the calibration chooses for the behavioural oscillator gain."""
    gain = UNIT_FREQUENCY * FINE_SLOPE / FINE_UNIT
    return trim_code(DIVIDE * REFERENCE, DIVIDE * REFERENCE + 0.6 * gain, DIVIDE)


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Transistor corners with typical passives: the sign-off benches take the
# corners' resistor and capacitor sections from signoff itself.
CORNERS = {"tt": (1.80, 27), "ss": (1.71, 125), "ff": (1.89, -40)}


def models(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise spicerun.SimulationError(f"{library} does not exist")
    return f".lib {library} {corner}"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def bus(prefix, value, width):
    return [(f"{prefix}{bit}", value >> bit & 1) for bit in reversed(range(width))]


def deck(transistor, corner, band, trim, save):
    def cell(name):
        return name if name in transistor else f"beh_{name}"

    # Includes
    vdd, temp = CORNERS[corner]
    lines = [f".param vdd={vdd:g}", f".temp {temp:g}"]
    if transistor:
        lines.append(models(corner))
    lines.append(f'.include "{HERE / "behavioural.spice"}"')
    for name in BLOCKS:
        if name in transistor:
            for netlist in NETLISTS.get(name, [f"build/xschem/{name}.spice"]):
                lines.append(f'.include "{ROOT / netlist}"')
    includes = "\n".join(lines)

    # Static codes
    codes = bus("band", band, 5) + bus("trim", trim, 5) + bus("nsel", DIVIDE - 16, 4)
    codes += [("en", 1), ("charge", 0), ("psel1", 0), ("psel0", 0)]
    sources = "\n".join(f"v{net:<8} {net:<8} 0 {'{vdd}' if level else '0'}" for net, level in codes)
    band_nets = " ".join(net for net, _ in codes[0:5])
    trim_nets = " ".join(net for net, _ in codes[5:10])
    nsel_nets = " ".join(net for net, _ in codes[10:14])
    centre = "" if "cco" in transistor else f" fcenter={DIVIDE * REFERENCE:g} funit={UNIT_FREQUENCY:g}"

    return f"""* loop_dev   N = {DIVIDE}, band {band}, trim {trim}, transistor blocks: {", ".join(transistor) or "none"}
{includes}
.option method=trap

* ---- supplies and static codes ---------------------------------------------
vdd       VDD      0 {{vdd}}
vpreset   preset   0 pwl(0 {{vdd}} {PRESET_UNTIL:.4e} {{vdd}} {PRESET_UNTIL + 0.2e-9:.4e} 0)
{sources}

* ---- reference through its source impedance --------------------------------
vref      refsrc   0 pwl({reference_pwl(reference_edges(STOP, step_at=STEP_AT, step=1e-9))})
rref      refsrc   ref 1k

* ---- loop -------------------------------------------------------------------
xbias     VDD 0 ib_cco ib_gm ib_buf ib_dcc {cell("bias")}
xpfd      VDD 0 en ref div up upb dn dnb {cell("pfd")}
xcp       VDD 0 en up upb dn dnb {trim_nets} preset psel1 psel0 ib_buf vctrl vc1 {cell("cp")}
xlpf      vctrl vc1 0 {cell("lpf")}
xgm       VDD 0 en vctrl ib_gm ifine {cell("gm")}
xcco      VDD 0 en charge {band_nets} ib_cco ifine osc {cell("cco")}{centre}
xbuf      VDD 0 en osc corr fout fout_n fdiv {cell("outbuf")}
xdcc      VDD 0 en VDD fout fout_n ib_dcc corr {cell("dcc")}
xmmd      VDD 0 en fdiv {nsel_nets} div {cell("mmd")}
cload     fout     0 100f
cloadn    fout_n   0 100f
{".ic v(osc)=0" if "cco" in transistor else ""}

.control
set wr_singlescale
tran 10p {STOP:.4e} 0 {MAX_STEP:.4e}
wrdata {save} v(ref) v(div) v(vctrl)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Run and figures
# ---------------------------------------------------------------------------
def arguments():
    parser = argparse.ArgumentParser(description="Closed loop at N = 20 with a 1 ns reference phase step.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/dev"), help="run folder")
    parser.add_argument("--transistor", default="", help="blocks taken as transistor leaves, e.g. cco,gm")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="transistor corner")
    parser.add_argument("--band", type=int, help="band code (default from the behavioural oscillator)")
    parser.add_argument("--trim", type=int, help="pump trim (default from the behavioural oscillator gain)")
    options = parser.parse_args()

    options.transistor = [name.strip() for name in options.transistor.split(",") if name.strip()]
    unknown = sorted(set(options.transistor) - set(BLOCKS))
    if unknown:
        parser.error(f"unknown blocks {', '.join(unknown)}, choose from {', '.join(BLOCKS)}")
    for name in options.transistor:
        for netlist in NETLISTS.get(name, [f"build/xschem/{name}.spice"]):
            if not (ROOT / netlist).is_file():
                parser.error(f"{netlist} does not exist")
    return options


def main():
    options = arguments()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    vdd, _ = CORNERS[options.corner]
    band = default_band(vdd) if options.band is None else options.band
    trim = default_trim() if options.trim is None else options.trim
    save = folder / "loop.txt"
    transistor = [name for name in BLOCKS if name in options.transistor]
    _, cpu = spicerun.run(deck(transistor, options.corner, band, trim, save), folder, "loop")

    # Phase error
    time, waves = measure.read_wrdata(save, ["ref", "div", "vctrl"])
    reference_edges = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    divided_edges = measure.crossings(time, waves["div"], vdd / 2, "rise")
    reference_edges = reference_edges[reference_edges >= STEP_AT - 2 * PERIOD]
    times, errors = measure.phase_errors(reference_edges, divided_edges)
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors]), fmt="%.6e",
               header="reference_edge_s phase_error_s")

    spicerun.figure("hold_error_ps", measure.hold_error(errors, HOLD_CYCLES) * 1e12)
    spicerun.figure("settling_us", measure.settling_time(times, errors, BOUND, STEP_AT) * 1e6)
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    spicerun.entry(main, "loop_dev", measure.MeasureError)
