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
all three sources mirror. A tap inverter on one ring node and a driver feed
the output buffer, which gives two half-rate clocks 180 degrees apart, fout_p and
fout_n, each into 100 fF, and a duty corrector sets the buffer's trip point
so that both run at even duty.

```
 ref 50 MHz --> PFD --up/dn--> CP --vctrl--+--> GM --ifine--+          +--corr-- DCC <-- ib_dcc
                 ^              ^ trim[4:0] LPF             v          v          ^
                 | divclk       | preset                   CCO --> OUTBUF ---+--> fout_p (100 fF)
                 |              |                 ib_cco -> ^ band[4:0] |  +---+--> fout_n (100 fF)
                MMD <-----------+---------------------------+-----------+ fdiv
      nsel[3:0] ^               BIAS --> ib_cco, ib_gm, ib_buf, ib_dcc, ready
```

## 1. Results

The table below holds the worst figures of the CI run of `.ci/run` on a
fresh clone of commit c928631 with a copy of the shared folder beside it.
The oscillator is drawn, and every bench simulates its extraction
(capacitance only); the other analog blocks are schematics with estimated
wire loads, and the logic is routed by the stock OpenROAD flow. The
integrated jitter is an estimate from .noise and the impulse sensitivity
function, made by the model bench at each corner. The datasheet
(section 7) gives every row at every corner and names the source of each.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Band 0 at 0.5 V | at most 0.8 GHz | 0.456 GHz | ff, 125 C, 1.71 V | met |
| Band 31 at 1.2 V | at least 1.2 GHz | 1.445 GHz | ss | met |
| Least band overlap | at least 0.25 band | 0.703 band | ff | met |
| Band 0 and 31 at Vmid | at most 0.8, at least 1.2 GHz | 0.555, 1.388 GHz | ff, ss | met |
| Band 31 of the drawn cco alone | at least 1.2 GHz | 1.706 GHz | ss | met, extracted |
| Supply pushing | at most 0.25 %/% | 0.125 %/% | tt | met |
| Static phase error, 16 samples, 100 ps edges on both detector inputs | at most 80 ps | 40.3 ps | ss, -40 C | met |
| Hold error, settling run, 1 ns reference edges | at most 100 ps | 26.4 ps | tt | met |
| Count error and correction sign, ten cycles on transistors | 0 and +1 | 0 and +1 | every corner | met |
| Power at 1.2 GHz, both outputs into 100 fF | at most 20 mW | 4.70 mW | tt | met |
| Reference spur (stretch) | at most -35 dBc | -58.7 dBc | ff | met |
| Detector and pump gain at lock (project row) | 0.9 to 1.3 Icp | 2.53 Icp | ss | missed, model; in `signoff/pending` |
| Relock from standby | at most 2 us | 2.08 us | ss | missed, model; in `signoff/pending` |
| Relock at ss and -40 C | at most 2 us | 2.22 us | ss, -40 C | missed, model; in `signoff/pending` |
| Cold lock | at most 20 us | 16.4 us | ss, -40 C | met, model |
| Bandwidth after trim | 1.8 to 3.5 MHz | 3.24 to 5.68 MHz | ff, ss | missed, model; in `signoff/pending` |
| Phase margin after trim | at least 55 deg | 33.4 deg | ss | missed, model; in `signoff/pending` |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps (stretch 9 ps) | 6.93 ps | ff | met, model, estimate |
| Model against settling run, phase and frequency step | at most 20% | 9.9% | tt | met |
| Half-rate duty, each output, both lock points | 0.48 to 0.52 (stretch 0.49 to 0.51) | 0.4971 to 0.5028 | tt, ss, ff | met |
| Half-rate spacing | 178 to 182 deg (stretch 179 to 181) | 180.25 to 180.61 deg | tt, ss, ff | met |
| Half-rate swing and settling | at least 0.95, at most 2 us | 0.9985, 1.23 us | ss | met |
| Divider count and release | 0 and 0 to 1 | 0 and 1 | ff | met |
| Standby: outputs and divider stopped, filter at Vmid | 0 edges, 5 mV | 0 edges, 1.05 mV | ss | met |
| Standby supply current | 580, 520, 700 uA | 554.5, 493.7, 618.8 uA | tt, ss, ff | met |
| Wake from standby, count over ten cycles on transistors | 0 | 0 | every corner | met |
| Logic bench, cases, reset test | 0, at least 6, 0 | 0, 35, 0 | Icarus | met |
| Routed logic: violations, setup and hold slack | 0, at least 0 ns | 0, 1.394 ns, 0.123 ns | slow, fast | met |

The drawn cco has its own configuration, signoff/cco.toml, with zero DRC
errors, an LVS match and a capacitance extraction; its last line in that
run was SIGNOFF PASS. The models configuration ended SIGNOFF OPEN with 76
of 85 spec items met, every failing item in `signoff/pending`, and its
five faults caught. The detector and pump give 1.50 to 2.53 Icp near the
lock point, where the model takes that gain, so the crossover after trim
lies above 3.5 MHz at tt and ss, the phase margin under 55 degrees at tt
and ss, and the relock at ss over 2 us; five attempts on the detector
are recorded in the design notes. The reset pulse at ss and -40 C (183.1
to 185.9 ps against the project's 160 ps) and the top band there (1.498
GHz against the project's 1.5 GHz) are also open. The duty and spacing
under 8 mismatch samples (0.4958 to 0.4992, 179.60 to 180.66 deg) and the
duty change through 100 us of standby (0.055% at ff, 125 C, 1.71 V) are
judged by `make outputs-long` outside CI, in its run on commit 22287ad.
The CI run of commit 8c0a231, with the same circuits and figures, took
41.4 minutes and 207.2 CPU minutes, over both the 180 CPU minutes and the
30 minutes that CI aims at; that miss is in `signoff/pending` too.

## 2. Tools

The project needs these tools of the chip machine, which no package registry
serves: `signoff` (the sign-off command), ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Verilator, Yosys with `read_slang`, OpenROAD, the
OpenROAD flow scripts under `$FLOW_HOME` and the SKY130 PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. The logic goes through the flow's stock steps up to `finish`. The
flow's own `make lvs` fails as installed on this machine and is not used. A last line of `SIGNOFF OPEN` means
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
| `make check` | Netlists, draws and extracts the cco, lints the logic, runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/` on half the cores, and prints `signoff/pending` |

The targets below run single benches or longer runs outside CI.

| Target            | What it runs                                                   |
|-------------------|----------------------------------------------------------------|
| `make layout`     | the cco's GDS from layout/cco.tcl, under build/layout          |
| `make extracted`  | the cco's extraction with its parallel devices merged, as the benches simulate it |
| `make layout-plot`| doc/cco_layout.png from the GDS                                |
| `make bands`      | tuning curves at the typical corner                            |
| `make logic`      | the logic bench and the Icarus reset test                      |
| `make logic-lint` | Verilator lint of rtl/ with -Wall                              |
| `make flow`       | the logic through the OpenROAD flow on sky130hd, under build/flow |
| `make power`      | supply power by block at 1.2 GHz, typical corner, with the outbuf and dcc metered apart |
| `make outputs-long` | the output path with 8 mismatch samples at tt and through 100 us of standby at ff, 125 C and 1.71 V, judged against their rows (about 31 minutes of CPU) |
| `make crossings`  | the shortest bench of each block and the outputs bench at the crossings of the ranges |
| `make startup`    | supply-ramp start-up at ss, -40 C and 1.71 V with 1 us and 10 us ramps |
| `make loop-full`  | the whole transistor loop at the typical corner (about 18 minutes of CPU) |
| `make plots`      | the tuning, lock and phase noise plots of doc/ from a finished run |

## 4. Tree

The tree is laid out as follows.

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| xschem/    | leaf schematics, among them outbuf and the duty corrector dcc |
| spice/     | levels above the leaves (mmd, outputs, pll_core) and the behavioural oscillator of the settling run |
| rtl/       | control logic                                                 |
| flow/      | OpenROAD flow configuration, constraints and script of the logic |
| model/     | real-number loop model and its testbenches                    |
| layout/    | Magic Tcl script of the cco, its plot, the merge of the extraction |
| budget/    | Python noise budget                                           |
| benches/   | bench drivers, measurement code, development loop             |
| signoff/   | configuration, locked limits copies, part files, pending list |
| doc/       | datasheet, design review table, design notes, plots           |
| tests/     | tests of the measurement code, cases, fault patches           |
