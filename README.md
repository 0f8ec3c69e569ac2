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
fresh clone of commit 0ab06c9 with a copy of the shared folder beside it.
The oscillator is drawn, and every bench simulates its extraction
(capacitance only); the other analog blocks are schematics with estimated
wire loads, and the logic is routed by the stock OpenROAD flow. The
integrated jitter is an estimate from .noise and the impulse sensitivity
function, made by the model bench at each corner. The datasheet
(section 7) gives every row at every corner and names
the source of each.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Band 0 at 0.5 V | at most 0.8 GHz | 0.500 GHz | ff, 125 C, 1.71 V | met |
| Band 31 at 1.2 V | at least 1.2 GHz | 1.585 GHz | ss | met |
| Least band overlap | at least 0.25 band | 0.701 band | ff | met |
| Band 0 and 31 at Vmid | at most 0.8, at least 1.2 GHz | 0.610, 1.524 GHz | ff, ss | met |
| Band 31 of the drawn cco alone | at least 1.2 GHz | 1.869 GHz | ss | met, extracted |
| Supply pushing | at most 0.25 %/% | 0.115 %/% | tt | met |
| Static phase error, 16 samples | at most 80 ps | 41.6 ps | ss | met |
| Hold error, settling run, 1 ns reference edges | at most 100 ps | 38.0 ps | ss | met |
| Count error and correction sign, ten cycles on transistors | 0 and +1 | 0 and +1 | every corner | met |
| Power at 1.2 GHz into 100 fF | at most 20 mW | 3.33 mW | tt | met |
| Reference spur (stretch) | at most -35 dBc | -49.5 dBc | ss | met |
| Relock from standby | at most 2 us | 1.74 us | tt | met, model |
| Cold lock | at most 20 us | 16.38 us | ss | met, model |
| Bandwidth after trim | 1.8 to 3.5 MHz | 1.96 to 2.82 MHz | ff, ss | met, model |
| Phase margin after trim | at least 55 deg | 56.9 deg | ss | met, model |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps (stretch 9 ps) | 10.38 ps | ff | met, model, estimate; stretch missed at ff |
| Model against settling run, phase step | at most 20% | 13.0% | ss | met |
| Model against settling run, frequency step | at most 20% | 13.9% | ss | met |
| Standby: output and divider stopped, filter at Vmid | 0 edges, 5 mV | 0 edges, 1.05 mV | ss | met |
| Standby supply current | 580, 520, 700 uA | 512, 458, 622 uA | tt, ss, ff | met; 516.5, 462.2, 672.6 uA with the taps before Mp_hold3 (standby bench, schematic cco) |
| Wake from standby, count over ten cycles on transistors | 0 | 0 | every corner | met |
| Logic bench, cases, reset test | 0, at least 6, 0 | 0, 35, 0 | Icarus | met |
| Routed logic: violations, setup and hold slack | 0, at least 0 ns | 0, 1.625 ns, 0.118 ns | slow, fast | met |

The drawn cco has its own configuration, signoff/cco.toml, with zero DRC
errors, an LVS match and a capacitance extraction; its last line in that
run was SIGNOFF PASS. The models configuration ended SIGNOFF OPEN, with
only the two rows of the reset pulse at ss and -40 C failing (184.2 and
186.0 ps against the project's 160 ps), both in `signoff/pending` with
three recorded attempts. Its five faults were each caught. The cold relock
(2.48 to 2.56 us at ss and -40 C in that run) is now judged by the locked
row relock_cold, which is not met and stands in `signoff/pending`. The project's
own rows (standby, bias, pump hold offset, flow crossings, the cold and hot
crossings) are in the datasheet, and the design targets that the crossing
runs missed stand in `signoff/pending` with their reasons. The run took
26.7 minutes and 125.6 CPU minutes. `signoff run --release`, run once on the
same clone, ended SIGNOFF PASS on signoff/cco.toml and SIGNOFF OPEN on
signoff/argontxclock.toml, with only the two cold reset pulse rows open,
each with its three attempt records.

The half-rate outputs were added after that run. The old fout duty row
is removed, and the table below gives the new rows with the figures of
development runs of the outputs bench (schematic outbuf and dcc, extracted
cco, both lock points), which the next CI run replaces.

| Row | Limit | Figures | Where | Status |
|---|---|---|---|---|
| half_rate_duty, each output | 0.48 to 0.52 | 0.4969 to 0.5019 | tt, ss, ff | met in development runs |
| half_rate_spacing | 178 to 182 deg | 179.69 to 180.64 deg | tt, ss, ff | met in development runs |
| half_rate_swing | at least 0.95 of the supply | 0.9994 | tt | met in development runs |
| half_rate_settle | at most 2 us | 0.14 to 0.80 us | tt, ss, ff | met in development runs |
| half_rate_duty_mismatch, half_rate_spacing_mismatch | as above, 8 samples | 0.4959 to 0.4990, 180.35 to 180.91 deg, one sample | tt | met in one development sample, 8 in CI |
| half_rate_hold | at most 0.5% | 0.047 to 0.058% | ff, 125 C, 1.71 V | met in a run of commit 225ed21 (an earlier cut gave 0.87 to 0.92%) |

The cco was redrawn with the three taps at 218.8 by 237.2 um (51,889 um2,
from 62,294 um2), and signoff/cco.toml ended SIGNOFF PASS on it in a
development run. The taps' load takes band 31 of the extracted cco alone
(ring bench) to 1.657, 1.599 and 1.790 GHz at tt, ss and ff, from 1.950,
1.869 and 2.113 GHz. The outbuf and the first divider cell are not drawn
yet.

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
| `make check` | Netlists, draws and extracts the cco, lints the logic, runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/` on three eighths of the cores, and prints `signoff/pending` |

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
