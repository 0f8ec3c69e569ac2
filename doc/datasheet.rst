.. ---------------------------------------------------------------------------
.. datasheet.rst   ArgonTxClock datasheet, draft
.. ---------------------------------------------------------------------------

==========================================
ArgonTxClock transmit clock PLL datasheet
==========================================

This datasheet is a draft. It covers the self-calibrating loop with the
oscillator drawn and extracted, and the other blocks on schematics with
estimated wire loads. Figures not yet measured are listed in
signoff/pending.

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
rail-to-rail swing into the 100 fF serializer load. Control logic on the
reference clock starts the bias, searches the band, trims the pump current
to the measured oscillator gain, detects lock and loss of lock, and puts the
core into standby and out of it without a new search. The oscillator with
its band DAC is drawn in Magic by a Tcl script, and every bench simulates
its extraction.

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
charge                     in         shorts the band-DAC gate filter resistor and
                                      turns on the fast gate charge path
band4 to band0             in         band code, 0 to 31
trim4 to trim0             in         pump current (trim + 4) x 2.5 uA
nsel3 to nsel0             in         N - 16, 0 to 8
preset, psel1, psel0       in         filter preset to Vmid (00), Vlo (01), Vhi (10)
fout                       out        serializer clock into 100 fF
divclk                     out        divided clock to the logic
vctrl                      out        control voltage, for test
ready                      out        bias running and VDD above 1.50 to 1.57 V
=========================  =========  ==============================================

The preset levels are fixed shares of the supply: Vmid 0.85 V, Vlo 0.55 V and
Vhi 1.15 V at 1.8 V.

4. Control logic
================

The logic (rtl/, top pll_ctrl) runs on the reference clock. A counter in the
divclk domain counts both edges of divclk behind a synchronised enable, and
its count is read in the reference domain after it has stopped. The
registers below are written on a rising reference edge while reg_write is
high, and reg_rdata follows reg_addr.

======  ===========  =====  ===========  ======  ==============================================
Addr    Register     Bits   Field        Reset   Function
======  ===========  =====  ===========  ======  ==============================================
0       CTRL         0      enable       0       starts a cold calibration, 0 returns to idle
\                    1      standby      0       oscillator, pump and divider off, codes held
\                    2      restart      0       writing 1 starts a cold calibration
\                    3      auto_recal   0       loss of lock starts a cold calibration
1       NDIV         4:0    n            16      N, 16 to 24; other values are refused
2       STATUS       0      locked       0
\                    1      cal_done     0
\                    2      cal_fail     0       search or trim failed, loop open at band 16
\                    3      lol_sticky   0       loss of lock seen, write 1 to clear
\                    4      codes_valid  0       band and trim hold codes for this N
\                    5      err          0       refused NDIV write, write 1 to clear
\                    11:8   state        0       sequencer state
3       BAND         4:0    code         16      band in use, or the forced code
\                    15     override     0       forces the code, the search is skipped
4       TRIM         4:0    code         16      trim in use, or the forced code
\                    15     override     0       forces the code, the trim is skipped
5       TRIM_TARGET  15:0   target       496     trim constant, 4 fractional bits (31.0)
6       COUNT        12:0   count        0       count of the last window
======  ===========  =====  ===========  ======  ==============================================

Every accepted NDIV write marks the codes invalid. While running it starts a
cold calibration, during calibration it restarts it, and in standby the next
wake runs a cold calibration. Standby during calibration aborts it. A write
of NDIV or of restart restarts the calibration on whatever cycle it lands,
including the cycles on which a search window, a trim window or the lock
count ends.

A cold calibration runs the steps below. During the search and the trim the
modulus is 16, so divclk is f/16 with even duty.

=========  ================================================  ==============
Step       Action                                            Reference cycles
=========  ================================================  ==============
Start      en and charge high until the bias reports ready,  wait, then 100
           then charge held for 75 cycles with the fast
           gate charge path on, then 25 cycles of ring
           settle
Search     5 binary steps and one neighbour window at Vmid,  308 to 311
           32-cycle windows, the nearer count kept
Trim       counts at Vlo and Vhi over 96-cycle windows,      252
           then the code whose (trim + 4) x difference lies
           nearest TRIM_TARGET x N
Close      N set, filter back at Vmid, divider released      10
           on a reference edge
=========  ================================================  ==============

The bias ready input is synchronised by two flip-flops, so the first search
window opens 115 cycles after ready is taken, about 2.3 us after it rises.
If ready does not come within 1000 cycles (20 us), the sequencer sets
cal_fail and stops, and a later restart runs the start step again.

Lock is declared after four 32-cycle windows whose divided count equals the
reference count exactly. After lock the difference of divided and reference
counts runs free, and loss of lock is declared when it moves by 2, or when no
lock comes within 400 cycles (8 us) of a loop closure. A search that ends at
code 0 or 31 with the count on the wrong side, or a trim outside 3.5 to 35.5
pump units, sets cal_fail. A wake keeps band and trim, presets the filter
for 10 cycles and releases the divider on a reference edge.

5. Characteristics
==================

The figures below come from the CI run of .ci/run on a fresh clone of
commit 44a813e with a copy of the shared folder beside it (signoff run).
Every bench simulates the drawn cco's extraction, capacitance only, and the
other blocks as schematics with estimated wire loads. The worst value over
the printed points is given. Mismatch figures are the worst of 16 samples.
The ss cold and ff hot columns are the two temperature crossings, run for
the rows that hold them, with the nominal sample. The jitter is an estimate
(section 10).

=================================  =========  =========  =========  =======  ======  ===============
Figure                             tt         ss         ff         ss cold  ff hot  Limit
=================================  =========  =========  =========  =======  ======  ===============
Band 0 at 0.5 V (GHz)              0.370      0.325      0.472               0.498   at most 0.8
Band 31 at 1.2 V (GHz)             1.914      1.587      2.392      1.643            at least 1.2
Band 0 at Vmid (GHz)               0.470      0.401      0.612               0.607   at most 0.8
Band 31 at Vmid (GHz)              1.847      1.525      2.321      1.577            at least 1.2
Band 31 of the cco alone (GHz)     1.950      1.869      2.113                       at least 1.2
Least band overlap (band)          0.630      0.709      0.615      0.639    0.655   at least 0.25
Drift, -40 to 125 C (%)                       6.45       5.15                        at most 8
Supply pushing (%/%)               0.104      0.153      0.102      0.141    0.201   at most 0.25
gm lag at 2.5 MHz (deg)            2.46       3.39       1.88       2.47     3.01    at most 4
Fine span (band units)             3.55       3.67       3.48       3.54     3.54    at least 2.5
Divider count error (cycles)       0          0          0          0        0       0
fout duty at band 12, 1.2 V        0.497      0.520      0.474                       0.47 to 0.53
Detector wrong signs               0          0          0                           0
Reset pulse, shortest (ps)         111.8      108.4      103.8      175.2            at least 100
Reset pulse, longest (ps)          131.7      152.6      115.6      179.7            at most 160
Static phase error (ps)            53.7       42.5       54.2       57.7             at most 80
Hold error, settling run (ps)      45.1       44.1       51.9                        at most 100
Count error, ten cycles            0          0          0                           0
Correction sign, ten cycles        1          1          1                           1
Power at N = 24, 100 fF (mW)       3.26                                              at most 20
Relock (us)                        1.82       1.32       1.38                        at most 2
Cold lock (us)                     15.18      15.42      14.82      16.20            at most 20
Bandwidth (MHz)                    2.24-2.32  2.82-2.83  1.98-2.02                   1.8 to 3.5
Phase margin (deg)                 61.3       56.7       60.6       62.3             at least 55
Integrated jitter, estimate (ps)   8.63       9.34       10.42      8.56             at most 12
                                                                                     (9 stretch)
Model step against sampled loop    6.7        4.5        5.9                         at most 10
(% of the step)
Model against settling run,        3.6        12.5       4.3                         at most 20
phase step (%)
Model against settling run,        3.8        14.4       7.6                         at most 20
frequency step (%)
Logic bench failures, cases        0, 25                                             0, at least 6
Unknown outputs after reset        0                                                 0
=================================  =========  =========  =========  =======  ======  ===============

The band 31 figure of the cco alone comes from the ring bench of the drawn
cco's own configuration (section 9), and is judged there. The jitter's
stretch row of 9 ps is missed at ss and ff and listed. The jitter at ss
and -40 C is printed by the model bench there and is not a row.

The reset pulse at ss and -40 C lies above its window, which the pending
list holds with three attempts. The model bench at that crossing also gives
a relock of 3.18 to 3.26 us, over 2 us, because the model settles there to a
steady phase error of about 93 ps, close to the 100 ps bound. The
specification's relock row is judged at tt, ss and ff, and the case is
listed.

The tuning curves below are the bands bench at tt, and the lock transient
the loop bench's settling run at tt, both from the CI run named above, with
the extracted cco. make plots draws them from a finished run.

.. image:: tuning_curves.png

.. image:: lock_transient.png

The hold error, count and correction figures come from the loop bench's
two-run form. The settling run has transistor detector, pump, filter, gm and
bias with an oscillator and divider fitted at the corner, starts from the
Vmid preset at N = 23 with a 1 ns reference step after lock, and gives the
peak error over the last 8 reference cycles. The reference of every
settling and ten-cycle run is that of a crystal oscillator, with 1 ns edges
(10 to 90%) and 40% duty through 1 kOhm, and both detector inputs pass
through matched receivers. The ten-cycle run is the whole
transistor loop at N = 23 started in lock with an offset of at least
0.25 ns. Relock, cold lock, bandwidth and phase margin come from the
real-number model with the real logic, fitted at each corner. The model's
agreement figure compares a phase step and a 50 to 50.5 MHz reference step
of the model with a settling run started in lock, edge by edge from the
step on, as the largest difference of the two phase-error tracks over the
largest error of the settling run (the 1 ns step itself for the phase
step). The model bench also compares the model's own 0.3 ns phase step
with the sampled closed loop of the loop gain that gives its bandwidth and
phase margin, edge by edge, as a share of the step. The loop bench fits its model
with the detector table measured into the free filter at the loop's own
trim and lock vctrl. Section 10 gives the jitter estimate.

The static phase error's worst sample is 54.2 ps at ff. The pump's DN
reference and sinks, and its buffer's input pairs, have four times the area
of the earlier pump, whose worst sample reached 81.6 ps with the input
receivers in.

The whole transistor loop was run once at tt by make loop-full on
2026-12-21, on the circuits of commit 017cd4a (1,827 s of ngspice CPU for
the loop run and 146 s for the oscillator runs that choose its codes, 33
minutes). The detector, pump, bias and cco have changed since, and the run
has not been repeated on the present circuits or with the slow reference. At N = 23 with band 12
and trim 16, started from the Vmid preset with a 1 ns step after lock, it
held 23.5 ps over the last 8 reference cycles, settled within 0.12 us,
counted exactly 23 output cycles in every divided period of the hold
window, and drew 2.82 mW. Every hold window was checked against 23 times
the reference frequency within 0.1% before its figures were taken.

6. Verification status
======================

The table below gives the benches of the CI run named in section 5, with
their ngspice and Icarus CPU time measured per child process. The loop and
model benches run two of their own runs at a time, and the logic bench its
four case groups at once.

==============  ======  =========  ===============================================
Bench           Runs    CPU (s)    What it runs
==============  ======  =========  ===============================================
bands           5       1,171      every band at 0.5 and 1.2 V, band 0 and 31 at Vmid
drift           2       112        codes 0, 16, 31 at -40 and 125 C
pushing         5       479        codes 0, 16, 31 at Vmid, supply stepped by 1%
transconductor  5       58         gm lag, fine span and headroom
divider         5       390        band 31 at 1.2 V into the mmd at N = 16 and 23
detector        3       106        net charge from -19 to +19 ns at N = 16 and 24
pfdcp           49      1,031      static phase error and reset pulses, 16 samples,
                                   and the nominal sample at ss and -40 C
model           4       1,585      block fits, the model with the logic and the
                                   noise budget (59 to 82 s a corner), also at ss
                                   and -40 C
loop            3       3,126      settling runs, ten-cycle and power runs, model
logic           1       79         logic bench and reset test in Icarus
ring            3       about 10   the drawn cco alone at band 31 (cco.toml), 3 to
                                   4 s a corner in runs outside CI
==============  ======  =========  ===============================================

The benches of the models configuration add up to about 136 CPU minutes.
The four faults of that configuration ran at once, each at the one corner
of its row, in 236 s, and each was caught. The cco's configuration took
about half a minute with DRC, LVS, extraction, the ring bench and its two
faults (the joined ring nodes and the band switch label), both caught by
LVS. The specification check took 20.9 minutes on 8 cores with signoff
given 6 of them, and the whole .ci/run took 25.9 minutes and 149.3 CPU
minutes (user plus system time of /usr/bin/time), within the 30 minutes and
180 CPU minutes that keep CI inside 120 minutes on a machine of 2 cores.
Earlier runs of the same kind took 29.3 minutes and 163.3 CPU minutes, and
36.7 minutes and 215.2 CPU minutes on the same machine an hour apart, so
the margin depends on the machine's own speed.

7. Crossings
============

The shortest bench of each block was run once outside CI at the crossings
that the ranges allow, by make crossings (benches/crossings.toml) on the
circuits of commit 9810628 with the extracted cco, with nominal devices, in
1,941 s of CPU (user and system time of the run). The gm was changed after
that run, so its rows come from the transconductor bench at the same
crossings on commit 45ee11b. The other benches were not run again at the
crossings on the new gm, whose sunk current moved by less than 1%. The
table below gives the worst figure of each bench there.

===============================  =========  =========  ==========  ==========  ============
Figure                           ss cold    ff hot     ss RC low   ff RC high  Limit
===============================  =========  =========  ==========  ==========  ============
Band 0 at 0.5 V (GHz)            0.302      0.498      0.425       0.360       at most 0.8
Band 31 at 1.2 V (GHz)           1.641      2.272      2.015       1.855       at least 1.2
Band 0 at Vmid (GHz)             0.376      0.606      0.517       0.472       at most 0.8
Band 31 at Vmid (GHz)            1.575      2.194      1.954       1.796       at least 1.2
Least band overlap (band)        0.532      0.618      0.544       0.567       at least 0.25
Pushing, worst (%/%)             0.114      0.205      0.436       0.176       at most 0.25
gm lag at 2.5 MHz (deg)          2.47       3.01       2.64        2.39        at most 4
Fine span (band units)           3.54       3.54       3.40        3.67        at least 2.5
gm output margin (mV)            250.8      215.2      169.6       493.1       at least 100
Divider count error (cycles)     0          0          2           0           0
fout duty at band 12, 1.2 V      0.465      0.502      0.516       0.457       0.47 to 0.53
Detector wrong signs             0          0          0           0           0
Static phase error (ps)          57.7       20.9       13.6        42.0        at most 80
Reset pulse, up and dn (ps)      175-180    111-114    135-140     110-113     100 to 160
===============================  =========  =========  ==========  ==========  ============

Slow and cold is where the detector's reset pulse leaves its window, at
175 to 180 ps, with a static phase error of 57.7 ps. With ss transistors
and low R and C the top band runs at 2.02 GHz, the divider miscounts there,
and the pushing reaches 0.436 %/% at code 31. The fout duty is 0.465 at
slow and cold and 0.457 at ff with high R and C. Each of these cases is
listed in signoff/pending. The gm's degenerated output mirror raised its
margin at ss with low R and C from 96.7 mV to 169.6 mV.

The supply-ramp start-up of the bias and oscillator (make startup,
benches/startup.py) was run at ss, -40 C and 1.71 V on the circuits of
commit 5ca30e9, with a 1 us and a 10 us supply ramp. en rises with the
supply, and charge is held from the start until 75 reference cycles after
the simulated ready rises, as the logic holds it (the two cycles of the
ready synchroniser are left out, which releases charge slightly early). The
table below gives the times from the start of each ramp.

=================================  ==========  ==========
Figure                             1 us ramp   10 us ramp
=================================  ==========  ==========
ready rises (us)                   1.092       8.999
DAC gate within 1% of final (us)   1.564       9.450
charge released (us)               2.592       10.499
first search window opens (us)     3.292       11.199
gate error at the search           -0.21%      -0.21%
ring frequency at the search       1.134 GHz   1.135 GHz
CPU (s)                            456         921
=================================  ==========  ==========

The gate is within 1% of its final value well before the first search
window opens on both ramps, and the bench fails if it is not. With the bias
running, the fast charge path brings the empty gate within 1% in 607 ns at
tt, 853 ns at ss, 433 ns at ff and 723 ns at ss and -40 C, and 1 us after
charge is released the gate stays within 0.32% of its final value at those
corners (0.64% at ff, 125 C and 1.71 V). These gate runs come from the
model bench's own start runs on the same circuits.

8. Loop parameters
==================

The loop is set from the oscillator gain that the trim measures. The table
below gives the values that the model bench fitted at each corner in the CI
run of commit 601fb12, on the schematics before the cco was drawn, and the
codes that the logic chose there. It has not been made again from the run
of section 5, whose bandwidth and phase margin are in section 5.

=================================  ================  ===============  =================  ===============
Parameter                          tt                ss               ff                 ss cold
=================================  ================  ===============  =================  ===============
Filter R (kOhm)                    27.18             32.99            22.53              28.64
C1, C2 with parasitics (pF)        14.49, 0.304      16.24, 0.343     12.82, 0.272       16.24, 0.341
Icp at trim 0, 16, 31 (uA)         10.0, 50.0, 87.6  8.0, 39.7, 69.5  12.6, 62.9, 110.1  8.7, 43.2, 75.6
Detector gain near lock (Icp)      0.99              1.24             0.85               0.95
Reset pulse (ps)                   119               136              118                174
gm pole with summing node (MHz)    77.8              56.1             106.4              80.3
Loop delay (ns)                    1.67              2.06             1.41               1.98
Kv at N = 16, 24 (MHz/V)           274, 245          211, 193         361, 321           223, 203
Band, trim at N = 16               5, 8              8, 13            2, 5               8, 13
Band, trim at N = 24               13, 17            18, 24           8, 11              17, 22
Bias ready after a 1 us ramp (ns)  900               966              847                1092
DAC gate slew, charge held         4.33              3.08             6.04               3.56
(share of final current a us)
DAC gate settling, charge held     115 ns            160 ns           83 ns              131 ns
DAC gate time constant, free       9.73 us           12.75 us         7.39 us            11.51 us
Divider delay (ps)                 1352              1633             1167               1592
Divider limit checked (GHz)        2.40              1.98             3.00               2.07
=================================  ================  ===============  =================  ===============

The divided clock is high for 8 output cycles at every modulus from 16 to
24 at every corner, so the extra cycles of a larger N fall in its low
phase. The loop delay is the detector's delay and the divider delay.

The pump delivers (trim + 4) units, and the unit is a ladder tap over a
res_high_po resistor of 6.42 times the filter R, so Icp R stays a ratio of
the supply. The trim chooses the code whose (trim + 4) times the count
difference between Vlo and Vhi lies nearest TRIM_TARGET times N. The
default TRIM_TARGET of 31.0 places the crossover at 1.94 to 2.81 MHz over
the corners. The detector's gain near lock is taken from a charge table
measured into the free filter, each offset after two quiet cycles. It lies
between 0.85 and 1.24 Icp over the corners, and the trim does not see it.
The divider limit is the highest frequency that the model bench checked,
not the divider's own limit (3.3 GHz or more at tt in the divider
development runs).


9. Oscillator layout
====================

The cco is drawn by one Magic Tcl script, layout/cco.tcl, which places the
kit's own device generators and draws every wire by coordinates. make
layout writes its GDS under build/. The cell measures 222.5 by 280.0 um
(62,294 um2), of which the 40 pF MIM array of the DAC gate filter takes
about 27,000 um2. The area is reported and does not bind.

.. image:: cco_layout.png

The 34 DAC units and the 4 reference units stand in one row, mirrored about
its centre so that every binary group and the fixed group share a centroid,
with each unit's 50 um degeneration resistor below it. The three ring
stages stand in columns at 3.6 um pitch beside their stage capacitors, each
ring PMOS in its own n-well tied to its stage supply node. The output
stage, the hold devices and the enable inverter sit in a row beside the
first two stages, so that the weakly driven ob node carries 8 fF of wiring.
The gate filter resistor is five straight 43 um segments in series.

The configuration signoff/cco.toml judges the drawn cco alone: zero errors
in the kit's KLayout deck and in Magic's full rules, an LVS match against
the schematic, a capacitance extraction, and the ring bench. The ring bench
(benches/ring.sp) runs the cco at band 31 from bench currents of 20.4 uA
into ib_cco and 29.2 uA out of ifine, the bias block's and the gm's values
at vctrl = 1.2 V and tt, loaded by the outbuf's input stage. The models
configuration simulates the same extraction, capacitance only, in every
bench, after layout/merge.py has merged its identical parallel devices (250
instances into 81). The bands bench gave the same band 31 at ss and -40 C
from Magic's netlist and from the merged one (1.6408 GHz).

The table below gives the ring bench on the extracted cco (the CI run named
in section 5) and on the bare schematic, which has no wire loads (signoff
sim of the same bench with --schematic on the tree of commit 44a813e).

=========================  ==========  ==========  ==========
Ring bench, band 31        tt          ss          ff
=========================  ==========  ==========  ==========
Extracted (GHz)            1.950       1.869       2.113
Schematic (GHz)            2.522       2.385       2.747
Extracted to schematic     0.773       0.784       0.769
=========================  ==========  ==========  ==========

Against the schematic with its former estimated wire loads (7 fF on each
ring node), the extracted cco in the bands bench runs at 0.918 of it for
band 31 at 1.2 V at ss and -40 C (1.641 GHz in a single bands run on commit
97d3001, against 1.787 GHz in the CI run of commit 601fb12), which keeps
the top_band_cold row at 1.5 GHz met there (1.643 GHz in the run of
section 5).

10. Jitter estimate
===================

The integrated jitter is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the model bench builds
the figure at each corner from simulated sensitivities and device noise, at
N = 20 (1.0 GHz) with the band, trim and control voltage that the logic
picked in its cold lock run there. The steps are these:

- The ring's impulse sensitivity comes from one transient of the bias, gm,
  cco and outbuf with 20 charge kicks of 0.75 fC into n1, 6.118 cycles
  apart, fitted together with the ring's slow drift. n2 and n3 take n1's
  sensitivity. A 0.5 uA step into vs1 at the end of the same run gives
  stage 1's own frequency change per current.
- .noise of the same path (Sparse solver) gives every device's current
  noise, thermal and flicker, into n1 to n3 and vs1 to vs3 held at 16
  phases of the cycle, and into the summing node held at its own level.
- Current into the summing node becomes frequency noise through the
  fitted tuning curve. The ring devices' noise is weighted by the
  sensitivity at each phase (white in power, flicker in amplitude).
- The pump's noise comes from a .noise run with both switches on at the
  picked trim, scaled by the reset pulse's share of the period. The filter
  resistor's noise comes from the kit's own model.
- The reference is taken as a crystal oscillator's floor of -150 dBc/Hz,
  and the detector and divider as 0.2 ps rms at each reference edge. Both
  are assumed, not simulated.
- The loop gain of the fitted model shapes each source: 1/(1+L) for the
  oscillator's, N L/(1+L) for the reference, detector and divider, and the
  forward gain over 1+L for the pump and resistor. The phase noise is
  integrated from 10 kHz to 25 MHz.

The table below gives the estimate by source (ps rms) from the CI run named
in section 5.

=================  ======  ======  ======  =======
Source             tt      ss      ff      ss cold
=================  ======  ======  ======  =======
Ring devices       4.15    5.96    5.96    4.92
Ring sources       3.34    3.16    3.48    3.01
Band DAC           2.23    2.46    2.10    2.01
gm                 4.39    3.80    5.77    3.73
Summing mirror     3.91    3.71    4.11    3.52
Bias               2.13    2.22    2.05    2.16
Pump               1.16    1.41    1.14    2.17
Filter resistor    0.76    0.69    0.84    0.56
Reference          0.33    0.38    0.31    0.31
Detector, divider  0.09    0.11    0.09    0.09
Total              8.63    9.34    10.42   8.56
Band, trim         10, 14  15, 21  6, 9
=================  ======  ======  ======  =======

The estimate meets the specification's 12 ps at every corner and misses
its 9 ps stretch row at ss and ff. The ring's own devices and the gm lead.
The gm's output mirror was degenerated and made a 4:1 copy for this run,
which took the gm's share at tt from about 7.6 ps to 4.4 ps. The ring's
share needs more stage current or longer ring devices, which the top band
at ss and -40 C leaves no room for. The budget's sensitivities move by
about 10% from run to run with the lock point the logic picks, so the
figures carry that spread (9.40 ps at tt in a single run of the model bench
on the same circuits). At ff ngspice gives the channel noise of the three
enable devices (nfet_01v8, 12/0.15 um) as not a number at their few mV of
drain voltage and leaves it out of its totals, so the ff figure lacks that
part. The phase noise by source at tt below comes from the same run.

.. image:: phase_noise.png

