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
      nsel[3:0] ^               BIAS --> ib_cco, ib_gm, ib_buf, ready
```

## 1. Results

The table below holds the worst figures of the CI run of `.ci/run` on a
fresh clone of commit 601fb12 with a copy of the shared folder beside it.
Every figure comes from the schematics with estimated wire loads, because no
block is drawn yet. The datasheet gives each figure at every corner and
names the bench behind it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Band 0 at 0.5 V | at most 0.8 GHz | 0.545 GHz | ff, 125 C, 1.71 V | met |
| Band 31 at 1.2 V | at least 1.2 GHz | 1.713 GHz | ss | met |
| Least band overlap | at least 0.25 band | 0.599 band | ss, -40 C | met |
| Band 0 and 31 at Vmid | at most 0.8, at least 1.2 GHz | 0.677, 1.650 GHz | ff, ss | met |
| Supply pushing | at most 0.25 %/% | 0.224 %/% | ff, 125 C, 1.71 V | met |
| Static phase error, 16 samples | at most 80 ps | 54.2 ps | ff | met |
| Hold error, settling run, 1 ns reference edges | at most 100 ps | 46.3 ps | tt | met |
| Count error and correction sign, ten cycles on transistors | 0 and +1 | 0 and +1 | every corner | met |
| Power at 1.2 GHz into 100 fF | at most 20 mW | 3.07 mW | tt | met |
| Relock from standby | at most 2 us | 1.82 us | tt | met, model |
| Cold lock | at most 20 us | 16.40 us | ss, -40 C | met, model |
| Bandwidth after trim | 1.8 to 3.5 MHz | 1.94 to 2.81 MHz | ff, ss | met, model |
| Phase margin after trim | at least 55 deg | 57.8 deg | ss | met, model |
| Model against settling run, phase step | at most 20% | 13.2% | ss | met |
| Model against settling run, frequency step | at most 20% | 14.2% | ss | met |
| fout duty at band 12, 1.2 V | 0.47 to 0.53 | 0.479 | ff | met |
| Logic bench, cases, reset test | 0, at least 6, 0 | 0, 25, 0 | Icarus | met |
| Integrated jitter | at most 12 ps | | | not built |
| Flow violations and slack | | | | not built |

The project's own rows (top band, cold lock, phase margin and static phase
error at ss and -40 C, drift at fixed codes, gm lag, fine span, divider
count and release, detector sign, reset pulse, the model's step against its
sampled loop gain) are in the datasheet. The reset pulse at ss and -40 C is
175 to 180 ps against its 100 to 160 ps window and is listed. The open
items, with the design targets that the crossing runs missed, stand in
`signoff/pending` with their reasons. That run took 29.3 minutes and 163.3
CPU minutes, and a run an hour later on the same machine 36.7 minutes and
215.2 CPU minutes, so the CI time and CPU sum are listed there too.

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
| `make check` | Netlists, lints the logic, runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/` on three quarters of the cores, and prints `signoff/pending` |

The targets below run single benches or longer runs outside CI.

| Target            | What it runs                                                   |
|-------------------|----------------------------------------------------------------|
| `make bands`      | tuning curves at the typical corner                            |
| `make logic`      | the logic bench and the Icarus reset test                      |
| `make logic-lint` | Verilator lint of rtl/ with -Wall                              |
| `make crossings`  | the shortest bench of each block at the crossings of the ranges |
| `make startup`    | supply-ramp start-up at ss, -40 C and 1.71 V with 1 us and 10 us ramps |
| `make loop-full`  | the whole transistor loop at the typical corner (about 35 minutes of CPU) |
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
