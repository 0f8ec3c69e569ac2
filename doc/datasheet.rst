.. ---------------------------------------------------------------------------
.. datasheet.rst   ArgonTxClock datasheet, draft
.. ---------------------------------------------------------------------------

==========================================
ArgonTxClock transmit clock PLL datasheet
==========================================

This datasheet is a draft. It covers the self-calibrating loop on
schematics with estimated wire loads. Figures not yet measured are listed in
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
core into standby and out of it without a new search.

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
           gate charge path on, then 25 cycles of ring settle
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
commit 4a7352c with a copy of the shared folder beside it (signoff run,
schematics with estimated wire loads, no block drawn yet). The worst value
over the printed points is given. Mismatch figures are the worst of 16
samples. The ss cold and ff hot columns are the two temperature crossings,
run for the rows that hold them.

=================================  ======  ======  ======  =======  ======  ===============
Figure                             tt      ss      ff      ss cold  ff hot  Limit
=================================  ======  ======  ======  =======  ======  ===============
Band 0 at 0.5 V (GHz)              0.409   0.359   0.527            0.546   at most 0.8
Band 31 at 1.2 V (GHz)             2.078   1.715   2.601   1.788            at least 1.2
Band 0 at Vmid (GHz)               0.519   0.441   0.681            0.665   at most 0.8
Band 31 at Vmid (GHz)              2.009   1.652   2.526   1.720            at least 1.2
Least band overlap (band)          0.632   0.670   0.618   0.591    0.575   at least 0.25
Drift, -40 to 125 C (%)                    4.09    4.21                     at most 8
Supply pushing (%/%)               0.146   0.150   0.149   0.136    0.215   at most 0.25
gm lag at 2.5 MHz (deg)            1.82    2.61    1.34    1.77     2.33    at most 4
Fine span (band units)             3.51    3.59    3.46    3.49     3.47    at least 2.5
Divider count error (cycles)       0       0       0       0        0       0
fout duty at band 12, 1.2 V        0.494   0.519   0.479                    0.47 to 0.53
Detector wrong signs               0       0       0                        0
Reset pulse, shortest (ps)         110.9   108.7   105.5                    at least 100
Reset pulse, longest (ps)          134.2   150.3   117.4                    at most 160
Static phase error (ps)            58.9    30.5    69.2                     at most 80
Hold error, settling run (ps)      35.7    3.1     61.3                     at most 100
Count error, ten cycles            0       0       0                        0
Correction sign, ten cycles        1       1       1                        1
Power at N = 24, 100 fF (mW)       2.90                                     at most 20
Relock (us)                        1.78    1.06    1.42                     at most 2
Cold lock (us)                     16.16   16.42   16.12                    at most 20
Bandwidth (MHz)                    2.36    3.10    2.05                     1.8 to 3.5
Phase margin (deg)                 62.7    58.1    61.7                     at least 55
Model against settling run,        6.2     8.4     2.1                      at most 20
phase step (%)
Model against settling run,        2.8     6.8     5.8                      at most 20
frequency step (%)
Logic bench failures, cases        0, 17                                    0, at least 6
Unknown outputs after reset        0                                        0
=================================  ======  ======  ======  =======  ======  ===============

The tuning curves below are the bands bench at tt, and the lock transient
the loop bench's settling run at tt, both from the CI run named above, on
the schematics. make plots draws them from a finished run.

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
trim and lock vctrl. The jitter is not estimated yet.

The static phase error at ff comes close to its limit (69.2 of 80 ps). It
grew with the full-swing reset path of the detector, which put the reset
pulse inside its window at every corner.

The whole transistor loop was run once at tt by make loop-full on
2026-12-21, on the circuits of commit 017cd4a, which later commits leave
unchanged (1,827 s of ngspice CPU for the loop run and 146 s for the
oscillator runs that choose its codes, 33 minutes). At N = 23 with band 12
and trim 16, started from the Vmid preset with a 1 ns step after lock, it
held 23.5 ps over the last 8 reference cycles, settled within 0.12 us,
counted exactly 23 output cycles in every divided period of the hold
window, and drew 2.82 mW. Every hold window was checked against 23 times
the reference frequency within 0.1% before its figures were taken.

6. Verification status
======================

The table below gives the benches of the CI run named in section 5, with
their ngspice and Icarus CPU time measured per child process.

==============  ======  =========  ===============================================
Bench           Runs    CPU (s)    What it runs
==============  ======  =========  ===============================================
bands           5       805        every band at 0.5 and 1.2 V, band 0 and 31 at Vmid
drift           2       77         codes 0, 16, 31 at -40 and 125 C
pushing         5       452        codes 0, 16, 31 at Vmid, supply stepped by 1%
transconductor  5       41         gm lag, fine span and headroom
divider         5       560        band 31 at 1.2 V into the mmd at N = 16 and 23
detector        3       169        net charge from -19 to +19 ns at N = 16 and 24
pfdcp           48      1,425      static phase error and reset pulses, 16 samples
model           3       756        block fits, then the model with the logic
loop            3       3,579      settling runs, ten-cycle and power runs, model
logic           1       32         logic bench and reset test in Icarus
==============  ======  =========  ===============================================

The benches add up to 131.6 CPU minutes in that run, over the 100 minutes
that keep CI within 120 minutes on two cores with room to spare, and the
fault reruns took 29 more. With every vCPU of the machine busy, each run
took 1.3 to 1.7 times its CPU alone: a pfdcp sample took 26.4 s in CI and
15.8 s alone after it, and the ten-cycle run at tt 380 s in CI and 244 s
alone earlier that day. By that ratio the same runs alone would take
about 80 minutes, an estimate that no run has measured whole. The
machine also ran slower after the CI run than before it: a reference deck
took 35.0 s alone after it and 29.5 s in the morning.

The bands, pushing, drift and transconductor decks now run one ngspice
thread each, the oscillator runs load fdiv with the first divider cell's
clock pin in place of the cell, the loop bench runs its settling,
ten-cycle, power and model stages two at a time, and neither the loop
bench's oscillator runs nor the pfdcp bench read the netlist again between
the points or levels of one run. In the CI run of commit
017cd4a the benches took 142 minutes.

The specification check took 20.5 minutes on 8 cores and the fault reruns
9.4, so the CI run took 30.2 minutes, just over the 30-minute aim. The loop
bench starts only after the 48 pfdcp samples, 5.4 minutes in, and its tt
run took 15.3 minutes. The loop bench now runs its stages three at a time,
so that the ten-cycle run and one settling run set its time; alone at tt it
then took 7.7 minutes, where two at a time took 11.7 with two to five other
runs beside it. That change has not been through a CI run. Both the CPU sum
and the CI time stand in signoff/pending.

7. Crossings
============

The shortest bench of each block was run once outside CI at the crossings
that the ranges allow, by make crossings (benches/crossings.toml) on the
circuits of commit 133cbfe, with nominal devices, in 1,707 s of CPU. The
table below gives the worst figure of each bench there.

===============================  =========  =========  ==========  ==========  ============
Figure                           ss cold    ff hot     ss RC low   ff RC high  Limit
===============================  =========  =========  ==========  ==========  ============
Band 0 at 0.5 V (GHz)            0.338      0.545      0.467       0.401       at most 0.8
Band 31 at 1.2 V (GHz)           1.787      2.441      2.163       2.018       at least 1.2
Band 0 at Vmid (GHz)             0.419      0.662      0.568       0.523       at most 0.8
Band 31 at Vmid (GHz)            1.718      2.360      2.100       1.954       at least 1.2
Least band overlap (band)        0.599      0.632      0.642       0.686       at least 0.25
Pushing, worst (%/%)             0.198      0.224      0.452       0.115       at most 0.25
gm lag at 2.5 MHz (deg)          1.77       2.33       2.07        1.70        at most 4
Fine span (band units)           3.49       3.46       3.23        3.67        at least 2.5
gm output margin (mV)            269.8      215.2      96.7        493.1       at least 100
Divider count error (cycles)     0          0          2           0           0
fout duty at band 12, 1.2 V      0.457      0.513      0.519       0.478       0.47 to 0.53
Detector wrong signs             0          0          0           0           0
Static phase error (ps)          57.7       20.9       13.6        42.0        at most 80
Reset pulse, up and dn (ps)      175-180    111-114    135-140     110-113     100 to 160
===============================  =========  =========  ==========  ==========  ============

Slow and cold is where the detector's reset pulse leaves its window, at
175 to 180 ps, with a static phase error of 57.7 ps. With ss transistors
and low R and C the top band runs at 2.16 GHz, the divider miscounts there,
the gm output keeps only 96.7 mV of margin and the pushing reaches 0.452
%/% at code 31. The fout duty at slow and cold is 0.457. Each of these
cases is listed in signoff/pending.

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
run named in section 5, and the codes that the logic chose there.

================================  ================  ================  ================
Parameter                         tt                ss                ff
================================  ================  ================  ================
Filter R (kOhm)                   26.74             32.25             22.24
C1, C2 with parasitics (pF)       14.49, 0.273      16.24, 0.308      12.82, 0.244
Pump unit (uA)                    2.50              1.99              3.15
Icp at trim 0, 16, 31 (uA)        10.0, 50.0, 87.5  8.0, 39.7, 69.5   12.6, 62.9, 110.1
Detector gain near lock (Icp)     1.08              1.34              0.90
Reset pulse (ps)                  120               125               116
gm pole with summing node (MHz)   77.8              56.1              106.4
Kv at N = 16, 24 (MHz/V)          275, 245          221, 193          360, 322
Band, trim at N = 16              5, 8              8, 13             2, 5
Band, trim at N = 24              13, 17            18, 24            8, 11
DAC gate time constant, charge    0.55 us           0.45 us           0.58 us
held
DAC gate time constant, free      9.3 us            11.3 us           7.3 us
Divider limit checked (GHz)       2.40              1.98              3.00
================================  ================  ================  ================

The pump delivers (trim + 4) units, and the unit is a ladder tap over a
res_high_po resistor of 6.42 times the filter R, so Icp R stays a ratio of
the supply. The trim chooses the code whose (trim + 4) times the count
difference between Vlo and Vhi lies nearest TRIM_TARGET times N. The
default TRIM_TARGET of 31.0 places the crossover at 2.05 to 3.10 MHz over
the corners. The detector's gain near lock is taken from a charge table
measured into the free filter, each offset after two quiet cycles. It lies
between 0.90 and 1.34 Icp over the corners, and the trim does not see it.
The divider limit is the highest frequency that the model bench checked,
not the divider's own limit (3.3 GHz or more at tt in the divider
development runs).

