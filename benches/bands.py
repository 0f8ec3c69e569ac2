#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bands.py   oscillator tuning curves over every band code
# ---------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

CODES = range(32)
FINE_LOW = 0.50
FINE_HIGH = 1.20
MID_SHARE = 0.85 / 1.80
SETTLE = 4e-9
STOP = 16e-9


def levels(corner):
    return {"low": FINE_LOW, "mid": MID_SHARE * corner.vdd, "high": FINE_HIGH}


def deck(corner, folder, points):
    """One ngspice run over (label, code, vctrl) points, each written to folder/label.txt."""
    runs = []
    for label, code, volts in points:
        bits = [f"alterparam b{bit}={corner.vdd if code >> bit & 1 else 0}" for bit in range(5)]
        runs += bits + [f"alterparam vfine={volts:.4f}", "reset", f"tran 10p {STOP} 0 10p",
                        f"wrdata {folder}/{label}.txt v(fout)"]
    return f"""bands: cco with its own bias and gm, every band code
{corner.includes()}
.param vfine=0.85 b0=0 b1=0 b2=0 b3=0 b4=0
.option method=trap

* supplies and codes
vdd     VDD    0 {{vdd}}
ven     en     0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vengm   engm   0 {{vdd}}
vcharge charge 0 0
vb4     band4  0 {{b4}}
vb3     band3  0 {{b3}}
vb2     band2  0 {{b2}}
vb1     band1  0 {{b1}}
vb0     band0  0 {{b0}}
vctrl   vctrl  0 {{vfine}}

* oscillator path
xbias   VDD 0 ib_cco ib_gm ib_buf bias
xgm     VDD 0 engm vctrl ib_gm ifine gm
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco
xbuf    VDD 0 osc fout fdiv outbuf

* next stages
xpump   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdiv    VDD 0 VDD fdiv 0 VDD half modout div23_first
cload   fout 0 100f
chalf   half 0 5f

.control
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""


def frequencies(corner, folder, points, name):
    """{label: output frequency in Hz} of each point."""
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = spicerun.run(deck(corner, folder, points), folder, name)
    spicerun.note(f"{name} at {corner.name}: {cpu:.0f} s of CPU")
    found = {}
    for label, _, _ in points:
        time, waves = measure.read_wrdata(folder / f"{label}.txt", ["fout"])
        found[label] = measure.frequency(time, waves["fout"], corner.vdd / 2, SETTLE)
    return found


def main():
    corner = spicerun.Corner()
    ends = levels(corner)
    points = [(f"{level}_{code}", code, ends[level]) for level in ("low", "high") for code in CODES]
    points += [(f"mid_{code}", code, ends["mid"]) for code in (CODES[0], CODES[-1])]
    found = frequencies(corner, corner.folder / "bands", points, "bands")

    low = [found[f"low_{code}"] for code in CODES]
    high = [found[f"high_{code}"] for code in CODES]
    with open(corner.folder / "bands.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "low_hz", "high_hz"])
        for code in CODES:
            writer.writerow([code, low[code], high[code]])

    spicerun.figure("fmin_ghz", low[0] / 1e9)
    spicerun.figure("fmax_ghz", high[-1] / 1e9)
    spicerun.figure("fmin_mid_ghz", found["mid_0"] / 1e9)
    spicerun.figure("fmax_mid_ghz", found["mid_31"] / 1e9)
    for share in measure.band_overlap(low, high):
        spicerun.figure("overlap_min", share)
    spicerun.figure("kv_mhz_v", measure.tuning_gain(low[16], high[16], FINE_LOW, FINE_HIGH) / 1e6)
    spicerun.figure("step_mhz", (low[17] - low[16]) / 1e6)


if __name__ == "__main__":
    spicerun.entry(main, "bands", measure.MeasureError)
