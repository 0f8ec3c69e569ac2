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

RESULTS_TABLE

## 2. Tools

The project needs these tools of the chip machine, which no package registry
serves: `signoff` (the sign-off command), ngspice, xschem and the SKY130 PDK
under `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that every failing item stands
in `signoff/pending` with its reason. The Python scripts use numpy, pytest and
matplotlib from the Debian packages `python3-numpy`, `python3-pytest` and
`python3-matplotlib`, which `.ci/run` installs.

## 3. Use

Two commands do all the set-up on a fresh machine.

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make`       | Netlists every leaf from xschem and runs the typical closed loop    |
| `make check` | Netlists, runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets are `make bands` (tuning curves at typical), `make behavioural`
(the development loop with behavioural stand-ins, never a sign-off bench) and
`make plots`.

## 4. Tree

The tree is laid out as follows.

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| xschem/    | leaf schematics                                               |
| spice/     | levels above the leaves (mmd, pll_core)                       |
| benches/   | bench drivers, measurement code, development loop             |
| signoff/   | configuration, locked limits copy, pending list               |
| doc/       | datasheet, design review table, design notes, plots           |
| tests/     | tests of the measurement code, cases, fault patches           |
