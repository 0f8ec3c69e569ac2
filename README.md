<!-- ------------------------------------------------------------------------
README.md   ArgonTxClock transmit clock PLL
------------------------------------------------------------------------- -->
# ArgonTxClock

ArgonTxClock is a transmit clock PLL IP on SKY130 for the serializer of a
short-reach optical transceiver. It makes 0.8 to 1.2 GHz in 50 MHz steps from
a 50 MHz crystal, integer-N with N = 16 to 24. The oscillator is a ring of
three single-ended inverter stages, each starved from the top by a PMOS
current source. Its frequency is set by currents alone: a 5-bit band DAC and a
transconductor after the loop filter sink current from one summing node that
all three sources mirror.

```
 ref 50 MHz --> PFD --up/dn--> CP --vctrl--+--> GM --ifine--+
                 ^              ^ trim[4:0] LPF             v
                 | divclk       | preset                   CCO --> OUTBUF --> fout (100 fF)
                 |              |                 ib_cco -> ^ band[4:0]   +--> fdiv
                MMD <-----------+---------------------------+-----------------+
      nsel[3:0] ^               BIAS --> ib_cco, ib_gm, ib_buf
```

## 1. Results

The table below holds the figures of the last `signoff run` of this tree,
the CI run on commit 5cf7f46, which ended `SIGNOFF OPEN`. Every figure comes
from the schematics with estimated wire loads, because no block is drawn yet.
The bands bench ran at tt, ss and ff and at the two crossings (ss at -40 C, ff
at 125 C and 1.71 V). The loop bench ran the whole transistor loop at tt, ss
and ff.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Band 0 at 0.5 V | at most 0.8 GHz | 0.682 GHz | ff | bands | met, schematic |
| Band 31 at 1.2 V | at least 1.2 GHz | 1.596 GHz | ss | bands | met, schematic |
| Least band overlap | at least 0.25 band | 0.675 band | ff | bands | met, schematic |
| Band 31 at 1.2 V, slow and cold | at least 1.2 GHz | 1.402 GHz | ss, -40 C | bands | met, schematic |
| Band 0 at 0.5 V, fast and hot | at most 0.8 GHz | 0.692 GHz | ff, 125 C, 1.71 V | bands | met, schematic |
| Least band overlap, slow and cold | at least 0.25 band | 0.703 band | ss, -40 C | bands | met, schematic |
| Least band overlap, fast and hot | at least 0.25 band | 0.672 band | ff, 125 C, 1.71 V | bands | met, schematic |
| Band 0 at Vmid | at most 0.8 GHz | 0.787 GHz | ff | bands | met, schematic |
| Band 31 at Vmid | at least 1.2 GHz | 1.544 GHz | ss | bands | met, schematic |
| Band 0 at Vmid, fast and hot | at most 0.8 GHz | 0.767 GHz | ff, 125 C, 1.71 V | bands | met, schematic |
| Band 31 at Vmid, slow and cold | at least 1.2 GHz | 1.358 GHz | ss, -40 C | bands | met, schematic |
| Hold error, typical lock | at most 100 ps | 7.7 ps | tt | loop | met, schematic |
| Hold error, every corner | at most 100 ps | 15.2 ps | ss | loop | met, schematic |
| Power at 1.2 GHz into 100 fF | at most 20 mW | 2.31 mW | tt | loop | met, schematic |
| Supply pushing | at most 0.25 %/% | | | pushing | not built |
| Static phase error | at most 80 ps | | | pfdcp | not built |
| Model against transistors | at most 20% | | | loop | not built |
| Relock, cold lock, bandwidth, phase margin, jitter | | | | model | not built |
| Logic bench, reset test, flow | | | | logic, flow | not built |

The stretch rows (reference spur, 9 ps jitter) are not measured yet. Every row
that is not built stands in `signoff/pending` with its reason. The planted
fault `band_switch_label` was caught by `spec:band_overlap` (-8.6 band at ff).
The CI run took 59 minutes on 8 cores, over the 30-minute aim, because the
whole transistor loop takes 2,700 to 3,900 s of CPU a corner.

## 2. Tools

The project needs these tools of the chip machine, which no package registry
serves: `signoff` (the sign-off command), ngspice, xschem, Icarus Verilog,
Verilator and the SKY130 PDK under `$PDK_ROOT`. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending` with its reason. The
Python scripts use numpy, pytest and matplotlib from the Debian packages
`python3-numpy`, `python3-pytest` and `python3-matplotlib`. `make` and
`make check` install them with apt-get where one is missing, which needs
root.

## 3. Use

Two commands do all the set-up on a fresh machine.

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make`       | Netlists every leaf, then runs the model bench and the loop bench at the typical corner and prints their figures |
| `make check` | Netlists, lints the logic, runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The targets below run single benches or longer runs outside CI.

| Target            | What it runs                                                   |
|-------------------|----------------------------------------------------------------|
| `make bands`      | tuning curves at the typical corner                            |
| `make logic`      | the logic bench and the Icarus reset test                      |
| `make logic-lint` | Verilator lint of rtl/ with -Wall                              |
| `make crossings`  | the shortest bench of each block at the crossings of the ranges |
| `make loop-full`  | the whole transistor loop at the typical corner (about an hour of CPU) |
| `make plots`      | the PNG plots of doc/ from a finished run                      |

## 4. Tree

The tree is laid out as follows.

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| xschem/    | leaf schematics                                               |
| spice/     | levels above the leaves (mmd, pll_core) and the behavioural oscillator of the settling run |
| rtl/       | control logic                                                 |
| model/     | real-number loop model and its testbenches                    |
| benches/   | bench drivers, measurement code, development loop             |
| signoff/   | configuration, locked limits copies, part files, pending list |
| doc/       | datasheet, design review table, design notes, plots           |
| tests/     | tests of the measurement code, cases, fault patches           |
