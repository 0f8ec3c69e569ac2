.. ---------------------------------------------------------------------------
.. datasheet.rst   ArgonTxClock transmit clock PLL datasheet
.. ---------------------------------------------------------------------------

==========================================
ArgonTxClock transmit clock PLL datasheet
==========================================

1. Description
==============

ArgonTxClock is an integer-N charge-pump PLL on SKY130 that makes the
serializer clock of an optical transmitter, 0.8 to 1.2 GHz in 50 MHz steps
from a 50 MHz reference, with 1.0 GHz as its reference operating point. The
oscillator is a ring of three single-ended inverter stages, each starved
from the top by a PMOS current source. The three sources mirror one summing
node, into which a 5-bit band DAC and a transconductor sink current, so the
frequency is set by currents alone and barely follows the supply. A
beta-multiplier bias with temperature correction feeds the band DAC and the
transconductor. A phase-frequency detector of two reset flip-flops drives a
current-steering charge pump, whose dump node is held at the control voltage
by a unity-gain buffer. The control voltage lies on a series-RC filter of
res_high_po and cap_mim_m3_1 with a shunt capacitor. A multi-modulus divider
of four TSPC 2/3 cells divides by N = 16 to 24. A tap inverter on one ring
node and a driver feed the output buffer, which gives the two half-rate clocks fout_p
and fout_n, 180 degrees apart, each into a 100 fF serializer load. A duty
corrector integrates the difference of their averages and sets the
buffer's trip point so that both run at even duty.

Control logic on the reference clock starts the bias, searches the band,
trims the pump current to the measured oscillator gain, detects lock and
loss of lock, and puts the core into standby and out of it without a new
search. The oscillator with its band DAC is drawn in Magic by a Tcl script,
and every bench simulates its extraction. The other analog blocks are
schematics with estimated wire loads, and the logic is routed on
sky130_fd_sc_hd by the stock OpenROAD flow.

2. Block diagram
================

The figure below gives the blocks of the analog core (pll_core, in
spice/pll_core.spice) and of the control logic (pll_ctrl, in rtl/).

::

                                                                                   corr
                                                                                +--------+
                                                                                |  dcc   |<-- ib_dcc
                                                                                +--------+
                                                                                  ^    |     fout_p
                +-----+ up, dn +------------+ vctrl +----+ ifine +-------------+ out |    v   +------> 100 fF
   ref -------->| pfd |------->| cp, buffer |---+-->| gm |------>| cco         |--->| outbuf |
                +-----+        | and preset |   |   +----+       | ring, taps, |    |        +------> 100 fF
                   ^           +------------+   |                | band DAC    |    +--------+ fout_n
                   |              ^       ^   +-----+            +-------------+         | fdiv
                   | div          |       |   | lpf |              ^       ^             v
                   |              |       |   +-----+         band |       | ib_cco +---------+
                   |              |       |                        |    +------+    | mmd     |
                   |              |       +----- ib_buf ------------+---| bias |    | 16..24  |
                   |              |                                |    +------+    +---------+
                   +--------------|--------------------------------|---------------------+ divclk
                                  | trim, preset, psel             | band, charge        |
                        +---------+--------------------------------+---------------------v--------+
   reg bus <----------->| pll_ctrl: sequencer, band search, pump trim, lock monitor, registers,    |
   locked, cal_done,    | standby control, divclk counter                           (ref clock)   |
   cal_fail, lol <------+--------------------------------------------------------------------------+

2.1 Half-rate outputs
---------------------

The ring node n1 drives a small tap inverter (pfet 1/0.15 um, LVT nfet
0.5/0.15 um), which drives the cell's output through an inverter of pfet
3/0.15 um and LVT nfet 1.5/0.15 um off the ring. n2 and n3 carry the same
tap and inverter with the inverter's output left unloaded, so every ring
node carries the same load. In standby the ring rests with n1 low and n2
and n3 high, so no tap conducts and the ring starts on one edge.

The outbuf (xschem/outbuf.sch) takes the cco's output as a ramp through a
res_high_po resistor and MIM capacitor and couples it into a self-biased
restorer. The restorer's feedback runs through two 100 um res_high_po
resistors, and the corrector's current corr enters at their junction, so
it moves the restorer's trip point and with it the duty. Two gain stages
restore full swing. The second one drives the splitter and the fdiv
inverter for the first divider cell, so fdiv is taken ahead of the split
and loads neither phase. The splitter sets one inverter against an
always-on transmission gate of matched delay, and weak cross-coupled
inverters after each of its two stages pin the crossing of the phases.
Each phase has its own driver (pfet 29.2, nfet 10.9 um). In standby the
restorer's input is held low and its feedback opened, so the outbuf draws
no static current, and fout_p rests high and fout_n low.

The dcc (xschem/dcc.sch) averages fout_p and fout_n through two matched
RC filters of about 100 ns and integrates their difference on ten MIM
capacitors of 30 x 30 um with a degenerated LVT input pair (W/L 8/2 um) sized for an
offset under 0.2% of duty. A degenerated transconductor compares the held
voltage with a mid reference and sources or sinks corr. While preset is
high the held node is set to the mid reference. pll_core drives preset
from its charge net, so a cold start begins at mid and a wake keeps the
correction. With en low the sense path opens and the hold switch (L =
1 um) isolates the held node, so the correction is kept through standby.
The dcc's current comes from the bias block's cascoded output ib_dcc. The
two outputs carry equal estimated wire loads (10 fF each, in
spice/outputs.spice), because a load difference is a skew between the
phases that the corrector cannot see.

3. Operating conditions
=======================

The corners below are those of the sign-off configuration. The rows of the
bands, pushing, gm, divider, pump, model and bias benches are also held at
one or both temperature crossings, as the table of section 7 shows.

=========  ========  ========  ===========  ============
Corner     Process   Supply    Temperature  Passives
=========  ========  ========  ===========  ============
tt         tt        1.80 V    27 C         typical
ss         ss        1.71 V    125 C        high R and C
ff         ff        1.89 V    -40 C        low R and C
ss cold    ss        1.71 V    -40 C        high R and C
ff hot     ff        1.71 V    125 C        low R and C
=========  ========  ========  ===========  ============

The logic is timed at the kit's ss view at -40 C and 1.60 V and its ff view
at -40 C and 1.95 V, each with a 5% derate. The kit has no view at 125 C,
and at 1.60 V its ss view at -40 C is slower than the one at 100 C.

4. Pinout
=========

4.1 Analog core
---------------

The analog core (pll_core) has the ports below. Digital inputs are 1.8 V CMOS
and are driven by pll_ctrl.

=========================  =========  ==============================================
Port                       Direction  Function
=========================  =========  ==============================================
VDD, VSS                   supply     1.8 V supply and ground
en                         in         enables the cco, gm, cp, outbuf and dcc
run                        in         releases the divider and the detector
ref                        in         50 MHz reference
charge                     in         shorts the band DAC gate filter resistor and
                                      turns on the fast gate charge path
band4 to band0             in         band code, 0 to 31
trim4 to trim0             in         pump current, (trim + 4) units (section 13)
nsel3 to nsel0             in         N - 16, 0 to 8
preset, psel1, psel0       in         filter preset to Vmid (00), Vlo (01), Vhi (10)
fout_p                     out        half-rate clock into 100 fF, high in standby
fout_n                     out        fout_p at 180 degrees into 100 fF, low in
                                      standby
divclk                     out        divided clock to the logic
vctrl                      out        control voltage, for test
ready                      out        bias running and VDD above its threshold
=========================  =========  ==============================================

The preset levels are fixed shares of the supply: Vmid 0.85 V, Vlo 0.55 V
and Vhi 1.15 V at 1.8 V. ready rises at 1.47 to 1.63 V of supply and falls
at 1.41 to 1.57 V over the corners and crossings (bias bench).

4.2 Control logic
-----------------

The control logic (pll_ctrl) has the ports below. It runs on the reference
clock, which also feeds the core's ref input, and its divclk counter runs on
the core's divided clock. The register bus is synchronous to the reference.

=========================  =========  ==============================================
Port                       Direction  Function
=========================  =========  ==============================================
clk                        in         50 MHz reference
rst_n                      in         asynchronous reset, low active
divclk                     in         divided clock from the core
bias_ready                 in         ready from the core, synchronised inside
reg_write                  in         writes reg_wdata to reg_addr on a rising clk
reg_addr[2:0]              in         register address
reg_wdata[15:0]            in         write data
reg_rdata[15:0]            out        read data of reg_addr
en, run, charge            out        to the core
preset, psel[1:0]          out        to the core
band[4:0], trim[4:0]       out        to the core
nsel[3:0]                  out        to the core
locked                     out        lock declared
cal_done, cal_fail         out        calibration finished, calibration failed
lol                        out        loss of lock, until lock is regained
=========================  =========  ==============================================

5. Register map
===============

The registers below are written on a rising reference edge while reg_write
is high, and reg_rdata follows reg_addr.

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
5       TRIM_TARGET  15:0   target       413     trim constant, 4 fractional bits (25.8125)
6       COUNT        12:0   count        0       count of the last window
======  ===========  =====  ===========  ======  ==============================================

Every accepted NDIV write marks the codes invalid. While running it starts a
cold calibration, during calibration it restarts it, and in standby the next
wake runs a cold calibration. Standby during calibration aborts it. A write
of NDIV or of restart restarts the calibration on whatever cycle it lands,
including the cycles on which a search window, a trim window or the lock
count ends.

6. Programming sequences
========================

Every sequence below assumes the supply within its range and the 50 MHz
reference running. Register writes take effect on the next reference edge.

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

6.1 Cold start
--------------

1. Hold rst_n low for at least two reference cycles, then release it. All
   registers take their reset values and the core is off (en low).
2. Write NDIV with N (16 to 24). A value outside that range is refused and
   sets err in STATUS.
3. Optionally write TRIM_TARGET. With the default of 25.8125 the loop's
   crossover is 3.2 to 5.7 MHz over the corners in the model bench of the
   CI run of section 7, over the specification's 3.5 MHz at tt and ss,
   because the detector's gain at lock is 1.5 to 2.5 Icp (section 16).
4. Write CTRL with enable set (0x0001), and with auto_recal (0x0009) where
   loss of lock is to start a new calibration by itself.
5. Wait for locked in STATUS. The sequencer starts the bias, charges the
   band DAC gate, searches the band at Vmid, trims the pump current and
   closes the loop. Cold lock takes at most 20 us at every corner (section
   7). cal_done rises when the codes are chosen, and BAND and TRIM then
   read the codes in use.

6.2 NDIV change
---------------

Write NDIV with the new N while locked. The codes are marked invalid,
locked falls and a new calibration starts. With the core already running
it skips the start step, holds the filter at Vmid for 32 reference cycles
and goes on with the band search. Wait for locked again. A
write during a calibration restarts it. A write in standby is kept, and the
next wake runs a cold calibration in place of a relock.

6.3 Standby and wake
--------------------

1. Write CTRL with enable and standby set (0x0003). The oscillator, pump
   and divider stop, the band and trim codes are held, and the filter is
   preset to Vmid through the pump buffer. The bias stays on. fout_p
   rests high, fout_n low and divclk at a static level, and the duty
   corrector holds its correction.
2. To wake, write CTRL with standby clear (0x0001). The core is enabled,
   the filter stays at Vmid for 10 reference cycles, the divider and the
   detector are released on a reference edge, and the loop relocks without
   a search within 2 us (section 7).
3. If no lock comes within 8 us of the wake, loss of lock is declared
   (lol_sticky in STATUS), and with auto_recal set a cold calibration
   follows.

Standby written during a calibration aborts it and marks the codes
invalid, so the next wake runs a cold calibration.

6.4 Calibration failure
-----------------------

cal_fail is set in STATUS when the band search ends at code 0 or 31 with
the count still on the wrong side, when the trim lands outside 3.5 to 35.5
pump units, or when the bias does not report ready within 1000 reference
cycles (20 us). The loop is then left open at band 16 and locked stays low.
COUNT holds the count of the last window and BAND the last code tried, which
tell whether the target lies beyond the oscillator's range. A calibration
is retried by writing CTRL with restart set (0x0005). The band and trim can
be forced through the override bits of BAND and TRIM, which skip the search
or the trim.

6.5 Brown-out
-------------

A fall of the synchronised ready in any running state sends the sequencer
back to its start step whatever auto_recal holds. The codes are marked
invalid, cal_done falls, and lol and lol_sticky rise. The start step waits
for ready again, recharges the band DAC gate with charge held and runs a
cold calibration. In standby the codes are dropped and lol_sticky is set,
so the next wake runs a cold calibration. In idle and after a failure
nothing is flagged.

7. Characteristics
==================

The table below gives every row of the sign-off configuration at every
corner where it is judged, from the CI run of .ci/run on a fresh clone of
commit c928631 with a copy of the shared folder beside it (signoff run on
signoff/argontxclock.toml). It is generated by doc/characteristics.py from
that run's values.csv and gives, for each row and column, the figure
nearest its limit over the printed points and the mismatch samples. The
columns ss cold and ff hot are the crossings at 1.71 V (ss at -40 C, ff at
125 C). The source column says what was simulated: the schematic of every
analog block with the drawn cco's extraction (capacitance only), the
real-number model fitted to those benches at the corner, the RTL in
Icarus, or the logic routed by the OpenROAD flow. The jitter is an estimate
(section 15), and the spur and stretch rows gate nothing. The static phase
error, reset pulse and hold offset rows come from the detector and pump
bench, which drives both detector inputs with 100 ps edges, not with the
crystal reference's 1 ns edge.

.. include:: characteristics.rst

That run ended SIGNOFF OPEN on signoff/argontxclock.toml, with 76 of 85
spec items met, every failing item in signoff/pending and 5 of 5 faults
caught, and SIGNOFF PASS on signoff/cco.toml. The rows missed are those of
the detector gain at lock (detector_gain_lock, bandwidth, phase_margin,
phase_margin_cold and relock at ss), relock_cold, the project's reset
pulse rows at ss and -40 C and its top_band_cold row (section 16). The
rows of the output path under mismatch and through standby are judged by
make outputs-long outside CI (section 7.1). The CI run of commit 8c0a231,
whose circuits are those of c928631, gave the same figures in 41.4 minutes
and 207.2 CPU minutes (user plus system time of /usr/bin/time) with
signoff on half the cores, over both the 180 CPU minutes and the 30
minutes that CI aims at (section 10).

The hold error, count and correction figures come from the loop bench's
two-run form. The settling run has transistor detector, pump, filter, gm
and bias with an oscillator and divider fitted at the corner, starts from
the Vmid preset at N = 23 with a 1 ns reference step after lock, and gives
the peak error over the last 8 reference cycles. The reference of every
settling and ten-cycle run is that of a crystal oscillator, with 1 ns edges
(10 to 90%) and 40% duty through 1 kOhm. The ten-cycle run is the whole
transistor loop at N = 23 started in lock with an offset of at least
0.25 ns. The wake run starts the whole transistor core from the standby
state (vctrl and vc1 at the Vmid preset, en low) with the calibrated band
and trim, raises en, and releases the divider and the detector on a
reference edge 5 reference cycles later, where the logic waits 10. The
spur comes from the fundamental of vctrl over the last four reference
periods of a ten-cycle run in lock (the power run at N = 24 at tt, a run of
its own at N = 23 at ss and ff), through the oscillator gain that the loop
bench measured, as a narrow-band FM sideband. The spur recomputed from
fout's edge times on saved runs of the same stages, before the last
detector change, was -55.5 and -57.0 dBc at tt and ss, against -49.8 and
-54.5 dBc from the ripple, so the printed figure is the higher. The spur is
-80.4, -60.6 and -58.7 dBc at tt, ss and ff in the CI run of commit c928631. Relock, cold lock, bandwidth and
phase margin come from the real-number model with the real logic, fitted
at each corner.

make loop-full ran the whole transistor loop at tt on the circuits of
commit ac5be18, with both outputs loaded by 100 fF: every block on
transistors, the cco extracted, outbuf and dcc on their schematics. From
the filter preset at N = 23 (band 17, trim 16) it locked, and after a 1 ns
phase step it held a phase error of 19.9 ps (hold_error_ps) with a count
error of 0 (hold_count_error), settled in 0.14 us (settling_us) and drew
4.54 mW from the supply (hold_power_mw), in 18.0 CPU minutes.

7.1 Half-rate outputs
---------------------

The outputs bench finds the corner's 0.8 and 1.2 GHz lock points (band and
fine input), captures the cco's waveform there, settles the outbuf and dcc
alone from it for 2 us plus three time constants of the corrector, and then
runs the whole output path for 100 ns from the settled corrector. The last
16 cycles are judged, and settle_us is the last time that duty or spacing
leaves its bounds. Each sample of the outputs_mismatch bench finds the
1.2 GHz point on its own ring and settles the outbuf and dcc from its own
captured waveform for 2.5 us from the preset, so one run holds the
sample's whole output path, and the outputs_hold bench holds the corrector
through 100 us of standby. Those two benches take about 31 CPU minutes
and are run by make outputs-long outside CI, which judges their rows.

The table below gives the half-rate rows from the CI run of section 7, and
the mismatch and hold rows from make outputs-long on commit 22287ad, whose
output path is that of the CI run (schematic outbuf and dcc, extracted
cco, both lock points at each corner, both outputs where a row reads
each).

==========================  =============  ================  ================  ================  =================
Row                         Limit          tt                ss                ff                Where judged
==========================  =============  ================  ================  ================  =================
half_rate_duty              0.48 to 0.52   0.4972 to 0.4991  0.4993 to 0.5028  0.4971 to 0.4983  tt, ss, ff
half_rate_spacing (deg)     178 to 182     180.25 to 180.38  180.33 to 180.42  180.40 to 180.61  tt, ss, ff
half_rate_swing             at least 0.95  0.9994            0.9985            0.9995            tt, ss, ff
half_rate_settle (us)       at most 2      0.03 to 0.57      1.04 to 1.23      0.16 to 0.42      tt, ss, ff
half_rate_duty_stretch      0.49 to 0.51   as duty           as duty           as duty           tt, ss, ff
half_rate_spacing_stretch   179 to 181     as spacing        as spacing        as spacing        tt, ss, ff
half_rate_duty_mismatch     0.48 to 0.52   0.4958 to 0.4992                                      tt, 8 samples
half_rate_spacing_mismatch  178 to 182     179.60 to 180.66                                      tt, 8 samples
half_rate_hold (%)          at most 0.5                                          0.047 to 0.055    ff, 125 C, 1.71 V
==========================  =============  ================  ================  ================  =================

make crossings ran the outputs bench at the two crossings of the ranges on
commit 423cc7f. At ff, 1.71 V and 125 C both points met every half-rate
row and both stretch rows (duty 0.5014 to 0.5059, spacing 180.59 to 180.68
degrees). At ss, 1.71 V and -40 C the 0.8 GHz point gave duty 0.4909 and
0.4939, spacing 180.33 degrees and a settling time of 0.82 us, but the
1.2 GHz point ended in an error: its whole-path run read 1.2081 GHz, 0.68%
from the trials' point, against the bench's own 0.5% check on that
frequency. Its settling run had duty 0.4881 and 0.4909 and spacing 180.09
degrees with the corrector settled, inside the half-rate rows but under
the duty stretch row. The miss stands in signoff/pending.

8. Power and area
=================

The core's power by block below comes from make power on the circuits of
commit 73ab19c at tt, 1.8 V and 27 C, locked at N = 24 (1.20056 GHz, band
15, trim 19) into the 100 fF serializer load, with the earlier single
output, over the last nine divided
periods of a ten-cycle transistor run (schematic leaves with the extracted
cco). Each block's VDD pin is metered by its own 0 V source in a run-time
copy of the core, and the blocks add up to the supply's figure exactly.
The detector's set-edge devices were lengthened after that run, and the
power run of the CI run named in section 7 gives the same total of
3.327 mW. make power now meters the outbuf and the dcc separately, with
both outputs loaded. It has not been run on the half-rate output path,
so those rows and the total are not yet given. The plan allows the two
loads and the corrector 2.5 mW at 1.2 GHz.

============================  ==========
Block                         Power (mW)
============================  ==========
bias                          0.301
cco with band DAC             0.726
gm                            0.385
cp, buffer, ladder            0.446
pfd                           0.083
divider, first cell           0.192
divider, cells 2 to 4         0.169
outbuf, fout_p and fout_n      not yet run
dcc                           not yet run
Core total                    not yet run
Logic, flow estimate          5.18
============================  ==========

The logic's figure is the flow's own estimate on the routed netlist at its
fast corner, with OpenSTA's default input activity and divclk at
its 6 ns constraint, so it overstates the logic's power in lock, where
divclk runs at 50 MHz and most registers are idle. No simulation of the
logic's activity was made. The core draws 516.5, 462.2 and 672.6 uA from
the supply in standby at tt, ss and ff against bounds of 580, 520 and
700 uA (standby bench on the schematic cco with the taps, before Mp_hold3
held n3 high and removed about 46 uA of tap current at ff). Most of it is
drawn by the bias, the pump's buffer and ladder, and the band DAC, which
stays on so that a wake does not have to recharge its gate filter.

The area below is reported and does not bind. Only the cco and the logic
are laid out. The capacitor areas are drawn sizes of the schematics.

============================  ==============  =========================================
Part                          Area (um2)      Source
============================  ==============  =========================================
cco with band DAC             51,889          drawn, 218.8 x 237.2 um (section 14)
Logic                         76,712          routed die of the flow, 4,324 cells
                                              of 34,424 um2 with taps
Loop filter capacitor C1      7,183           six cap_mim_m3_1 of 34.6 x 34.6 um, not drawn
Duty corrector capacitors     9,512           ten cap_mim_m3_1 of 30 x 30 um (held
                                              node) and two of 16 x 16 um, not drawn
Other MIM capacitors          1,992           bias, cp, gm, outbuf and C2, not drawn
============================  ==============  =========================================

The other analog blocks are not drawn. Their MIM capacitors alone take about
18,700 um2, and the filter's res_high_po resistors, the pump and the
divider add to that.

9. Plots
========

The tuning curves are the bands bench at tt, and the lock transient the
loop bench's settling run at tt, both from the CI run of commit c928631
with the extracted cco (make plots drew the same two pictures from the
run of commit 0ab06c9). The phase noise by source is the model bench's
estimate at tt from the CI run of commit c928631. make plots draws them
from a finished run, and make layout-plot draws the layout from the GDS.

.. image:: tuning_curves.png

.. image:: lock_transient.png

.. image:: phase_noise.png

.. image:: cco_layout.png

10. Verification status
=======================

The table below gives the benches of the CI run of commit 8c0a231, with
their ngspice, Icarus and flow CPU time measured per child process and
read from each run's command log. signoff ran on half the cores (4 of 8),
the loop bench ran two of its own stages at a time, and the flow two
threads.

================  ======  =========  ===============================================
Bench             Runs    CPU (s)    What it runs
================  ======  =========  ===============================================
bands             5       1,558      every band at 0.5 and 1.2 V, band 0 and 31 at
                                     Vmid, the outbuf's input network as the load
drift             2       69         codes 0, 16, 31 at -40 and 125 C
pushing           5       796        codes 0, 16, 31 at Vmid, supply stepped by 1%
transconductor    5       40         gm lag, fine span and headroom
divider           5       284        band 31 at 1.2 V into the mmd at N = 16 and 23
detector          3       68         net charge from -19 to +19 ns at N = 16 and 24
pfdcp             49      612        static phase error, reset pulses and hold
                                     offset, 16 samples, and the nominal sample at
                                     ss and -40 C
filter            3       not read   AC run of the loop filter at 1 kHz; a deck
                                     bench prints no CPU time
model             4       2,409      block fits, fine detector tables at each lock
                                     point, the model with the logic and the noise
                                     budget, also at ss and -40 C
loop              3       3,714      settling runs, ten-cycle count, spur, wake and
                                     power runs, model fit with its fine detector
                                     table and model comparison
logic             1       62         logic bench (35 cases) and reset test in Icarus
flow              1       782        the logic through the OpenROAD flow
standby           3       77         500 ns of the core in standby
bias              5       54         supply step and brown-out of the bias
outputs           3       1,419      both lock points at tt, ss and ff, outbuf and
                                     dcc settled alone, then the whole output path
                                     for 100 ns
ring              3       not read   the drawn cco alone at band 31 (cco.toml)
================  ======  =========  ===============================================

The five faults of the models configuration ran in 72 s, and each was
caught. The filter capacitor fault is caught by the filter bench's
capacitance row at every corner. The cco's configuration took under a
minute with DRC, LVS, extraction, the ring bench and its two faults, both
caught by LVS. The specification check took 39.3 minutes on 8 cores, and
the whole .ci/run took 41.4 minutes and 207.2 CPU minutes (user plus
system time of /usr/bin/time), over the 180 CPU minutes that keep CI
inside 120 minutes on a machine of 2 cores and over the 30 minutes that
CI aims at on 8. The benches took 199.1 CPU minutes, about 100 minutes on
2 cores kept busy. The CI runs of commits c362511 and c928631, with the
same circuits and figures, took 178.7 and 208.3 CPU minutes, and the
spread was not traced. The output path's mismatch and hold benches (31 CPU
minutes) run in make outputs-long outside CI.

signoff run --release was last run on the clone of commit 8579fe5, before
the half-rate outputs, and has not been run since.

11. Logic implementation
========================

The logic goes through the stock OpenROAD flow scripts by flow/run.sh, with
flow/config.mk and flow/constraint.sdc, to a routed and filled layout on
sky130_fd_sc_hd (make flow). The reference clock is constrained at 20 ns.
The divided clock is constrained at 6 ns: the fastest divided clock that
the band search can see is band 31 at Vmid at ff, 2.22 to 2.39 GHz over the
control range in the bands bench, which is at most 149 MHz (6.7 ns) after
the divide by 16. Each crossing between the clocks is bounded on its own:
the Gray-coded divided count into the lock monitor to 5 ns, the edge counts
into the window reader to 20 ns, and only the first flop of each
synchronizer and hold between the clocks are cut. The flow repairs and
times the slow and fast corners with a 5% derate. The flow's own make lvs
fails as installed on this machine and is not used.

The table below gives the flow bench's figures from the CI run named in
section 7.

=================================  ==========  ==========  ============
Figure                             slow        fast        Limit
=================================  ==========  ==========  ============
Routing, DRC and antenna faults    0                       0
Setup slack (ns)                   1.625       4.232       at least 0
Hold slack (ns)                    0.379       0.118       at least 0
Gray count crossing slack (ns)     3.652       4.660       at least 0
Edge count crossing slack (ns)     13.061      18.187      at least 0
Power, flow estimate (mW)          3.47        5.18
=================================  ==========  ==========  ============

The routed logic holds 4,324 cells (taps included, fill not) of
34,424 um2 on a die of 76,712 um2. The flow ran in 764 s of CPU.

12. Crossings
=============

The shortest bench of each block was run once outside CI at the crossings
that the ranges allow, by make crossings (benches/crossings.toml) on the
circuits of commit 9f59b8b with the extracted cco, with nominal
devices, in 2,097 s of CPU (user and system time of the run, 5.8 minutes on
8 cores). The detector's set-edge devices were lengthened after that run
(commit 0ab06c9), so its detector and pump figures come from the earlier
detector. The table below gives the worst figure of each bench there.

===============================  =========  =========  ==========  ==========  ============
Figure                           ss cold    ff hot     ss RC low   ff RC high  Limit
===============================  =========  =========  ==========  ==========  ============
Band 0 at 0.5 V (GHz)            0.302      0.500      0.428       0.360       at most 0.8
Band 31 at 1.2 V (GHz)           1.645      2.285      2.036       1.855       at least 1.2
Band 0 at Vmid (GHz)             0.375      0.608      0.522       0.471       at most 0.8
Band 31 at Vmid (GHz)            1.579      2.205      1.971       1.796       at least 1.2
Least band overlap (band)        0.705      0.704      0.694       0.716       at least 0.25
Kv at band 16 (MHz/V)            191        253        222         218
Pushing, worst (%/%)             0.077      0.099      0.335       0.124       at most 0.25
gm lag at 2.5 MHz (deg)          2.47       3.01       2.64        2.39        at most 4
Fine span (band units)           3.53       3.51       3.35        3.67        at least 2.5
gm output margin (mV)            250.2      215.2      165.2       493.1       at least 100
Divider count error (cycles)     0          0          0           0           0
Divider release slip (cycles)    0 to 1     0 to 1     0 to 1      0           0 to 1
Detector wrong signs             0          0          0           0           0
Static phase error (ps)          24.4       29.7       30.6        14.9        at most 80
Reset pulse, up and dn (ps)      174-179    110-114    135-139     110-113     100 to 160
Hold offset (mV)                 6.6        8.6        6.9         6.9         at most 50
===============================  =========  =========  ==========  ==========  ============

Slow and cold is where the detector's reset pulse leaves its window. With
ss transistors and low R and C the pushing reaches 0.335 %/% at code 31.
Both cases are listed in signoff/pending (section 16). That run was made
with the earlier single output. make crossings now also runs the outputs
bench, whose figures at the crossings come from its next run. The divider now
counts right at every crossing, with band 31 at 2.04 GHz at ss with low R
and C.

The bias bench's brown-out and supply runs were also run at the crossings
during its design (bias bench on the merged bias): ready rises at 1.466 to
1.625 V and falls 55 to 61 mV lower at every corner and crossing, with one
fall and one rise, and ib_cco moves 0.033 to 0.058 %/% with the supply, the
most at ss with low R and C.

The supply-ramp start-up of the bias and oscillator (make startup,
benches/startup.py) was run at ss, -40 C and 1.71 V, and at ff, 125 C and
1.71 V, on the merged bias during its design. en rises with the supply, and
charge is held from the start until 75 reference cycles after the simulated
ready rises. The table below gives the times from the start of each ramp.

=================================  ==============  ===============  ==============
Figure                             ss cold, 1 us   ss cold, 10 us   ff hot, 1 us
=================================  ==============  ===============  ==============
ready rises (us)                   1.107           8.982            0.934
DAC gate within 1% of final (us)   1.757           9.498            1.284
first search window opens (us)     3.307                            
gate error at the search           -0.26%                           +0.26%
=================================  ==============  ===============  ==============

The gate is within 1% of its final value well before the first search
window opens, and the bench fails if it is not.

13. Loop parameters
===================

The loop is set from the oscillator gain that the trim measures. The table
below gives the values that the model bench fitted at each corner, and the
codes that the logic chose there, in the CI run of section 7 (schematic
blocks, extracted cco). The detector gain is the slope of the net charge
per cycle against the phase error within 30 ps of the zero-charge error,
from a table of 10 ps steps at the trim and vctrl of each lock point, with
the crystal reference and the last divider stage driving the detector.

======================================  ==============  ==============  ==============  ==============
Parameter                               tt              ss              ff              ss cold
======================================  ==============  ==============  ==============  ==============
Filter R (kOhm)                         27.20           33.01           22.54           28.65
C1, C2 with parasitics (pF)             14.49, 0.304    16.24, 0.343    12.82, 0.272    16.24, 0.340
Icp at trim 16 (uA)                     60.0            47.6            75.4            51.8
Pump unit, Icp(16) / 20 (uA)            3.00            2.38            3.77            2.59
Reset pulse at lock (ps)                121             127 to 138      106 to 107      172 to 173
gm pole with summing node (MHz)         57.0            42.1            75.4            57.0
Band, trim at N = 16                    8, 9            12, 14          4, 6            12, 13
vctrl at N = 16 (V)                     0.869           0.732           0.911           0.775
Kv at N = 16 (MHz/V)                    221.8           175.2           289.6           181.0
Detector gain at N = 16 (Icp)           1.96            2.52            1.50            1.50
Band, trim at N = 24                    18, 18          24, 27          11, 11          23, 23
vctrl at N = 24 (V)                     0.832           0.870           0.986           0.908
Kv at N = 24 (MHz/V)                    195.7           153.5           258.3           164.9
Detector gain at N = 24 (Icp)           1.87            2.53            1.51            1.60
Band, trim at N = 20                    13, 13          18, 18          8, 9            17, 18
Loop delay (ns)                         1.56            1.94            1.29            1.86
Bias ready after a 1 us ramp (ns)       932             1012            866             1108
DAC gate charge time constant (ns)      121             167             87              138
Divider delay (ps)                      1222            1475            1054            1449
Divider limit checked (GHz)             2.00            1.67            2.50            1.73
======================================  ==============  ==============  ==============  ==============

The divided clock is high for 8 output cycles at every modulus from 16 to
24 at every corner, so the extra cycles of a larger N fall in its low
phase. The loop delay is the detector's delay and the divider delay.

The pump delivers (trim + 4) units, and the unit is a ladder tap over a
res_high_po resistor of 6.42 times the filter R, so Icp R stays a ratio of
the supply. The trim chooses the code whose (trim + 4) times the count
difference between Vlo and Vhi lies nearest TRIM_TARGET times N. The trim
does not see the detector gain, which is 1.50 to 2.53 Icp at lock, so
with the default TRIM_TARGET the crossover after trim is 3.2 to 5.7 MHz
and misses the specification's 1.8 to 3.5 MHz (section 16). The divider
limit is the highest frequency that the model bench checked, not the
divider's own limit.

14. Oscillator layout
=====================

The cco is drawn by one Magic Tcl script, layout/cco.tcl, which places the
kit's own device generators and draws every wire by coordinates. make
layout writes its GDS under build/. The cell measures 218.8 by 237.2 um
(51,889 um2), of which the 40 pF MIM array of the DAC gate filter takes
about 27,000 um2. The area is reported and does not bind. The plot below
is of the earlier cell with the ratioed output stage (222.5 by 280.0 um)
and is redrawn by make layout-plot.

.. image:: cco_layout.png

The 34 DAC units and the 4 reference units stand in one row, mirrored about
its centre so that every binary group and the fixed group share a centroid,
with each unit's 50 um degeneration resistor below it. The three ring
stages stand in columns at 7.2 um pitch beside their stage capacitors, each
ring PMOS in its own n-well tied to its stage supply node. The three tap
inverters are drawn identically, each beside its own stage, so that the
ring nodes carry nearly equal wire: 11.84, 12.31 and 11.89 fF on n1, n2
and n3 in the extraction. The gate filter resistor is five straight 43 um
segments in series.

The configuration signoff/cco.toml judges the drawn cco alone: zero errors
in the kit's KLayout deck and in Magic's full rules, an LVS match against
the schematic, a capacitance extraction, and the ring bench. The ring bench
(benches/ring.sp) runs the cco at band 31 from bench currents of 20.4 uA
into ib_cco and 29.2 uA out of ifine, the bias block's and the gm's values
at vctrl = 1.2 V and tt, loaded by the outbuf's input stage. The models
configuration simulates the same extraction, capacitance only, in every
bench, after layout/merge.py has merged its identical parallel transistors
and capacitors; parallel resistors stay one instance a copy, because the
kit's res_high_po_0p35 wrapper drops an instance multiplier in the
combined models (design notes). In the CI run of section 7 signoff/cco.toml
ended SIGNOFF PASS, with zero DRC errors, an LVS match and both faults
caught.

The table below gives the ring bench in that run, with the cell of full-size
taps (pfet 3/0.15 um and LVT nfet 1.5/0.15 um) and the cell drawn before the
taps, both from earlier runs of the cco's configuration.

=====================================  ==========  ==========  ==========
Ring bench, band 31, extracted (GHz)   tt          ss          ff
=====================================  ==========  ==========  ==========
Taps of pfet and LVT nfet 1/0.15       1.772       1.706       1.915
Full-size taps                         1.657       1.599       1.790
Cell before the taps                   1.950       1.869       2.113
=====================================  ==========  ==========  ==========

The smaller taps win back 7% of band 31. In the bands bench of the same CI
run band 31 at 1.2 V at ss and -40 C is 1.498 GHz against the 1.5 GHz of the
project's top_band_cold row, which stands in signoff/pending.

15. Jitter estimate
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
- The output path (tap, restorer, splitter, drivers and the corrector's
  current) is run by .noise at each switching node's bias point around its
  edges, and each noise voltage is divided by that node's edge slope. It
  lies outside the loop and is added as the source output.
- A device whose channel noise ngspice gives as not a number gets
  4kT gamma (gm + gds) from its operating point, with gamma 2/3.
- The loop gain of the fitted model shapes each source: 1/(1+L) for the
  oscillator's, N L/(1+L) for the reference, detector and divider, and the
  forward gain over 1+L for the pump and resistor. The phase noise is
  integrated from 10 kHz to 25 MHz.

The table below gives the estimate by source (ps rms) from the CI run named
in section 7, with the fitted loop at the detector gain of section 13.

==================  =======  =======  =======  =======
Source              tt       ss       ff       ss cold
==================  =======  =======  =======  =======
Ring devices        2.37     2.54     3.46     2.06
Ring sources        2.45     2.61     2.48     2.35
Band DAC            1.75     2.14     1.58     1.61
gm                  3.13     2.94     3.86     2.65
Summing mirror      2.95     3.10     3.01     2.81
Bias                1.72     1.94     1.53     1.78
Pump                0.83     1.02     0.78     1.51
Filter resistor     0.54     0.54     0.59     0.43
Reference           0.48     0.61     0.42     0.40
Detector, divider   0.14     0.17     0.12     0.11
Output path         0.38     0.86     0.19     0.25
Total               6.12     6.51     6.93     5.76
Band, trim          13, 13   18, 18   8, 9     17, 18
==================  =======  =======  =======  =======

The estimate meets the specification's 12 ps and its 9 ps stretch row at
every corner. The gm and the summing mirror lead, with the ring's own
devices. The figures hold for the loop as it is, whose crossover of 3.2
to 5.7 MHz (section 13) is above the specification's row at tt and ss and
suppresses the oscillator's noise more than a loop inside the row would.
The budget's sensitivities move by about 10% from run to run with the lock
point that the logic picks. At ff ngspice gives the channel noise of five
devices (three enable devices of the cco and two driver nfets of the
outbuf) as not a number at their few mV of drain voltage, and the budget
takes 4kT gamma (gm + gds) for them. The phase noise by source
at tt below comes from the CI run.

.. image:: phase_noise.png


16. Known limitations
=====================

The items below stand in signoff/pending with their figures and attempts.
Each was measured and is printed by the run named in section 7, or by the
run that its text names.

================================  ===============================================================
Item                              Limitation and reason
================================  ===============================================================
Detector gain at lock             The detector and pump give 1.50 to 2.53 Icp within 30 ps of the
                                  zero-charge error against the project's 0.9 to 1.3 Icp, because
                                  the reset reaches each flip-flop while the lagging one's set
                                  transition is still in its output chain. With that gain the
                                  crossover after trim is 4.18 to 4.39, 5.62 to 5.68 and 3.24 to
                                  3.60 MHz at tt, ss and ff against 1.8 to 3.5 MHz, the phase
                                  margin 49.5 to 50.9 and 33.4 to 33.8 degrees at tt and ss and
                                  54.9 at ss and -40 C against 55, and the relock at ss 2.04 to
                                  2.08 us against 2 us. Five attempts on the detector are
                                  recorded in the design notes, and none is merged. The closest
                                  held 1.06 to 1.18 Icp at tt, ss and ff, but its pulses were
                                  203 to 206 ps at ss and -40 C, and most mismatch samples at
                                  ss and ff lost the zero of the net charge.
Reset pulse at ss and -40 C       The detector's reset pulse is 183.1 to 185.9 ps against the
                                  project's window of 100 to 160 ps. The window is a ratio of
                                  1.6, and the reset loop's gates slow by 1.7 times from ff to ss
                                  at -40 C, so a reset delay that tracks the gates cannot hold both
                                  ends. Three attempts are recorded with the rows.
Relock at ss and -40 C            The locked row relock_cold is not met. The model's relock takes
                                  2.22 us there against 2 us. A settling run there holds a
                                  static offset of +61.8 ps, about 30 ps of it from the reference
                                  receiver, which answers a slow crystal edge later than the
                                  divider's sharp edge, and about 31 ps from unequal up and dn
                                  charge. Matched detector inputs and a balanced pump are the next
                                  work, and no attempt has been recorded yet.
Top band at ss and -40 C          Band 31 at 1.2 V is 1.498 GHz against the project's 1.5 GHz
                                  margin target (the specification's 1.2 GHz is met).
Pushing, ss with low R and C      0.336 %/% at code 31 against 0.25 %/% at that crossing (one
                                  run). The bias's own cascode bias took it from 0.436 %/%. The
                                  rest comes from the ring's sources at the top band, and a remedy
                                  needs the cco redrawn.
Oscillator gain                   Kv is 154 to 290 MHz/V against the plan's 150 MHz/V. The trim
                                  sets the pump current from the measured gain, and the fine-span
                                  row ties Kv to the band step.
CI time                           The CI run of commit 8c0a231 took 41.4 minutes and 207.2 CPU
                                  minutes on 8 cores, over the 30 minutes that CI aims at and
                                  the 180 CPU minutes (section 10).
================================  ===============================================================

Other limits of the present release:

- Only the cco and the logic are laid out. The other analog blocks are
  schematics with estimated wire loads. The outbuf and the first divider
  cell each have a locked limits file, but their own configurations
  (layout, extraction, the outbuf's split skew bench and the cell's top
  frequency bench) are not built, and every bench simulates their
  schematics.
- Random jitter and phase noise are estimates from .noise and the impulse
  sensitivity function. ngspice has no periodic noise analysis, and its
  devices are silent in transient.
- The logic's power is the flow's estimate with default activity.
- The whole transistor loop from a preset to lock is run at tt alone, by
  make loop-full and outside CI (section 7). CI judges lock by the two-run
  form.
