.. ---------------------------------------------------------------------------
.. datasheet.rst   ArgonTxClock datasheet, draft
.. ---------------------------------------------------------------------------

==========================================
ArgonTxClock transmit clock PLL datasheet
==========================================

This datasheet is a draft. It covers the first closed loop on first-cut
transistors. Figures not yet measured are listed in signoff/pending.

1. Description
==============

ArgonTxClock is an integer-N charge-pump PLL on SKY130 that makes the
serializer clock of an optical transmitter, 0.8 to 1.2 GHz in 50 MHz steps
from a 50 MHz reference. The oscillator is a ring of three single-ended
inverter stages, each starved from the top by a PMOS current source. The
three sources mirror one summing node, into which a 5-bit band DAC and a
transconductor sink current, so the frequency is set by currents alone. A
beta-multiplier bias with temperature correction feeds the band DAC and the
transconductor. A phase-frequency detector of two reset flip-flops drives a
current-steering charge pump, whose dump node is held at the control voltage
by a unity-gain buffer. The control voltage lies on a series-RC filter of
res_high_po and cap_mim_m3_1 with a shunt capacitor. A multi-modulus divider
of four TSPC 2/3 cells divides by N = 16 to 24. An inverter buffer restores
rail-to-rail swing into the 100 fF serializer load.

2. Operating conditions
=======================

The corners below are those of the sign-off configuration. The range rows are
also held at the two crossings of the bias current.

=========  ========  ========  ===========  ============
Corner     Process   Supply    Temperature  Passives
=========  ========  ========  ===========  ============
tt         tt        1.80 V    27 C         typical
ss         ss        1.71 V    125 C        high R and C
ff         ff        1.89 V    -40 C        low R and C
ss cold    ss        1.71 V    -40 C        high R and C
ff hot     ff        1.71 V    125 C        low R and C
=========  ========  ========  ===========  ============

3. Core ports
=============

The analog core (pll_core) has the ports below. Digital inputs are 1.8 V CMOS.

=========================  =========  ==============================================
Port                       Direction  Function
=========================  =========  ==============================================
VDD, VSS                   supply     1.8 V supply and ground
en                         in         enables bias-fed blocks (cco, gm, cp)
run                        in         releases the divider and the detector
ref                        in         50 MHz reference
charge                     in         shorts the band-DAC gate filter resistor
band4 to band0             in         band code, 0 to 31
trim4 to trim0             in         pump current (trim + 8) x 5 uA
nsel3 to nsel0             in         N - 16, 0 to 8
preset, psel1, psel0       in         filter preset to Vmid (00), Vlo (01), Vhi (10)
fout                       out        serializer clock into 100 fF
divclk                     out        divided clock to the logic
vctrl                      out        control voltage, for test
=========================  =========  ==============================================

The preset levels are fixed shares of the supply: Vmid 0.85 V, Vlo 0.55 V and
Vhi 1.15 V at 1.8 V.

4. Characteristics
==================

The table below gives each figure with the run that made it. Every figure
comes from the schematic with estimated wire loads. No layout is drawn yet.

The figures come from the CI run of signoff on commit 5cf7f46 (bands and
loop benches). The ss cold and ff hot columns are the two crossings.

================================  ======  ======  ======  =======  ======  =============
Figure                            tt      ss      ff      ss cold  ff hot  Limit
================================  ======  ======  ======  =======  ======  =============
Band 0 at 0.5 V (GHz)             0.560   0.475   0.682   0.411    0.692   at most 0.8
Band 31 at 1.2 V (GHz)            2.023   1.596   2.485   1.402    2.173   at least 1.2
Band 0 at Vmid (GHz)              0.636   0.530   0.787   0.466    0.767   at most 0.8
Band 31 at Vmid (GHz)             1.958   1.544   2.413   1.358    2.104   at least 1.2
Least band overlap (band)         0.682   0.685   0.675   0.703    0.672   at least 0.25
Kv at band 16 (MHz/V)             199     155     232     142      184
Band step 16 to 17 (MHz)          42.5    33.1    51.2    28.8     41.4
Hold error, N = 20 (ps)           7.7     15.2    4.6                      at most 100
Settling from 1 ns step (us)      0.30    0.26    0.34
Band and trim at N = 20           8, 5    14, 8   4, 2
Power at 1.2 GHz, 100 fF (mW)     2.31                                     at most 20
================================  ======  ======  ======  =======  ======  =============

The settling time runs from the step to the first reference edge after the
last error above 100 ps. The overlap is the overlap of adjacent bands as a
share of the wider of the two. The tuning curves at tt are plotted in
tuning_curves.png and the lock transient at tt in lock_transient.png.

5. Loop parameters
==================

The loop is set from the measured oscillator gain. The table below gives the
values at N = 20.

================================  =============================================
Parameter                         Value
================================  =============================================
Oscillator gain Kv                200 MHz/V at tt, 156 at ss, 258 at ff (loop bench)
Pump current                      (trim + 8) x 5 uA, trim from two counts at
                                  Vlo and Vhi so that Icp goes as N / Kv
Filter                            R = 26.5 kOhm res_high_po, C1 = 9.46 pF,
                                  C2 = 0.62 pF cap_mim_m3_1
Design point                      90 uA at N = 20 and 140 MHz/V, crossover
                                  2.5 MHz, phase margin 62 degrees (plan values, not simulated)
================================  =============================================

6. Verification status
======================

The bands bench runs at every corner and at both crossings. The loop bench
runs the whole transistor loop at every corner, from preset codes and filter
voltages, with a 1 ns reference phase step. Its codes are static inputs,
because no logic acts during the run. The band and trim are chosen by the
bench from oscillator runs at the Vmid, Vlo and Vhi presets, as the
calibration does. The model, the logic, the flow, the pushing and pfdcp
benches, the noise budget, the layout and standby are not built yet, and
their rows stand in signoff/pending.

The loop was first closed with behavioural stand-ins of every block, in the
development deck (make behavioural), and the blocks were then swapped for
their schematics one at a time. The table below gives each swap at tt with
typical passives, from that deck (benches/dev/loop_dev.py), with band 8 and
trim 5 once the cco is a schematic. The last swap, the pump, gives the whole
transistor loop of the loop bench.

=====================================  ==========  ==========  ========
Blocks as schematics                   Hold error  Settling    CPU time
=====================================  ==========  ==========  ========
lpf                                    0.6 ps      0.40 us     141 s
lpf, gm                                2.4 ps      0.30 us     274 s
lpf, gm, bias                          0.4 ps      0.14 us     358 s
lpf, gm, bias, cco, outbuf             5.0 ps      0.46 us     457 s
and pfd                                18.2 ps     0.46 us     801 s
and mmd                                6.6 ps      0.38 us     1946 s
=====================================  ==========  ==========  ========

The hold error there is the peak over the last 8 reference cycles, and the
settling time runs from a 1 ns step at 0.2 us to the last error above 100 ps,
resolved to one reference period.

The loop runs below are those of the CI run on commit 5cf7f46, with the
three corners and the bands bench running side by side on 8 cores. Their CPU
times are ngspice's alone.

======  ==================================  ===========  ===========
Corner  Run                                 CPU time     Figures
======  ==================================  ===========  ===========
tt      phase step, N = 20, 2.5 us          3,882 s      hold 7.7 ps
tt      power, N = 24, 0.8 us               1,006 s      2.31 mW
ss      phase step, N = 20, 2.5 us          2,721 s      hold 15.2 ps
ff      phase step, N = 20, 2.5 us          3,100 s      hold 4.6 ps
======  ==================================  ===========  ===========

The typical run takes over 30 minutes, so the two-run form of the
specification is still to replace the whole loop at the corners. It stands
in signoff/pending.
