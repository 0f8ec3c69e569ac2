#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   closed transistor loop: phase step and power
# ---------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands
import measure
import spicerun

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = 50e6
PERIOD = 1 / REFERENCE
EDGE = 100e-12
FIRST_EDGE = 2e-9
RELEASE_CYCLE = 2
STEP_AT = 1.0e-6
STEP = 1e-9
STOP = 2.5e-6
POWER_STOP = 0.8e-6
BOUND = 100e-12
LOW_SHARE = 0.55 / 1.80
HIGH_SHARE = 1.15 / 1.80


# ---------------------------------------------------------------------------
# Band choice
# ---------------------------------------------------------------------------
def choose_band(corner, target, folder):
    """Binary search at the preset level, then the nearer neighbour, as the sequencer does."""
    mid = bands.levels(corner)["mid"]
    measured = {}

    def frequency(code):
        if code not in measured:
            label = f"code{code}"
            measured[code] = bands.frequencies(corner, folder, [(label, code, mid)], label)[label]
        return measured[code]

    code = 0
    for bit in reversed(range(5)):
        if frequency(code | 1 << bit) <= target:
            code |= 1 << bit
    if code < 31 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    spicerun.note(f"band {code} for {target / 1e9:.3f} GHz at {corner.name}: {frequency(code) / 1e9:.4f} GHz at Vmid")
    return code


def choose_trim(corner, band, divide, folder):
    """Pump trim from two counts at the Vlo and Vhi presets, as the trim step does.

    The loop gain goes as Icp R Kv / N, so Icp follows N / Kv from the design
    point of 90 uA at N = 20 and 140 MHz/V.
    """
    low, high = LOW_SHARE * corner.vdd, HIGH_SHARE * corner.vdd
    found = bands.frequencies(corner, folder, [("vlo", band, low), ("vhi", band, high)], "trim")
    gain = measure.tuning_gain(found["vlo"], found["vhi"], low, high)
    trim = measure.pump_trim(gain, divide)
    spicerun.note(f"trim {trim} at band {band}, N = {divide}: {gain / 1e6:.1f} MHz/V at {corner.name}")
    return trim, gain


# ---------------------------------------------------------------------------
# Transistor loop deck
# ---------------------------------------------------------------------------
def reference(stop, step_at=None):
    """PWL of the reference with real edges, delayed by STEP from step_at on."""
    points, cycle = ["0 0"], 0
    while cycle * PERIOD < stop:
        start = cycle * PERIOD + FIRST_EDGE + (STEP if step_at is not None and cycle * PERIOD >= step_at else 0)
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {{vdd}}",
                   f"{start + PERIOD / 2:.6e} {{vdd}}", f"{start + PERIOD / 2 + EDGE:.6e} 0"]
        cycle += 1
    return " ".join(points)


def bits(prefix, value, width):
    return [f"{prefix}{bit}" for bit in reversed(range(width))], [value >> bit & 1 for bit in reversed(range(width))]


def loop_deck(corner, title, divide, band, trim, stop, step_at, save):
    nets, levels = [], []
    for prefix, value, width in (("band", band, 5), ("trim", trim, 5), ("nsel", divide - 16, 4)):
        names, values = bits(prefix, value, width)
        nets += names
        levels += values
    codes = "\n".join(f"v{net:<7} {net:<7} 0 {'{vdd}' if level else '0'}" for net, level in zip(nets, levels))
    release = FIRST_EDGE + RELEASE_CYCLE * PERIOD + EDGE + 0.3e-9
    return f"""{title}
{corner.includes(ROOT / "spice/mmd.spice", ROOT / "spice/pll_core.spice")}
.option method=trap

* supplies and static codes
vdd      VDD     0 {{vdd}}
ven      en      0 {{vdd}}
vcharge  charge  0 0
vpsel1   psel1   0 0
vpsel0   psel0   0 0
vpreset  preset  0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 0.1e-9:.4e} 0)
vrun     run     0 pwl(0 0 {release:.4e} 0 {release + 0.1e-9:.4e} {{vdd}})
{codes}

* reference through its source impedance
vref     refsrc  0 pwl({reference(stop, step_at)})
rref     refsrc  ref 1k

* core and serializer load
xpll     VDD 0 en run ref charge {" ".join(nets[:5])} {" ".join(nets[5:10])} {" ".join(nets[10:])}
+        preset psel1 psel0 fout divclk vctrl pll_core
cload    fout    0 100f

* the ring leaves its balanced operating point at once
.ic v(xpll.osc)=0

.control
set wr_singlescale
tran 10p {stop:.4e} 0 20p
wrdata {save} v(ref) v(divclk) v(vctrl) i(vdd)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def closed_loop(corner, folder, divide, name, stop, step_at):
    """Codes chosen as the calibration does, then one run of the transistor loop."""
    codes = folder / f"band{divide}"
    band = choose_band(corner, divide * REFERENCE, codes)
    trim, gain = choose_trim(corner, band, divide, codes)
    save = folder / f"{name}.txt"
    deck = loop_deck(corner, f"loop: {name} at N = {divide}", divide, band, trim, stop, step_at, save)
    _, cpu = spicerun.run(deck, folder, name)
    time, waves = measure.read_wrdata(save, ["ref", "divclk", "vctrl", "supply"])
    figures = {f"band_{name}": band, f"trim_{name}": trim, f"kv_{name}_mhz_v": gain / 1e6, f"cpu_{name}_s": cpu}
    return time, waves, figures


def phase_track(time, waves, vdd):
    """Phase error at each reference edge from five cycles before the step on."""
    window = STEP_AT - 5 * PERIOD
    reference_edges = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    divided_edges = measure.crossings(time, waves["divclk"], vdd / 2, "rise")
    return measure.phase_errors(reference_edges[reference_edges >= window],
                                divided_edges[divided_edges >= window - PERIOD])


def phase_step(corner, folder):
    time, waves, figures = closed_loop(corner, folder, 20, "step", STOP, STEP_AT)
    times, errors = phase_track(time, waves, corner.vdd)
    return {"hold_error_ps": measure.hold_error(errors, 8) * 1e12,
            "settling_us": measure.settling_time(times, errors, BOUND, STEP_AT) * 1e6, **figures}


def power(corner, folder):
    time, waves, figures = closed_loop(corner, folder, 24, "power", POWER_STOP, None)
    watts = measure.average_power(time, waves["supply"], corner.vdd, POWER_STOP - 10 * PERIOD, POWER_STOP)
    return {"power_mw": watts * 1e3, **figures}


def main():
    corner = spicerun.Corner()
    folder = corner.folder / "loop"
    # Power is specified at the typical corner alone, so only there is the
    # second run spent.
    stages = [phase_step, power] if corner.name == "tt" else [phase_step]
    with ThreadPoolExecutor(len(stages)) as pool:
        runs = [pool.submit(stage, corner, folder) for stage in stages]
        results = [run.result() for run in runs]
    for result in results:
        for name, value in result.items():
            spicerun.figure(name, value)


if __name__ == "__main__":
    spicerun.entry(main, "loop", measure.MeasureError)
