# ---------------------------------------------------------------------------
# decks.py   kick transient and .noise decks of the budget
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402

from .phase import BudgetError  # noqa: E402

# ---------------------------------------------------------------------------
# Run constants
# ---------------------------------------------------------------------------
STEPS_PER_CYCLE = 200
KICKS           = 20
KICK_CURRENT    = 50e-6
KICK_RISE       = 5e-12
KICK_WIDTH      = 10e-12
# The ring settles within some 25 ns of its start, so the first kick waits
# for 35 ns, and the drift left is fitted. Kicks are 6.118 cycles apart, so
# the golden ratio spreads their phases over the cycle whatever the period.
FIRST_KICK      = 35e-9
KICK_SPACING    = 6.118
# A current step into vs1 after the last kick gives stage 1's own df/dI.
# The supply nodes take some six cycles to follow it.
SUPPLY_STEP     = 0.5e-6
STEP_SETTLE     = 8
STEP_WINDOW     = 6
FROZEN_PHASES   = 16
NOISE_SWEEP     = "dec 5 1k 100meg"
RING_NODES      = ("n1", "n2", "n3", "vs1", "vs2", "vs3")


def kick_charge():
    """Charge of one trapezoidal kick (C)."""
    return KICK_CURRENT * (KICK_WIDTH + KICK_RISE)


def kick_times(frequency, count=KICKS):
    return FIRST_KICK + np.arange(count) * KICK_SPACING / frequency


def step_time(frequency):
    """Time of the supply current step, a cycle more than a kick spacing after the last kick."""
    return kick_times(frequency)[-1] + (KICK_SPACING + 1) / frequency


# ---------------------------------------------------------------------------
# Kick transient
# ---------------------------------------------------------------------------
def kick_deck(corner, path, vctrl, frequency, save):
    """The oscillator path with charge kicks into ring node n1, then a current step into vs1, one run."""
    kicks = kick_times(frequency)
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.6e} 0", f"{kick + KICK_RISE:.6e} {KICK_CURRENT:g}",
                   f"{kick + KICK_RISE + KICK_WIDTH:.6e} {KICK_CURRENT:g}",
                   f"{kick + 2 * KICK_RISE + KICK_WIDTH:.6e} 0"]
    step = 1 / (STEPS_PER_CYCLE * frequency)
    supply = step_time(frequency)
    stop = supply + (STEP_SETTLE + STEP_WINDOW) / frequency
    waves = " ".join(["v(fout)", "v(ifine)"] + [f"v(xcco.{node})" for node in RING_NODES])
    return f"""budget: ring impulse sensitivity, {len(kicks)} charge kicks into n1
{corner.includes()}
.option method=trap

vdd     VDD    0 {{vdd}}
ven     en     0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vctrl   vctrl  0 {vctrl:.4f}
{path}
* kicks into the first ring node, from outside the cell
ikick   0 xcco.n1 pwl({' '.join(points)})
istep   0 xcco.vs1 pwl(0 0 {supply:.6e} 0 {supply + 2 * KICK_RISE:.6e} {SUPPLY_STEP:g})

.control
set num_threads=1
set wr_singlescale
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {save} {waves}
.endc
.end
"""


def run_kicks(corner, folder, path, vctrl, frequency):
    """Time, node waves, rising fout edges and kick times of the kick run, and its CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    save = folder / "kicks.txt"
    save.unlink(missing_ok=True)
    _, seconds = spicerun.run(kick_deck(corner, path, vctrl, frequency, save.name), folder, "kicks")
    time, waves = measure.read_wrdata(save, ["fout", "ifine"] + list(RING_NODES))
    edges = measure.crossings(time, waves["fout"], corner.vdd / 2, "rise")
    return time, waves, edges, kick_times(frequency), seconds


def frozen_states(time, waves, edges, before, count=FROZEN_PHASES):
    """Node voltages at count phases of the last whole cycle that ends before the given time.

    Phase 0 is a rising fout edge, as for the kicks. Returns the phases and
    {node: voltages}.
    """
    edges = edges[edges < before]
    if edges.size < 2:
        raise BudgetError("no whole cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    phases = (np.arange(count) + 0.5) / count
    times = start + phases * (stop - start)
    return phases, {node: np.interp(times, time, waves[node]) for node in RING_NODES}


# ---------------------------------------------------------------------------
# Frozen-ring .noise
# ---------------------------------------------------------------------------
def noise_deck(corner, path, vctrl, summing, phases, states, currents):
    """Current noise into held nodes, the ring frozen at each phase.

    Every ring and supply node is held by a voltage source at its transient
    value, and ifine at its own level. A CCVS of 1 Ohm turns the current
    through a hold into the .noise output, so the output noise is the
    node's short-circuit current noise in A/rtHz. Run with a summary count,
    ngspice lists each device's share. The charge switch is opened for the
    analysis, so the DAC gate filter is in place as in lock. Each analysis
    takes its own hold as the input, which always has a path to the output.
    currents are the device currents printed at the first phase.
    """
    holds = "\n".join(f"vhold_{node:<4} xcco.{node} 0 dc {states[node][0]:.5f} ac 1" for node in RING_NODES)
    runs = [f"noise v(read_sum) vhold_sum {NOISE_SWEEP} 1", "setplot noise1", "write summing.raw",
            f"noise v(read_src) vhold_vs1 {NOISE_SWEEP} 1", "setplot noise3", "write sources.raw"]
    for index in range(len(phases)):
        runs += [f"alter vhold_{node} dc={states[node][index]:.5f}" for node in RING_NODES]
        runs += [f"noise v(read_n1) vhold_n1 {NOISE_SWEEP} 1", f"setplot noise{2 * index + 5}",
                 f"write ring_{index:02d}.raw"]
    runs = "\n".join(runs)
    prints = "\n".join(f"print {name}" for name in list(currents) + ["i(vhold_sum)"])
    return f"""budget: current noise into the held ring, supply and summing nodes
{corner.includes()}
* KLU breaks .noise, so the Sparse solver is named
.option method=trap sparse

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vctrl   vctrl  0 {vctrl:.4f}
{path}
* holds, and their currents read out as voltages
{holds}
vhold_sum  ifine 0 dc {summing:.5f} ac 1
hread_n1   read_n1  0 vhold_n1 1
hread_s1   read_s1  0 vhold_vs1 1
hread_s2   read_s2  read_s1 vhold_vs2 1
hread_s3   read_src read_s2 vhold_vs3 1
hread_sum  read_sum 0 vhold_sum 1

.control
set num_threads=1
set filetype=ascii
alter vcharge dc=0
op
{prints}
{runs}
.endc
.end
"""


def printed(text, name):
    """Value of one 'name = value' line of an ngspice print."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise BudgetError(f"{len(found)} printed values of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise BudgetError(f"{name} = {found[0]!r} is not a number") from None


def run_noise(corner, folder, path, vctrl, summing, phases, states, currents):
    """{name: value} of the printed currents and the summing hold's, and the CPU seconds of the .noise run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    deck = noise_deck(corner, path, vctrl, summing, phases, states, currents)
    text, seconds = spicerun.run(deck, folder, "noise")
    return {name: printed(text, name) for name in list(currents) + ["i(vhold_sum)"]}, seconds


# ---------------------------------------------------------------------------
# Pump .noise
# ---------------------------------------------------------------------------
def pump_deck(corner, trim, vctrl, load):
    """The pump with both switches on, as in the reset overlap, into vctrl held by a source."""
    bits = "\n".join(f"vtrim{bit}  trim{bit} 0 {corner.vdd * (trim >> bit & 1):g}" for bit in reversed(range(5)))
    trims = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    return f"""budget: pump output current noise, trim {trim}, up and down on
{corner.includes()}
.option method=trap sparse

vdd     VDD    0 {{vdd}}
ven     en     0 {{vdd}}
vup     up     0 {{vdd}}
vupb    upb    0 0
vdn     dn     0 {{vdd}}
vdnb    dnb    0 0
vpreset preset 0 0
vpsel1  psel1  0 0
vpsel0  psel0  0 0
{bits}

* pump and filter on vctrl, held by vhold and read through hread
xbias   VDD 0 ib_cco ib_gm ib_buf 0 ready bias
xcp     VDD 0 en up upb dn dnb {trims} preset psel1 psel0 ib_buf vctrl vc1 cp
xlpf    vctrl vc1 0 lpf
xgm     VDD 0 en vctrl ib_gm fine gm
vfine   fine   0 {corner.vdd - 0.7:.3f}
{load}
vhold   vctrl  0 dc {vctrl:.4f} ac 1
hread   read   0 vhold 1

.control
set num_threads=1
set filetype=ascii
noise v(read) vhold {NOISE_SWEEP} 1
setplot noise1
write pump.raw
.endc
.end
"""


def run_pump(corner, folder, trim, vctrl, load):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump.raw").unlink(missing_ok=True)
    _, seconds = spicerun.run(pump_deck(corner, trim, vctrl, load), folder, "pump_noise")
    return seconds
