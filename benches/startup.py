#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py   bias and oscillator start-up from a supply ramp
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

ROOT    = Path(__file__).resolve().parents[1]
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
RESCAP  = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}
CELLS   = ("bias", "gm", "cco", "outbuf", "div23_first")

# Sequence
RAMP    = 1.0e-6
CHARGE  = 4.0e-6
STOP    = 4.4e-6
EDGE    = 100e-12
DRIVE   = "1k"
CODE    = 16

# Windows where the ring frequency is taken, each with its own step comb
WINDOWS = {"after_ramp": (1.5e-6, 1.7e-6), "after_charge": (4.2e-6, 4.4e-6)}
COARSE  = 50e-12
POINTS  = 50
TOP     = 1.6e9


def header(process, temp, vdd):
    """Kit models at one process, with the resistor and capacitor corner that signoff pairs with it."""
    parameters, rescap = RESCAP[process]
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    names += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
              ("mismatch_factor", 1))]
    lines += [f".include {KIT / name}" for name in names]
    lines += [".option seed=1 method=trap", f".temp {temp:g}"]
    return "\n".join(lines)


def deck(process, temp, vdd):
    middle = 0.85 / 1.80 * vdd
    bits = "\n".join(f"vb{bit}     band{bit}  0 {vdd if CODE >> bit & 1 else 0}" for bit in range(5))
    step = 1 / (POINTS * TOP)
    combs = "\n".join(f"vcomb{k}  comb{k}  0 pulse(0 1 {begin:.6g} {step:.4g} {step:.4g} 0 {2 * step:.4g} "
                      f"{math.ceil((end - begin) / (2 * step))})\nrcomb{k}  comb{k}  0 1meg"
                      for k, (begin, end) in enumerate(WINDOWS.values()))
    cells = "\n".join(f'.include "{ROOT / "build/xschem" / f"{cell}.spice"}"' for cell in CELLS)
    return f"""startup: bias and cco from a supply ramp, charge held then released
{header(process, temp, vdd)}
{cells}

* supply ramp and the start-up sequence through the logic's drive
vdd     VDD     0 pwl(0 0 {RAMP} {vdd})
vcharge chd     0 pwl(0 0 {RAMP} {vdd} {CHARGE} {vdd} {CHARGE + EDGE} 0)
rcharge chd     charge {DRIVE}
ven     end     0 pwl(0 0 {RAMP} {vdd})
ren     end     en {DRIVE}
vctrl   vctrl   0 {middle:.4f}
{bits}

* step combs: every comb edge is a breakpoint, which holds the step to
* {POINTS} points a cycle of {TOP / 1e9:g} GHz inside the windows and lets it grow elsewhere
{combs}

* oscillator path and its next stages
xbias   VDD 0 ib_cco ib_gm ib_buf bias
xgm     VDD 0 en vctrl ib_gm ifine gm
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xbuf    VDD 0 osc fout fdiv outbuf
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdiv    VDD 0 VDD fdiv 0 VDD half modout div23_first
cload   fout 0 100f
chalf   half 0 5f

.control
set wr_singlescale
save v(fout) v(VDD) v(ib_cco) v(xcco.ngate) v(ifine) v(xbias.pg) i(vdd)
tran {COARSE:.4g} {STOP:.4g} 0 {COARSE:.4g}
wrdata startup.txt v(fout) v(VDD) v(ib_cco) v(xcco.ngate) v(ifine) v(xbias.pg) i(vdd)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="Supply-ramp start-up of the bias and oscillator")
    parser.add_argument("--process", default="ss", choices=sorted(RESCAP))
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--vdd", type=float, default=1.71)
    parser.add_argument("--out", default=str(ROOT / "build/startup"))
    arguments = parser.parse_args()

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    _, cpu = spicerun.run(deck(arguments.process, arguments.temp, arguments.vdd), folder, "startup")
    names = ["fout", "vdd", "ib_cco", "ngate", "ifine", "pg", "idd"]
    time, waves = measure.read_wrdata(folder / "startup.txt", names)

    # Bias: the time the DAC gate comes within 1 % of its final value
    final = waves["ngate"][-1]
    outside = abs(waves["ngate"] - final) > 0.01 * final
    settled = time[outside.nonzero()[0][-1] + 1] if outside.any() else time[0]
    spicerun.figure("ngate_final_v", final)
    spicerun.figure("ngate_settled_us", settled * 1e6)
    spicerun.figure("pg_final_v", waves["pg"][-1])

    for name, (begin, end) in WINDOWS.items():
        hertz = measure.settled_frequency(time, waves["fout"], arguments.vdd / 2, begin, end, 0, 40)
        spicerun.figure(f"frequency_{name}_ghz", hertz / 1e9)
    spicerun.note(f"startup at {arguments.process}, {arguments.temp:g} C, {arguments.vdd:g} V: {cpu:.0f} s of CPU")


if __name__ == "__main__":
    spicerun.entry(main, "startup", measure.MeasureError)
