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
import gatefit
import measure
import spicerun

ROOT    = Path(__file__).resolve().parents[1]
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
RESCAP  = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}
CELLS   = ("bias", "gm", "cco", "outbuf", "dcc", "div23_first")

# Supply ramps
RAMPS   = {"ramp_1us": 1e-6, "ramp_10us": 10e-6}

# START step of the sequencer, in reference cycles after ready rises
CYCLE       = 20e-9
HOLD        = 75
SETTLE      = 25
PRESET      = 0.2e-6
TOLERANCE   = 0.01

# Drive
EDGE    = 1e-9
DRIVE   = "1k"
CODE    = 16

# The ready time is known only after the run, so the fine step comb spans
# the window where the search can open, from a ready estimate at the
# expected threshold. A window opening outside it fails the run.
THRESHOLD   = 1.55
READY_SLACK = (-0.4e-6, 0.6e-6)
MEASURE     = 0.15e-6
COARSE      = 50e-12
POINTS      = 50
TOP         = 1.6e9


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


def search_opening(ready):
    """First search window after ready: charge held, ring settle, then the preset settle."""
    return ready + (HOLD + SETTLE) * CYCLE + PRESET


def window(ramp, vdd):
    """Span of the step comb and the stop time for one ramp."""
    estimate = search_opening(ramp * min(THRESHOLD / vdd, 1.0))
    return estimate + READY_SLACK[0], estimate + READY_SLACK[1]


def deck(process, temp, vdd, ramp):
    middle = 0.85 / 1.80 * vdd
    bits = "\n".join(f"vb{bit}     band{bit}  0 {vdd if CODE >> bit & 1 else 0}" for bit in range(5))
    begin, stop = window(ramp, vdd)
    step = 1 / (POINTS * TOP)
    comb = (f"vcomb   comb    0 pulse(0 1 {begin:.6g} {step:.4g} {step:.4g} 0 {2 * step:.4g} "
            f"{math.ceil((stop - begin) / (2 * step))})\nrcomb   comb    0 1meg")
    release = HOLD * CYCLE
    cells = "\n".join(f'.include "{spicerun.leaf_path(ROOT, cell)}"' for cell in CELLS)
    return f"""startup: bias and cco from a {ramp * 1e6:g} us supply ramp, charge released from ready
{header(process, temp, vdd)}
{cells}
.include "{ROOT / "spice/outputs.spice"}"

* supply ramp, en with it
vdd     VDD     0 pwl(0 0 {ramp:.4g} {vdd})
ven     end     0 pwl(0 0 {ramp:.4g} {vdd})
ren     end     en {DRIVE}
vctrl   vctrl   0 {middle:.4f}
{bits}

* Sequencer stand-in: a timer starts when ready rises, and charge falls
* {HOLD} cycles later with a {EDGE * 1e9:g} ns edge through the logic's drive. The
* synchronizer's two cycles are left out, which moves the release earlier.
btimer  0       timer   i = 1e-6 * u(v(ready) - {vdd / 2:.4f})
ctimer  timer   0       1p
bcharge chd     0       v = v(VDD) * 0.5 * (1 - tanh((v(timer) - {release * 1e6:.4f}) / {EDGE * 1e6:.4g}))
rcharge chd     charge  {DRIVE}

* step comb: every comb edge is a breakpoint, which holds the step to
* {POINTS} points a cycle of {TOP / 1e9:g} GHz where the first search window can open
{comb}

* oscillator path and its next stages, the corrector preset from charge as
* in the core
xbias   VDD 0 ib_cco ib_gm ib_buf ib_dcc charge ready bias
xgm     VDD 0 en vctrl ib_gm ifine gm
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xout    VDD 0 en charge osc ib_dcc fout fout_n fdiv outputs
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdiv    VDD 0 VDD fdiv 0 VDD half modout div23_first
cload   fout 0 100f
cloadn  fout_n 0 100f
chalf   half 0 5f
cready  ready 0 5f

.control
set num_threads=1
set wr_singlescale
save v(fout) v(VDD) v(ib_cco) v(xcco.ngate) v(ready) v(charge) i(vdd)
tran {COARSE:.4g} {stop:.4g} 0 {COARSE:.4g}
wrdata startup.txt v(fout) v(VDD) v(ib_cco) v(xcco.ngate) v(ready) v(charge) i(vdd)
.endc
.end
"""


def figures(time, waves, vdd, ramp):
    """Ready, gate settling, search opening and the ring frequency there, all in seconds and hertz."""
    ready = gatefit.first_rise(time, waves["ready"], vdd / 2)
    release = gatefit.first_rise(time, vdd - waves["charge"], vdd / 2)
    opening = search_opening(ready)
    begin, stop = window(ramp, vdd)
    if not begin <= opening <= stop - MEASURE:
        raise measure.MeasureError(f"the search opens at {opening * 1e6:.3f} us, outside the fine window "
                                   f"{begin * 1e6:.3f} to {(stop - MEASURE) * 1e6:.3f} us")

    # The gate's target is the reference node, which the filter follows once charge is low.
    target = float(waves["ib_cco"][-1])
    try:
        settled = gatefit.settled_at(time, waves["ngate"], target, TOLERANCE)
    except measure.MeasureError:
        settled = math.inf
    error = gatefit.error_at(time, waves["ngate"], target, opening)
    hertz = measure.settled_frequency(time, waves["fout"], vdd / 2, opening, opening + MEASURE, 0, 40)
    return {"ready": ready, "release": release, "settled": settled, "opening": opening, "error": error,
            "target": target, "frequency": hertz}


def main():
    parser = argparse.ArgumentParser(description="Supply-ramp start-up of the bias and oscillator")
    parser.add_argument("--process", default="ss", choices=sorted(RESCAP))
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--vdd", type=float, default=1.71)
    parser.add_argument("--ramp", choices=sorted(RAMPS), action="append")
    parser.add_argument("--out", default=str(ROOT / "build/startup"))
    arguments = parser.parse_args()

    late = []
    for name in arguments.ramp or list(RAMPS):
        ramp = RAMPS[name]
        folder = Path(arguments.out) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        _, cpu = spicerun.run(deck(arguments.process, arguments.temp, arguments.vdd, ramp), folder, "startup")
        time, waves = measure.read_wrdata(folder / "startup.txt",
                                          ["fout", "vdd", "ib_cco", "ngate", "ready", "charge", "idd"])
        found = figures(time, waves, arguments.vdd, ramp)

        spicerun.figure(f"{name}_ready_us", found["ready"] * 1e6)
        spicerun.figure(f"{name}_charge_release_us", found["release"] * 1e6)
        spicerun.figure(f"{name}_gate_settled_us", found["settled"] * 1e6)
        spicerun.figure(f"{name}_search_us", found["opening"] * 1e6)
        spicerun.figure(f"{name}_gate_error_pct", found["error"] * 100)
        spicerun.figure(f"{name}_frequency_ghz", found["frequency"] / 1e9)
        spicerun.note(f"{name} at {arguments.process}, {arguments.temp:g} C, {arguments.vdd:g} V: "
                      f"gate target {found['target']:.4f} V, {cpu:.0f} s of CPU")
        if found["settled"] >= found["opening"]:
            late.append(name)

    if late:
        raise measure.MeasureError(f"the DAC gate is not within {TOLERANCE:.0%} when the search opens: "
                                   + ", ".join(late))


if __name__ == "__main__":
    spicerun.entry(main, "startup", measure.MeasureError)
