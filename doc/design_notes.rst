.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==============================
ArgonTxClock design notes
==============================

1. Oscillator
=============

The notes below come from schematic runs of the first cco and bias at the
five corner and crossing points, with the gm first stood in by a current
sink. That cco had ten fixed DAC units and no stage capacitors. The present
cco has three fixed units and degenerated DAC units steered between the ring
and a dump path, as section 7 describes.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - Frequency barely followed the current.
     - Ring inverters of L = 0.3 um ran at their own speed (1.1 to 1.5 GHz)
       with the stage supply near VDD. The ring now uses minimum length,
       LVT NMOS and wider inverters with a source mirror ratio of 0.5, so the
       PMOS sources set the frequency.
   * - Pushing of 1.5 %/% at tt with the ring partly starved.
     - The sources sat in triode, so frequency went as the square root of
       current. The mirror ratio was lowered until the sources stay
       saturated, and the ring alone then pushes about 0 %/%.
   * - The plain output inverter stopped toggling at low current.
     - A top-starved stage swings to only about twice its trip point. A
       skewed first buffer (Wn 2 um, Wp 0.42 um) now follows the ring.
   * - Frequency measures returned nothing below 0.8 GHz.
     - The window was too short for the lowest bands. The window now holds
       seven periods of the slowest band.
   * - The temperature-correcting Vgs/R loop of the bias stuck at the rail.
     - pfet_01v8 mirrors of W/L = 2 needed 1.3 to 1.5 V of Vsg. They are
       now pfet_01v8_lvt of 8/2 um.
   * - The bias held a sub-microampere state at ss and -40 C.
     - The start-up kick ran from the PMOS gate node to the NMOS gate node.
       It now pulls the PMOS gate to VSS and is released by a sensor on the
       NMOS gate.
   * - Transient failed with a time step too small at ss and 125 C.
     - A start-up of a PMOS copy against a long pull-down left its node at
       0.77 V and kicked 20 uA into the core. It was replaced by the
       NMOS-sensed, long-channel PMOS pull-up form.
   * - Band 0 at the Vmid preset ran at 0.86 GHz at ff and 0.84 GHz at ff,
       125 C and 1.71 V, above 0.8 GHz, so the search could not reach the
       bottom of the range.
     - Twelve fixed DAC units set the bottom band too high for the fast
       process. The fixed part is now ten units.
   * - The first bands runs measured bands with the fine current still
       rising.
     - The gm needs 270 to 445 ns to settle after its enable rises, and the
       bench raised it with the cco's. The bench now keeps the gm enabled
       from the operating point and starts only the cco.

2. Transconductor
=================

The notes below come from DC, AC, noise and enable runs of the first gm, a
single LVT input stage with an offset diode and a pass device, with the
summing-node diode of the cco. The present gm has complementary input pairs
(4/0.5 um NMOS and LVT 8/0.5 um PMOS) folded into a sense resistor to VSS,
and its output mirror copies a quarter of the sense current, as section 8
describes.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - No fine current below 0.65 V, span 13.4 uA.
     - The standard-threshold offset diode sat at 0.65 V. It is now an LVT
       diode of 4 x 40/1 um, at 0.36 to 0.50 V over the corners.
   * - Transconductance rose 15% across the range.
     - The offset diode's 1/gm was in series with the degeneration resistor.
       An 8 uA standing bias and a wider device hold it flat to 4%.
   * - The copy current ran high at 1.2 V and 1.71 V.
     - The pass device entered triode. The pass device and its copy were
       doubled to 2 x 20/1 um.
   * - Output noise of 4.8 pA/rtHz.
     - The 4/2 um output mirror set it. Long-channel devices in strong
       inversion now set the output.
   * - The local loop collapsed near 0.5 V at ss and -40 C (96 degrees of
       lag at 2.5 MHz).
     - The pass current went to zero. A standing current is added through
       the pass device and taken off again by a matched copy, so the lag is
       at most 13 degrees.
   * - Peaking of 17 to 27 dB in the local loop.
     - A series resistor meant to add a compensation zero. It was removed, and the
       NMOS tail was halved with a 1.8 pF compensation capacitor.

3. Phase-frequency detector
===========================

The notes below come from transient runs of the pfd at the five corner and
crossing points, each output loaded with 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - Reset pulse of 455 ps at tt.
     - The reset loop ran through five or more stages with a delay chain.
       The chain was removed, the reset tap split from the loaded output
       stage, and rstn now clears the set node directly through a third NAND
       input, so the loop has three stages.
   * - The set node rose 84 to 105 ps after reset.
     - It drove the pass gate and the output inverter. It is now buffered by
       its own inverter with a separate reset tap.
   * - Slow reset through a NOR of the set nodes.
     - Series PMOS. It is a NAND of the inverted taps.
   * - Pulse ratio between ss and ff stuck at 1.73, wider than the 100 to
       160 ps window allows.
     - Plain gates follow the NMOS spread (1.75). Part of the loop now rests
       on weak PMOS pull-ups, whose spread is 1.34, so the ratio is 1.57.
   * - Up to 18 ps between up and upb edges.
     - The up path was slow. The mid inverter and pass-gate PMOS were
       widened, which holds the skew under 12 ps.

4. Divider and output buffer
============================

The notes below come from transient runs of the divider cells, the mmd and
the outbuf with a ring-like source of 125 ps edges through 2 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - fout duty reaches 0.545 at ss and 1.2 GHz.
     - The 2/1 um first stage of the outbuf switches at 0.87 V, above the
       middle of the ring's 0 to 1.5 V swing. A wider first-stage NMOS (about
       1.5 um) is the fix. It is not applied yet, because every divider run
       would need repeating.
   * - Standby leakage of 2.1 uA in the mmd at ff and 125 C.
     - LVT NMOS in the first cell. The first cell still divides at 2.4 GHz at
       ss and -40 C with standard NMOS, so the swap is open for the next
       revision.

5. Charge pump
==============

The notes below come from DC, transient, preset and mismatch runs of the cp
with the loop filter attached.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - The unit-current reference sat 40 to 90 mV low.
     - A PMOS-input OTA at 0.55 V drove an NMOS follower whose gate needed
       1.13 V, out of its output range. The OTA now has LVT NMOS inputs at
       Vmid and drives the PMOS array gate directly, with the reference
       resistor at 3.21 times the filter R.
   * - The PMOS source gate sat at 0.67 V, and the buffer's NMOS pair died
       at 1.2 V.
     - Standard pfet_01v8 has a threshold near 1.0 V here. LVT PMOS is used
       for the UP sources and cascodes, the reference legs and the buffer
       mirrors.
   * - The cascode bias pass switch could not pass 0.85 V.
     - A standard PMOS with its gate at 0 V. It is an NMOS gated by the
       enable, and the DN side uses an LVT PMOS.
   * - Iup 17% high at trim 0 at ff and 125 C.
     - An off LVT cascode leaks 0.25 uA a unit. Off groups now lift the
       source gate as well as the cascode gate, which leaves 1.7%.
   * - A 26 mV reference offset at ff and 125 C.
     - The source-gate pass switches (LVT, L = 0.35 um) leaked 0.8 uA into the
       array gate. They now have L = 2 um.
   * - Trim 31 mismatch of -7.8% at 1.2 V and 1.71 V.
     - UP headroom. The cascode bias was raised by 75 mV and the steering
       switch widened from 6 to 10 um, for -3.5%.
   * - Buffer offset of 13 mV at 0.5 V.
     - Unequal drain voltages on the output and diode devices. Mirrors and
       output devices have L = 2 um, for 8 mV.
   * - The reference resistor did not share the filter resistor's end
       resistance.
     - One long resistor. It is six equal segments of the filter's width.

6. Development loop
===================

The notes below come from the behavioural loop deck.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - Lock needed vctrl near 0.58 V at band 17.
     - The band was chosen from the nominal unit step. The deck now picks the
       band from the oscillator at the preset level, as the search does.
   * - Singular matrix on vctrl in the first operating-point iteration.
     - The preset levels divided by a supply that starts at 0 V. The supply
       is floored at 0.1 V inside the level functions.
   * - The oscillator gain measured 200 MHz/V at tt against the 140 MHz/V
       the filter was sized for, so the trim of 90 uA gave a crossover near
       3.8 MHz.
     - The loop bench now takes the trim from two counts at the Vlo and Vhi
       presets, as the calibration does, and scales Icp as N / Kv from the
       design point (trim 5 at tt, 2 at ff and 8 at ss for N = 20).
   * - A transistor ring held its balanced operating point at the start of
       the loop run.
     - The operating point of a ring is its metastable point. The loop
       decks set an initial condition on the ring output so that it starts
       at once.

7. Oscillator and bias, second pass
===================================

The notes below come from bands, pushing, drift and start-up runs of the
redesigned cco and bias at the five corner and crossing points.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - fout stopped at ff, 125 C, band 0 once the stage
       capacitors were in.
     - With the capacitors n1 swings to only about 0.7 V, which the weak-PMOS
       buffer could not resolve. The first output stage is an LVT NMOS with
       a pull-up mirrored from ifine.
   * - Pushing of 0.44 %/% at ss, -40 C, code 31.
     - The summing diode's Vsd was fixed while the sources' Vsd followed VDD.
       The cascode Mp_sumc, whose gate sits on the DAC reference's
       degeneration node, makes both follow VDD alike (0.08 to 0.11 %/% there).
   * - The DAC gate jumped when a band bit or en switched, and recovered over
       8 us.
     - The degenerated units' source nodes coupled through Cgs into the 40 pF
       gate. The DAC now steers each unit between the ring and a dump path to
       VDD and stays on in standby, at the cost of 50 to 200 uA there.
   * - The summing node took up to 50 ns to start at band 0.
     - Mp_off held ifine at VDD in standby. It is removed, so the node stays
       biased.
   * - Bias supply sensitivity of 0.4 to 1.4 %/%.
     - Unprotected mirrors and a correction feed device in triode. The beta
       multiplier, its outputs and the correction stack are cascoded, the
       stack is LVT, and ib_cco now moves 0.02 to 0.05 %/%.
   * - The bias stayed at zero current on a supply ramp.
     - The kick pulled pg low but the PMOS cascodes had no current to open
       them. A second kick device (Mn_st_cas) opens them.
   * - The start-up pull-up used a pfet_01v8 bin (W 0.42, L 20) that fails
       its own model check at ss.
     - It is W 0.42, L 6, about 1.35 uA, which passes at tt, ss and ff
       without ng_nomodcheck.
   * - The DAC gate stuck at 0.82 V while charge was held.
     - The NMOS charge switch ran out of Vgs near 1.1 V. It is a transmission
       gate with an LVT NMOS of W = 10 um.
   * - Only 3 fixed DAC units, not about 7.
     - The gm already sinks about 4.2 units at Vmid, so 7 fixed units gave a
       3.9 to 1 span. With 3 units the span from band 0 at Vmid to band 31 at
       1.2 V is 5.3 to 1 at tt.
   * - Ring devices stay at minimum length.
     - Twice the minimum length cost 15 to 30% of speed at ss, -40 C and
       missed 1.5 GHz for band 31 at 1.2 V.
   * - Under the band-switch fault the bands bench stopped at ss with
       "low_16: no settled frequency after a retry", and band_overlap was
       not judged at tt and ff.
     - The staircase guessed each run from the last two bands. Band 16
       falls back near band 0, so the rest of that run was guessed far too
       high, and the single retry took its guess from periods still settling
       from band 15. The trend now follows only a step of the staircase's
       own sign within 25% of the last band. A failed segment's new guess
       takes out the settling from the band before it, and a step larger
       than planned is measured further into the same segment. Failed
       segments are retried after both staircases, grouped by guess, up to
       three times, the last time alone from a cold start. Clean runs give
       the same decks and figures as before, and under the fault the bench
       ends at every corner and crossing with band_overlap failing.

8. Transconductor, second pass
==============================

The notes below come from AC, DC and enable runs of the gm loaded by the
real cco summing node.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - Lag of 13 degrees at 2.5 MHz at tt and 21 at ss, -40 C.
     - A 1.8 pF capacitor, a 2 uA NMOS tail and a 40 kOhm sense node put the
       local loop's crossover near 14 MHz. The sense resistor (10.4 kOhm) goes
       to VSS, the output mirror copies a quarter of the sense current, and a
       0.4 pF capacitor with a 1.4 kOhm zero closes the loop at 78 to 194 MHz.
       The worst lag is now 2.6 degrees.
   * - Output mirror near triode at ff, 125 C, 1.71 V, band 31.
     - The 1/4 um devices needed 0.5 V at 20 to 35 uA. They are 2/2 um, with at
       least 215 mV of margin.
   * - LVT pair in triode at ff, 125 C, 0.5 V.
     - The 3/0.35 um fold NMOS sat at 0.65 to 0.76 V. It is 6/0.35 um and the
       LVT pair 8/0.5 um.
   * - No current at 0.5 V at ss, -40 C.
     - The LVT offset node sat near 0.5 V. The offset node is removed, and one
       20 uA tail is steered between the two pairs by a device at half the
       supply.

9. Detector, second pass
========================

The notes below come from the detector and pfdcp benches with the real pump
as the detector's load.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - up ended when ref fell, so for errors beyond the divided clock's high
       time the net charge had the wrong sign.
     - The set node was precharged whenever the clock was low. A PMOS gated by
       u now blocks the precharge and an NMOS keeper holds the set node until
       reset. The detector bench counts wrong signs from -19 to +19 ns.
   * - The reset NAND was asymmetric.
     - Each input sat at one fixed stack position. It is two mirrored stacks.
   * - The reset pulse spread from ss to ff by 1.7 to 1.8.
     - Plain gates follow the NMOS spread. The reset pull-ups are starved near
       threshold from a 4/11 res_high_po divider, which gives about 1.2.
   * - up and dn widths differed by up to 50 ps in some samples.
     - Minimum input inverters gave up to 17 ps of skew. They are three times
       minimum.
   * - The reset pulse window (100 to 160 ps) is missed by mismatch.
     - Three attempts: the flip-flop repair alone (ss/ff spread 1.7), the
       starved pull-ups (tt 82 to 139 ps over 16 samples), wider input
       buffers (dn 89 ps at worst). A dn-line dummy that equalises up and dn
       moved the static phase error by 20 ps and pushed ss over 160 ps. The
       row stays open.

   * - The reset pulse was 69.6 to 162.1 ps under mismatch at ss and ff,
       and 450 to 463 ps at ss, -40 C, where the detector gave the wrong
       sign at +2 ns and N = 16.
     - The reset pull-ups were starved near threshold, so their current
       followed Vth exponentially and collapsed when slow and cold. Every
       reset gate now swings rail to rail. The reset edge of y charges a
       fixed MOS load (PMOS-heavy), and a strong NMOS lets u rise late on
       the falling y (NMOS-heavy), so the pulse is the difference of two
       paths that spread alike, about 1.35 from ss to ff. Over 16 samples
       the pulse is 110.9 to 134.2 ps at tt, 108.7 to 150.3 ps at ss and
       105.5 to 117.4 ps at ff, and 173 to 177 ps at ss, -40 C, with no
       wrong sign. Making the loop faster than the set path collapses the
       pulse to a runt at ss. Attempts: a full-swing PMOS ramp chain after
       the NAND (spread 1.45 to 1.55), a Vth-sensing second stage (1.45),
       and a larger core for mismatch (1.5 to 1.7).
   * - The pfdcp bench read pulse widths up to 15 ps off and the static
       phase error up to 10 ps off.
     - With the default trtol the 400 ps steps crossed the pulses. The deck
       runs at trtol = 1.5, within 3 ps of a 5 ps-step run.
   * - The worst static phase error rose from 47.9 to 69.2 ps (ff, sample 1,
       0.5 V) with the new reset path.
     - About 20 ps comes from the stronger output drivers and about 30 ps
       from the new set and reset timing. No fix yet; the row (80 ps) is met.
   * - A detector bench whose windows ended 3 ns after the later edge no
       longer caught the set_node_precharge fault.
     - A pulse that wrongly ends on a clock's falling edge lay outside the
       window. Each window holds both clocks' falling edges again (26 ns
       segments), and the fault gives 1 to 2 wrong signs at every corner.

10. Divider, second pass
========================

The notes below come from the divider bench and its release runs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - N = 23 divided by 24 at 2 GHz at tt.
     - The modulus signal from cell 2 to cell 1 took about 500 ps against a
       500 ps input period. The swallow gate is folded into a 3-input first
       stage of the swallow latch in every cell, and cell 2's clock gate,
       modulus latch and output are wider.
   * - The first divided edge came one cycle after release.
     - Every cell was preset to the state that makes the next edge an output
       edge. Cells 1 to 3 now preset with the swallow latch low and cell 4
       high, and cell 1 opens its clock gate only while fin is low, so run
       rising while fin is high gives no runt edge.
   * - The release latch never opened at ss, -40 C.
     - Its keeper's NMOS half discharged the latch node. That half is removed.
   * - ss, -40 C divided by 24 at N = 23 once the wire loads were in.
     - The cco's duty at band 31 left cell 1's clock low for about 150 ps, and
       the swallow latch's input rose only to 0.8 V. Its pull-ups are 1.2 and
       2.0 um and the clock gate's fin PMOS 2.0 um.
   * - fout duty of 0.52 to 0.69 at band 12 and 1.2 V.
     - The cco output itself runs at 0.32 to 0.46 duty there. Three outbuf
       widths (0.5, 2 and 4 um first-stage NMOS) moved tt from 0.663 to 0.526
       but the corner spread of 0.17 remains, so the row stays open.

11. Pump and loop gain
======================

The notes below come from pfdcp runs and from the model bench at tt, ss and
ff.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - Up switches loaded 37 fF against 10 fF on dn.
     - The up switches are W = 5 um, and each line carries the other side's
       switch as a dummy gate.
   * - Trim 31 up current 9.5% low at ss, 1.2 V with W = 4 um switches.
     - The cascode bias diode MB5 is L = 1.8 um, with W = 5 um switches, for
       -6.1%.
   * - The trim sat at code 0 at ff and N = 16, and at ss the crossover was
       3.6 to 3.8 MHz with 53.5 to 54.6 degrees of margin.
     - The oscillator gain is 1.7 to 2.4 times the plan, and the detector's
       gain near lock is 1.25 to 1.78 Icp because the pump does not switch
       fully within the reset pulse. The pump unit is halved (the reference
       resistor is 12 segments, 6.42 R) and TRIM_TARGET is 352, so the loop
       uses 7 to 20 units and crosses over at 2.1 to 2.9 MHz.
   * - A MOS capacitor's gate was shorted to VSS.
     - Its gate pin landed on a resistor's body pin. The capacitor was moved.

12. Control logic and model
===========================

The notes below come from the logic bench in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - A recalibration from a closed loop searched before vctrl was back at
       Vmid.
     - vctrl may sit at a rail when the loop reopens. The sequencer waits 32
       cycles before the first window.
   * - Clearing an override while locked moved the band to 16.
     - A skipped search or trim left the found code at 16. The skipped step
       now keeps the forced code as its result.
   * - A wake that could not lock drove the model's vctrl to about -7 V, and
       the recalibration then searched on an unsettled filter.
     - The model's filter had no rails. vctrl and vc1 are held within the
       supply, as the pump's sources are.

13. Settling runs
=================

The notes below come from the loop bench's settling and ten-cycle runs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - The behavioural oscillator ran at half its gain.
     - The delay capacitor loaded the phase integrator. The integrator is
       buffered.
   * - Divided edges were off by up to 150 ps.
     - ngspice stepped over the fitted divider's edges away from reference
       edges at trtol = 7. trtol is 1 and a 1 pF shaping node is added.
   * - Oscillator fits read fast.
     - With the stage capacitors the ring starts up to 20% fast and settles
       over about 20 ns. Every frequency is read after 20 ns.
   * - The power run was refused at -0.134%.
     - Its vctrl and first edge came from the N = 23 start run. It has its own
       start run.
   * - The model differed from the settling runs by 25 to 73% at tt and ff
       on the phase and frequency steps.
     - The model's detector table was measured into a held vctrl at Vmid
       and trim 6. On the real filter the output moves 100 to 290 mV during
       a pulse, and the charge of a cycle also depends on the cycle before
       it, so the transistor loop had less gain than the model. Attempts: the
       frequency step edge aligned in both runs (tt 25.5 to 25.0%), the
       model's use of the table checked (it is used), the table measured
       with vctrl free (0.80 to 0.96 of the held value), and both responses
       taken relative to the error before the step (ff 24.7% offline). Fix:
       the loop bench measures the table into the free filter at its own
       trim and lock vctrl, each offset after two cycles at zero offset.
       Offline on the CI waveforms of 7643f4b the differences fell to 1.4
       to 6.3% at tt, ss and ff, and the loop bench at tt gave 2.1% and 3.6%.
   * - With the truer detector table the model's crossover at ff fell to
       1.68 to 1.78 MHz, under the 1.8 MHz floor.
     - The detector's gain near lock is 0.99 Icp at ff and 1.48 Icp at ss
       into the free filter, against 1.3 to 1.7 into a held node. TRIM_TARGET
       is raised from 22.0 to 27.5, which gives 1.95 to 3.02 MHz over the
       corners in the model bench with 58.6 degrees of margin or more.
   * - With the full-swing reset path the crossover at ff fell to 1.79 MHz
       in CI (commit 3ec7185).
     - The new detector's gain near lock is 0.90 Icp at ff and 1.34 Icp at
       ss. TRIM_TARGET is raised to 31.0, which centres 1.79 to 2.75 MHz
       by a factor of 1.13 within 1.8 to 3.5 MHz.

14. Output buffer, duty
=======================

The notes below come from scratch runs of the cco, bias, gm and outbuf at
band 12 and 1.2 V, and from the divider bench at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - fout duty at band 12 and 1.2 V was 0.29 to 0.43 over the corners and
       crossings.
     - The cco's output is a current-source pull-up into an LVT NMOS, so its
       duty and DC level move with the corner, and outbuf sliced it at a
       fixed 0.87 V trip. Resizing that inverter moved only tt. outbuf now
       AC-couples the input, turns its edges into ramps of about 0.3 ns, and
       holds the ramp node at the trip of a replica of the first slicer, so
       each ramp is cut at its own mean. A second AC-coupled slicer centres
       the first one's output. Duty is 0.479 to 0.519 at tt, ss and ff, for
       0.22 mA and about 250 ps more delay to fdiv. Attempts: one slicer
       with a replica (ff 0.45, ss stalled after start-up), one AC stage with
       four inverters (band 31 at ss, -40 C stopped swinging), then the two
       stages with LVT NMOS.
   * - The loop bench's start run at ff refused its first divided edge,
       0.404 ns early, with the new outbuf.
     - The slicers settle over the first 10 ns after the ring starts, and the
       bench released the divider at 5 ns. The transistor runs release it at
       20 ns, as the logic's wake step releases it 10 reference cycles after
       the oscillator starts.
   * - The model bench's divider limit search failed at ss, down to
       1.55 GHz, with the new outbuf.
     - Its clock source released the divider two periods after the clock
       started, before the slicers had settled. The release now comes at
       15 ns at the earliest, and the divider passes 1.98 GHz at ss.

15. Bench cost
==============

The notes below come from single decks of the CI run of commit 017cd4a
run again alone, and from the loop, bands and model benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - The loop bench's settling run took 234 s of CPU in CI and 96 s
       alone, and its stages 2.0 to 2.4 times their CPU alone.
     - The loop bench ran its five stages at once at each corner while
       signoff ran eight benches, up to 20 processes on 8 cores. Sixteen
       copies of one deck at once took 2.0 times the CPU of one alone,
       eight copies 1.27 times. The stages now run three at a time,
       longest first.
   * - A bands run took 36 s of CPU for 19 s of wall time.
     - The bands, pushing, drift and transconductor decks did not set
       num_threads, and ngspice then runs two OpenMP threads, the second
       mostly waiting. They set num_threads=1.
   * - The first divider cell took 40% of each oscillator run.
     - It is a load only. The bands, pushing, drift and model oscillator
       decks and the loop bench's free-running points load fdiv with its
       clock pin's 7 fF of charge over swing, measured at tt, ss and ff.
       A bands run at tt takes 13 s in place of 36 s. In the bands bench at
       tt every band frequency moved by 0.41% or less, except codes 30 and
       31 at 0.5 V (+1.6% and -1.5%), and the least overlap went from 0.618
       to 0.632 band.
   * - A CI run took 38.8 minutes on 8 cores and 208 CPU minutes.
     - Each fault reran its row at all three corners, the loop bench started
       after the pfdcp samples, and the loop bench's three stages at a time
       with signoff's eight benches put up to 14 runs on 8 cores, where a
       pfdcp sample among eleven other runs took 1.27 times its CPU alone.
       The faults now aim at one-corner crossing rows of the bands and model
       benches, make check gives signoff three quarters of the cores, the
       loop and model benches run two of their own runs at a time, and the
       logic bench runs its four case groups as four processes at once.
       Putting the loop bench's part first in the configuration did not
       start it first, because signoff starts the benches in the order of
       the specification's rows, so the parts are back in block order.
       The CI run of commit 601fb12 took 29.3 minutes and 163.3 CPU
       minutes, with the faults at once in 7.6 minutes. A run of commit
       394256e an hour later on the same machine took 36.7 minutes and
       215.2 CPU minutes, every bench 35 to 50% more, so the machine's own
       speed varies by more than the margin. Not mended, and listed.
   * - The pfdcp bench spent a quarter of each sample on resets.
     - Each vctrl level was set by an .ic parameter, which needs a reset
       that reads the netlist again. A 10 Mohm resistor from a bench source
       sets the level at the operating point, and alter moves it. The
       figures of samples at tt and ss moved by 0.06 ps or less.
   * - The pushing at code 0 at ss and -40 C read 0.229 %/% in CI and 0.127
       %/% after the divider's load changed its frequency by 0.013%.
     - The nominal run took its time step from the 0.55 GHz guess and the
       stepped runs from the measured 0.42 GHz, 88 against 52 points a
       cycle, and the ring's frequency moves with the time step by about as
       much as a 1% supply step moves it. A first run at the nominal supply
       now finds the frequency, and the three supplies run with the same
       step and windows. Worst figures on the schematic: 0.150 at ss, 0.136
       at ss and -40 C, 0.215 at ff, 125 C and 1.71 V, and 0.453 with ss
       transistors and low R and C, which is still over.
   * - Tried and not kept: the model's detector table at 200 ps steps and
       trtol=1.5, 50 points a 10 ns cycle.
     - Against a run with 5 ps steps at tt it put every cycle's charge
       within 0.18 fC, where the 50 ps steps at the default trtol were up
       to 0.95 fC out (0.5 fC near lock), in 25 s in place of 60 s. But the
       model then settled slower than the transistor loop: the loop bench's
       phase step difference went from 6.2 to 14.0% at tt and the frequency
       step from 6.8 to 11.3% at ss. The settling runs are not the cause:
       the tt run from lock at 100 ps steps in place of 396 ps gave the
       same phase and frequency step responses within 2 ps and 0.001 us.
       Another part of the model makes up for the coarse table's extra
       gain, and it is not found yet, so the table stays at 50 ps.

16. Logic after the third review
================================

The notes below come from the logic bench, Icarus and Verilator runs, and
mutants of the logic run once each on a copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - A cold calibration at N = 20 with NDIV = 23 or RESTART written on
       the cycle that ended the last search window kept band 10, chosen for
       N = 20, and never locked at N = 23.
     - The engines' abort is registered one cycle after the restart, so a
       window ending on the restart edge reported done on the next edge,
       which was taken as a pass. The sequencer now ignores search and trim
       results while abort is high, the first cycle of every step.
   * - A restart after a bias time-out went straight to the search, with
       the DAC gate never charged.
     - A restart from FAIL always entered SEARCH. A flag that the start step
       completed now sends it to START otherwise.
   * - A start step of 330 cycles ran for 74.
     - The sequencer timer was 8 bits with an explicit cast. Every timer is
       now sized from its largest parameter, and an elaboration check
       refuses a parameter that does not fit (tried in Icarus, Verilator and
       Yosys with BIAS_WAIT_CYCLES = 0, TRIM_WINDOW = 1100 and
       LOCK_WINDOW = 200).
   * - The logic bench passed with three exact windows in place of four and
       with a slip limit of 4 in place of 2.
     - No case sat at either edge. Cases with exactly one removed divided
       cycle, a second one, and one inexact window before lock now fail
       both mutants: three windows give lock 96 cycles after the loss and
       after the inexact window where 128 are expected, and a slip limit of
       4 gives no loss of lock after the second slip.
   * - The model cut the divided clock's fitted high time down to a whole
       cycle.
     - It is rounded to the nearest cycle.
   * - Icarus elaboration tasks printed no parameter values, a forced port
       net could not be shared with its driver, and a ternary of unequal
       string literals padded case names with spaces.
     - Icarus takes one string in an elaboration task, so the messages name
       the parameter. The net is declared as a wire. Case names are built in
       a string variable.

17. Model cross-check and divider timing
========================================

The notes below come from the model bench at tt and ff and from the saved
phase tracks of the loop bench at tt, compared offline.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - The step cross-check passed loop gains without the sampling lag,
       without lag, delay and gm pole, without C2, and with R times 0.7.
     - It compared overshoot within broad ratios. The model's phase-step
       track is now compared edge by edge with the exact sampled closed loop
       of the same loop gain. The continuous 1/(1 + L) itself lies 23 to 24%
       from the model's track at tt with a correct L, because the model
       delivers one charge a reference period, so it cannot be the
       reference. Lags shorter than a period move the sampled track by
       under 1.2% of the step, so the mutants without lag, delay, gm pole or
       C2 stay at 4.4 to 6.0%, the correct loop gain at 5.2 to 5.9%, while
       R times 0.7 gives 18.7 to 19.5% and Icp or Kv times 2 about 30 to
       37%.
   * - The model's loop delay used a divider delay of 700 ps, a default.
     - The chain delay is 1.35 ns at tt. The model bench measures it with
       the divided clock's high time in one run of outbuf and mmd at every
       modulus, and a fit without them stops the model.
   * - The model's detector and pump decks loaded ib_cco with an nfet of
       L = 1 um, W = 2 um.
     - The load is the cco's reference diode, L = 4 um, W = 2.2 um, four
       units with their degeneration resistors. The pfdcp and detector
       decks take the same load.

18. Detector inputs and pump mismatch
=====================================

The notes below come from DC sweeps and transient runs of the pfd into the
real pump at tt, ss, ff and ss at -40 C, with ref driven by a 1.25 ns ramp
through 1 kOhm and div by a 100 ps edge, and from the pfdcp bench with its
16 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - A slow reference edge arrived 69 ps late at tt and 135 ps at ss and
       -40 C, relative to its 50% point.
     - The first input stage could not follow a 1 ns edge, which cost 40 to
       55 ps even with its trip point exactly at mid-supply. Both inputs now
       pass through the same lightly loaded receiver with an LVT first
       stage, which gives -18 to +30 ps over the corners. A Schmitt stage
       gave +142 ps at tt.
   * - With the old pump, a new draw of the 16 mismatch samples at ff put
       one static phase error at 81.6 ps (vctrl 0.5 V).
     - The receivers' LVT devices changed the random draws of the pump, and
       the new set held a sample whose DN sink ran 10% above UP. The
       difference flowed into the dump node, the buffer's finite gain left
       its hold node 29 mV below vctrl, and the switch nodes shared that
       offset onto vctrl at every pulse, about 1.2 ps a millivolt. The DN
       reference branch and sinks now have four times the area, the buffer
       input pairs four times the area and twice the tail current. The
       worst sample at ff is 54.1 ps.
   * - A pump sample copied out of its run gave another draw.
     - ngspice run by hand lacked the run's .spiceinit (ngbehavior=hsa).
       SPICE_USERINIT_DIR pointed at the run's spice folder reproduces it.
   * - The reset pulse at ss and -40 C stays at 175 to 180 ps, over 160 ps.
     - Every gate of the reset loop is 1.4 to 2.0 times slower at ss than
       at ff, also cold. An LVT PMOS reset device gave 78 ps at ff, 118 at
       ss and 120 at ss and -40 C, and a standard and an LVT device in
       parallel 75, 90 and 119 ps, both under the 100 ps floor at ff. A kit
       RC delay spreads as much as the gates. Not mended, and listed.

19. Start-up after the third review
===================================

The notes below come from gate-charge runs of the bias and cco with the
bias running, from supply-ramp runs at ss and -40 C, and from the bands and
model benches at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - With the fast charge current in, the gate still took 0.6 to 0.9 us
       at ss and -40 C.
     - The charge switch's PMOS (2/0.15 um) limited it. It is an LVT PMOS
       of 32/0.35 um.
   * - ready rose during a fast supply ramp while the bias current was
       still small.
     - The supply check settled before the current check. A 1.3 pF MIM
       filters the current sense, so the supply check leads.
   * - ready floated to about 0.6 VDD below the device thresholds.
     - It coupled from the ramp. A 500 kOhm pull-down holds it low.
   * - The supply threshold reached 1.67 V at ff and 125 C.
     - The I R term of the comparator was too large. A 35 um degeneration
       resistor and a 0.58 VDD divider give 1.50 to 1.57 V over the corners.
   * - A bench that held the cco's charge high switched on the fast sink
       without its source.
     - The sink was first drawn in the cco. It is now in the bias, so only
       the bias's charge pin turns the fast path on.
   * - The bands bench at ff, 125 C and 1.71 V read band 19 below band 20
       at 0.5 V.
     - The first band of each run is measured after a cold start of the
       ring, which overshoots by up to 16% and keeps a slow tail. After 16
       periods band 19 still read 0.8% high. 26 periods are skipped now,
       and the least overlap there is 0.642 band.
   * - The model bench stopped in its search run at ss and -40 C with the
       oscillator not settling.
     - Band 31, the first point, had 25 ns from the ring's start, and its
       overshoot had not decayed. The first point holds 35 ns. The run
       failed the same way on the tree before the start-up changes.
   * - The model's relock at ss and -40 C takes 3.0 to 3.2 us.
     - The model settles to a steady phase error of about 93 ps there,
       close to the 100 ps bound, because the cold reset pulse of 175 ps
       leaves a static offset. It is listed with the cold reset pulse.

20. Drawn oscillator and noise budget
=====================================

The notes below come from the cco's layout runs (make layout, signoff run
on signoff/cco.toml), from single benches on the extracted cco at one corner
at a time, and from the noise budget's development runs in the model bench.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - The first drawn cco oscillated, but its output never switched, and
       the ring bench found no frequency.
     - ob, pulled up by the 4-finger current source Mp_buf1 alone, had a
       long route of 32 fF. The output stage and the hold devices sit in a
       row beside the first two stages now, and ob carries 8 fF of wiring.
   * - The gate filter resistor drawn as the generator's snake extracted
       as 211.4 um against 215 um and failed the size match.
     - R_filt is five straight 43 um segments joined in metal 1, which
       the match merges in series.
   * - The extracted netlist gives every finger and unit its own instance,
       250 against about 80 in the schematic, and the bands bench at ss
       and -40 C took 385 s of CPU against 187 s.
     - layout/merge.py merges devices whose nets, model and parameters are
       all equal into one instance with m set, and keeps every capacitor.
       The models configuration simulates that netlist. The same bench
       gave the same band 31 (1.6408 GHz) on both.
   * - The loop bench's copy of the cco input side reached the ring and
       then found no mirror.
     - The copy followed every element from ifine, and the extraction's
       coupling capacitors lead everywhere. Capacitors no longer carry the
       search. Magic also names a mirror's source first, which the copy
       now accepts.
   * - The settling run's oscillator points read two edges in 5 ns with the
       extracted cco, and ngspice warned of a singular node.
     - The copy had kept coupling capacitors to the cco's out port, which
       the copy does not have, so a floating node formed. They are dropped.
   * - Mp_buf1 at twice the width, tried so that ob would rise faster,
       left ob high and out low at every band at ss.
     - The wider source doubled its own drain capacitance and pulled
       against the LVT pull-down, whose drive is set by n1's low swing.
       The change was taken back. The output stage is ratioed, and its
       two devices move only together.
   * - The ring bench on fout found nothing at ss and -40 C.
     - The outbuf stops following near 2.3 GHz there, above every band
       the loop uses at that corner. The bench measures the cco's output,
       loaded by the outbuf's input stage drawn in the deck.
   * - The first noise estimate counted the ring PMOS twice.
     - A charge taken from a stage's supply node comes back as that
       stage's source current. The ring PMOS counts the n-node
       sensitivity less the vs-node one, measured by a current step into
       vs1 in the same run (8.7 ps against 5.0 ps at tt before the fix).
   * - The bands bench at ff on the extracted cco read band 30 at 0.5 V
       below band 29 (overlap -0.009 band).
     - Within a run each band read about 2% low, because the extracted
       ring settled more slowly after a one-band step than the 4.5 periods
       that the bench assumed (1% low 8 to 17 periods after the step). The
       first band of the next run, after its cold skip, read true, so the
       pair reversed. The bench now takes 9 periods, and the least overlap
       there is 0.615 band for 20% more CPU.
   * - The noise budget stopped at ff with channel noise that was not a
       number in the three enable devices.
     - ngspice gives nfet_01v8 (12/0.15 um) at ff and -40 C a channel
       noise that is not a number below about 8 mV of drain voltage, as
       the enable devices have in a frozen ring, and leaves it out of the
       device's and the output's totals. The budget accepts such a part
       alone, names the devices in its note, and fails on any other value
       that is not a number. Drain and source of a merged device are also
       put in the schematic's order, source on the rail, which did not
       change this.
   * - In the first CI run with the drawn cco the model bench stopped at ss
       with a curve point still 7% above its settled frequency.
     - The extracted ring follows a band or vctrl step more slowly, as in
       the bands bench. The middle points of the model's oscillator runs
       hold 30 ns in place of 20 ns.
   * - The divider bench at ss found too few edges at its duty point.
     - Band 12 at 1.2 V runs at 0.97 GHz at ss on the extracted cco, and
       the duty run was sized for 1.0 GHz or more. It is sized for 0.8 GHz.
   * - fout duty at band 12 and 1.2 V fell to 0.457 at ff with the drawn
       cco, under the 0.47 of the output_duty row, while tt gave 0.480.
     - The outbuf's replica NMOS, which sets the slicers' bias, is 1.5 um
       wide in place of the slicers' 1.0 um, so the slicers trip slightly
       above the input's mean. The divider bench gives 0.497, 0.520 and
       0.474 at tt, ss and ff (1.1, 1.25 and 1.3 um gave 0.462, 0.468 and
       0.470 at ff). The fast, hot crossing moved from 0.503 to 0.460 and
       is listed.
   * - The band_switch_label fault was no longer caught: signoff refused
       the drawn cco's extraction as not matching the patched schematic,
       which is an error, not a failing row.
     - The benches simulate the extraction, so a schematic slip in the
       cco now shows in the drawn cell's LVS. The same patch is a fault of
       the cco's own configuration, where lvs fails.

21. Closing the specification
=============================

The notes below come from single benches at one corner at a time, from the
bias bench's brown-out runs, from the standby bench and the loop bench's
wake stage, and from runs of the logic flow.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - At ff and 0.5 V the static phase error kept about 38 ps without
       mismatch, and the pump's DN switch node dipped by about 80 mV at
       every pulse.
     - The DN switch to vctrl turned on from dn, about 25 ps after dnb had
       turned off the switch to the hold node, so the switch node floated
       and the sinks pulled it down. An inverter of the pump's own now
       drives the hold-side DN switch from dn, with dummy gates on dnb and
       up to keep the line loads matched. The static phase error without
       mismatch went from 38.3 to 15.8 ps at ff and from 57.7 to 24.4 ps at
       ss and -40 C. Two attempts in the pfd (a weaker dnb pull-down and a
       smaller pass gate) lengthened the cold dn pulse to 186 and 195 ps
       and were not kept. The charge of every level moved by 2 to 2.5 fC,
       which takes the worst sample at ss from 42.5 to 45.7 ps.
   * - The bias ready output chattered in a slow brown-out with 20 mV of
       50 MHz ripple (8 to 18 edges).
     - The supply check had no hysteresis. A 22 um res_high_po segment
       below the divider, shorted while ready is low, moves the fall about
       57 mV below the rise. Every corner and crossing now gives one fall
       and one rise.
   * - ib_cco moved 0.20 to 0.27 %/% with the supply hot at 1.71 V, where
       earlier bias runs had given 0.02 to 0.05 %/%.
     - The cco's reference diode holds ib_cco at 1.10 to 1.18 V, and the
       output cascode, biased from the beta mirror's gate, ran in triode.
       The earlier figure came from a low-voltage load. The cascode now has
       its own gate bias from a replica, the output pair and the
       voltage-to-current loop are wider, and the beta share is folded into
       the mirror's diode. The figure is 0.033 to 0.058 %/% over the corners
       and crossings. Above about 300 kHz the rejection is worse than
       before, which the DAC gate's 20 kHz filter removes.
   * - A wake released 20 ns after en, as the runs started in lock do,
       found the ring 16% slow.
     - The gm starts sinking its fine current 60 to 70 ns after en, and
       the ring is within 0.1% of its settled frequency 90 ns after en.
       The logic holds the preset for 10 reference cycles (200 ns) on a
       wake, and it must never hold it for less than 5.
   * - The core drew 573 to 849 uA in standby.
     - The band DAC (134 to 231 uA) stays on, because its gate filter of
       about 10 us would otherwise have to recharge on every wake. The
       outbuf's slicers and their replica (116 to 221 uA) rest at their
       trip point with the ring stopped.
   * - In the logic flow, detailed routing without its own pin access
       failed with DRT-0218 once the antenna repair had added diodes.
     - The diodes had no access points. The flow keeps the router's own
       pin access, for about 100 s more CPU.
   * - A brown-out after lock collapsed the bias and the band DAC gate, but
       the logic stayed locked or acquiring and flagged nothing.
     - The sequencer read the synchronised ready only in its start step.
       A fall of ready in any running state now sends it back to the start
       step, marks the codes invalid and raises lol and lol_sticky, so the
       gate is recharged with charge held before a cold calibration. In
       standby the codes are dropped and the next wake runs a cold start.
       The logic bench has four brown-out cases (locked with auto_recal
       clear and set, in standby, after a failed search).
   * - The outbuf's slicers and their replica drew 17 to 274 uA in
       standby, resting at their trip point with the ring stopped.
     - A foot switch under the replica and a pull-up on its output take
       the slicers' inputs and outputs to VDD while en is low (0.0006 to
       1.7 uA). Two LVT PMOS clamps pull the slicers' inputs to the replica
       level until a delay node falls 1 to 3 ns after en, without which the
       first fout edge at ss came 15 ns after en. fout rests high and fdiv
       low in standby. The foot switch lifts the replica level by 18 mV,
       which moved fout duty at ff, 125 C and 1.71 V from 0.460 to 0.477,
       inside the output_duty window at every crossing (divider bench,
       one run each).
   * - Three attempts to make fout duty less sensitive at the crossings
       were not kept.
     - An integrating duty corrector from the replica's currents stalled
       whenever fout stopped, holding the slicers above their trip point
       (two sizes). A 7 kOhm ramp resistor in place of 10 kOhm tightened
       the crossings but put ff at 0.468.
   * - The cco's output stage is ratioed: ob is pulled up by a current
       source alone, so out swings only 1.04 to 1.70 V at ff, 125 C and
       1.71 V on the drawn cell, and is high for 0.63 to 0.66 of the
       period.
     - n1 swings only between VSS and the starved supply node, so a
       VDD-referenced PMOS driven by it never turns off. A fourth starved
       stage with its own current source (ring bench on a copy of the
       schematic) gave a full swing but cost 5% of the top band and moved
       the duty at ss and -40 C to 0.542, so it was not kept. The stage is
       listed as open.
   * - With ss transistors and low R and C the divider divided by 24 at
       N = 23 with band 31 at 2.04 GHz.
     - The first cell swallowed twice in each divided period. mod2 falls
       two latch stages after the second cell's clock, about 300 ps after
       fo1 rises, and the first cell's xB could not rise again before the
       next input edge. The second cell's clock gate, modulus latch and
       modout NMOS are wider, and so are the first cell's qba pull-down
       (1.5 um LVT), its fo PMOS (3.0 um) and xB's pull-ups (2.0 and
       3.0 um). N = 23 then divides a clock source up to 2.56 GHz there,
       against 1.89 GHz before, for about 24 uA more at 1.2 GHz. Changing
       the first cell alone reached 2.08 GHz. The divider bench's limit
       search runs at N = 16, which never uses this path, so its limits are
       those of N = 16.
   * - The pushing bench read 0.311 %/% at tt and -40 C and 0.259 %/% at
       ss and -40 C with the new bias, where the ring itself pushes under
       0.11 %/%.
     - Two faults of the measurement. From a cold start the ring settles
       with a time constant of about nine of its own periods, from up to 6%
       high, and the three supplies did not settle alike by the 24th
       period. At 50 points a period the time step's error also differed
       between the supplies, and code 0's long period gave its 70 ps edges
       steps of 42 to 50 ps. The supplies are now measured from the 64th
       period, at 100 points a period and at most 20 ps a step. On 10 ps
       steps, halving every step moved the figure by at most 0.0023 %/%,
       and the 20 ps bound leaves code 0 about 0.01 %/% off, for about half
       the CPU of 10 ps. A retried code fails the run, because it would run
       on another step than its other supplies.
   * - Each run of the bands bench takes its own time step from its
       highest guess, so neighbouring bands measured in different runs
       carry different step errors.
     - A version that gave every run of a corner one step from band 31
       moved the least overlap by 0.0006 band at ff, 125 C and 1.71 V and
       by 0.0025 band at tt, Kv by 0.1% and the range ends by under 0.03%,
       for 1.5 times the bench's CPU. It was not kept, because the error is
       under 0.4% of every figure.
   * - The least band overlap always sat at a run boundary of the bands
       bench (bands 18 and 19 at ff, 125 C and 1.71 V, 28 and 29 at tt),
       and Kv at that crossing read 15% high.
     - The bench took a band after a band step once it was within 0.8% of
       settled, and the ring settles in 7 to 9 of its periods after a
       switch delay, so every band inside a run lagged toward the band
       before it by 0.3 to 1.7%, while the first band of a run read within
       0.1%. Pairs at run boundaries read too little overlap and the other
       pairs too much. Every step and the cold start are now held to 0.1%
       (a cold skip of 37 periods, step skips no longer capped by it). The
       least overlap is 0.704 band at ff, 125 C and 1.71 V and 0.713 band
       at tt, against 0.653 before on the same netlists, for 64 to 85% more
       CPU. The drift bench keeps its cold skip of 26 periods.
   * - A brown-out longer than about 20 us, or a release from standby
       while ready was low, ended in FAIL with cal_fail set, and nothing
       but a register write left it.
     - After a fall of ready the start step armed the cold start's
       1000-cycle wait for the bias, which ran out. A flop now records that
       ready has been seen since the enable, and once it is set the start
       step waits for ready without a limit, then recharges the gate and
       calibrates cold. An enable whose bias never comes still fails after
       1000 cycles. The logic bench has six long brown-out cases (locked
       with and without auto_recal, standby released without the bias, in
       a wake, in the search and in the trim).
   * - The flow's constraints grouped clk and divclk as asynchronous, so
       the Gray-coded count into the lock monitor and the edge counts into
       the window reader had no delay bound.
     - Only the first flop of each synchronizer and hold between the
       clocks are cut. The Gray count is bounded to 5 ns and the counts to
       20 ns with set_max_delay -ignore_clock_latency, and reset release
       into the divclk flops is cut, because en holds the oscillator off
       while reset is released.
   * - The dn pulse fell to 96.7 ps in one mismatch sample at ss (up
       144.9 ps), under the 100 ps floor, after new devices in the pump had
       reshuffled the mismatch draws. Over 16 samples at ss dn ran 96.7 to
       148 ps.
     - The rising edge of up and dn comes through a weak NMOS (1.22/0.15
       um) driving the wide output PMOS, and the reset edge cuts it short,
       so the width moved 8 ps for each sigma of that device's threshold,
       a third of the spread. MN_div8 and MN_ref8 are 2.44/0.35 um, 4.7
       times the area at about the same strength. Over 16 samples the
       pulse is 111.9 to 153.8 ps at ss, 109.6 to 134.5 ps at tt and 103.0
       to 117.6 ps at ff, and the worst static phase error fell from 65.9
       to 41.6 ps. The cold nominal pulse rose from 175 to 179 ps to 184 to
       186 ps. A 1.83/0.26 um device cost the cold pulse 4.5 ps but left
       0.9 ps above the floor at ff.

22. Half-rate outputs
=====================

The notes below come from the ring bench and the cco's own configuration
on the redrawn cco, from the standby bench on the schematic cco, from the
model bench at tt on the schematic cco, and from development runs of the
outputs bench with the schematic outbuf and dcc and the extracted cco.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - fout duty at the loop's settled lock points was 0.399 at ff and
       N = 16 and 0.540 at ss and N = 24, and the serializer had no
       second phase.
     - The cco's output stage was ratioed, with ob pulled up by a mirrored
       current alone, so the duty followed band and corner. The stage is
       removed. out is ring node n1 through a tap inverter (pfet 3/0.15,
       LVT nfet 1.5/0.15), and the outbuf and the duty corrector make
       fout_p and fout_n from it.
   * - With the taps in place the standby supply reached 516.5, 462.2 and
       672.6 uA at tt, ss and ff against bounds of 580, 520 and 700 uA,
       about 46 uA of it at ff in the tap on n3.
     - n3 was held by nothing in standby and floated near the tap's trip
       point, so its tap conducted from supply to ground. Mp_hold3 now
       holds n3 high. The ring rests with n1 low and n2 and n3 high, so no
       tap conducts and the ring starts on one edge. The standby figures
       with Mp_hold3 come from the next CI run.
   * - Band 31 of the extracted cco in the ring bench fell to 1.657,
       1.599 and 1.790 GHz at tt, ss and ff, from 1.950, 1.869 and
       2.113 GHz with the ratioed stage, a loss of 14 to 15%. The
       schematic lost 12 to 13% (2.198, 2.092 and 2.381 GHz).
     - Each ring node carries a tap's gate load, where before only n1
       carried the small output stage. The taps stay, because equal loads
       keep the three stages alike. The redrawn cell sets the ring stages
       at 7.2 um pitch with each tap beside its stage, and the ring nodes
       carry 11.84, 12.31 and 11.89 fF of wire. Scaled by the same ratio,
       band 31 at 1.2 V at ss and -40 C would be about 1.40 GHz against the
       1.5 GHz of top_band_cold, which the bands bench of the CI run
       judges.
   * - The noise budget had no output path, and at ff it dropped the
       channel noise of the enable devices.
     - ngspice gives that noise as not a number at a few mV of drain
       voltage. Such a device now gets 4kT gamma (gm + gds) with gamma
       2/3. The output path (tap, restorer, splitter, drivers and the
       corrector's current) is run by .noise at each switching node's bias
       point around its edges, divided by the edge slope, and added outside
       the loop. At tt it adds 0.12 ps to a total of 8.81 ps.
   * - The hold through 100 us of standby at ff, 125 C and 1.71 V moved
       the duty by 0.87 to 0.92% against 0.5%.
     - The held node moved by only -0.25 mV over the standby, so the
       shift came from the rest of the corrector rather than its held
       capacitor. The outbuf and dcc of commit 225ed21 give 0.047 to
       0.058% in the same bench (held node -0.26 mV). The cause of the
       earlier shift was not isolated in a run of its own.
   * - The loop bench ran past signoff's 45 minutes at tt in the CI run
       of commit 839325b. Its count run took 1,769 s of CPU and its power
       run 1,945 s, and the settling run was stopped.
     - The core decks start from an operating point with en high and
       charge low, so the corrector's preset is off and its integrator
       closes a loop of high gain at DC. gmin and source stepping failed,
       and a 2 ns copy of the power run was still in the transient's
       operating point after 900 s of CPU. The core, wake and whole-loop
       decks now set the held node to its preset level, 0.55 of the
       supply, by initial condition, and the same copy ran in seconds.
   * - The model bench at ss (1.71 V, 27 C) ended its cold lock at
       N = 24 in cal_fail in the same run. The band search passed band 31,
       whose fitted frequency at zero gm current was 1.194 GHz.
     - The full-size taps had taken 14 to 15% of the ring's speed. The
       taps are now pfet 1/0.15 and LVT nfet 0.5/0.15, a third of their
       gate load, and each drives an inverter of the old tap's size off
       the ring (Mp_drv, Mn_drv). Only the driver on n1 reaches out, and
       the copies on n2 and n3 load tap2 and tap3 as tap1 is loaded. On
       the schematic, band 31 in the ring bench went from 2.254 to
       2.506 GHz at tt and from 1.888 to 2.097 GHz at ss (27 C). This is
       the first recorded attempt on top_band_cold.
   * - With taps of pfet 1/0.5 and a driver inverter behind them, the
       driver's output did not cross half the supply at ss (ring bench) or
       at band 0 and 125 C, where ring node n1 swings only from 0 to
       0.75 V.
     - A tap whose pfet is as wide as its nfet trips low enough in that
       swing, and the driver was dropped: the tap drives the outbuf's
       AC-coupled ramp, which takes a part swing, as before. The taps are
       now pfet 1/0.15 and LVT nfet 1/0.15. The ring bench of the
       extracted cco gives 1.772, 1.706 and 1.915 GHz at tt, ss and ff,
       from 1.657, 1.599 and 1.790 GHz with the full-size taps.
   * - The merged extraction simulated every group of N parallel
       res_high_po segments of the cco as one segment, N times its drawn
       resistance. The DAC's degeneration (2 to 32 segments a bit) and the
       reference's (4 segments) were off by those factors in every bench
       of the models configuration.
     - The kit's res_high_po_0p35 wrapper, which Magic extracts, does not
       pass an instance multiplier on in the combined models that the
       benches use, where the kit's other model set does. layout/merge.py
       now writes parallel resistors one instance a copy, and its test
       compares the merged and the extracted circuit on both model sets.
       All figures of the drawn cco before this change carry the error.
   * - After the resistor fix and the tap change, the model at ss (1.71 V,
       27 C) failed its cold lock at N = 24 in the trim. The search kept
       band 24, whose gain there is about 152 MHz/V, and the trim needed
       about 36 pump units against the 35 of code 31.
     - The trim picks the code from counts alone, (code + 4) times the
       count difference against TRIM_TARGET times N, so a larger unit
       current by itself moves no code. The pump's unit current reference
       string is cut from 12 to 10 res_high_po segments, which raises the
       unit by a fifth, and the default of TRIM_TARGET falls by the same
       ratio, from 31.0 to 25.8125 (413). The loop gain at a given code
       stays where it was, and the codes fall by about a sixth, which
       leaves code 31 room at ss and N = 24. Cutting the string alone was
       run first and failed in the same way.
   * - In the CI run of commit ac5be18 the loop bench's first oscillator
       deck at ff ran for over 27 minutes of CPU and the bench passed its
       time limit.
     - The deck carries the whole output path with the corrector's preset
       on, and its operating point still failed gmin and source stepping
       at ff, as the core decks had without the preset. Every deck that
       carries the output path now starts the held node at its preset
       level by initial condition (the loop bench's oscillator deck, the
       divider bench's decks and the model bench's noise decks), and the
       same ff deck then converged by true gmin stepping at once.
   * - In the CI run of commit 5c30a93 the divider bench gave no value at
       ss and at ss and -40 C: its probe found fewer than 17 edges.
     - With the smaller taps the cco's output swings 0.44 to 1.56 V at
       band 31 at ss, and the outbuf's restorer took until 19.7 ns after
       enable to pass edges, past the bench's 16 ns window. The window is
       26 ns, and the bench at tt, ss and ff then counted without error.

23. Detector gain at lock
=========================

The notes below come from the model bench at tt, ss and ss at -40 C, from
the pfdcp and detector benches, and from development runs of the model
bench's detector deck at the lock points of tt, ss, ff, ss at -40 C and ff
at 125 C (1.89 V). For attempt 4 the pump was also driven with up or dn
alone through the detector's output stages, with pulses of 80 to 270 ps.
For attempt 5 the same deck also wrote the detector's internal nodes, the
pump was driven by ideal pulses with 30 ps edges, and single stages were
timed alone at each corner. The circuits of the attempts were run on copies
of the tree and none of them is merged.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - The model's bandwidth and phase margin after trim met their rows,
       while the detector and pump in the locked loop gave 1.7 to 2.7 Icp.
     - The model's detector table had points 100 ps apart near zero, at
       trim 6 alone and with 100 ps edges, and its gain was a line over
       300 ps either side of zero, which averaged the steep centre with
       the Icp slope outside it. The bench now adds a table of 10 ps steps
       within 70 ps of the zero at the trim and vctrl that the logic picks
       at each N, driven by the crystal reference and the last divider
       stage, and the gain is the slope within 30 ps of the zero. The
       detector_gain_lock row prints it, and the bandwidth and phase
       margin rows read it.
   * - The gain at lock is 1.87 to 1.96 Icp at tt, and the crossover
       after trim 4.18 to 4.39 MHz with 49.5 to 50.9 degrees of margin.
     - Near equal arrival the reset reaches each flip-flop while the
       lagging one's set transition is still travelling down its output
       chain, so the leading pulse ends later the longer ago it was set.
       The difference of the widths grows by about 1.8 times the offset
       within 25 ps of lock and by the offset alone beyond 100 ps. Not
       mended yet; the five attempts below are recorded with the rows.
   * - Attempt 1, a keeper that snaps the set node once the flip-flop is
       set, gave 1.7 to 2.0 Icp at tt.
     - The keeper speeds the set node alone, and the output chain behind
       it, whose delay sets the gain, is unchanged. The keeper was
       dropped.
   * - Attempt 2 masks both outputs until a fixed delay after the reset,
       so that both pulses end together (120 devices). The gain at lock
       was 1.08 to 1.11 Icp at tt, ss and ff, but the worst mismatch
       sample's static phase error at tt was 75.9 ps, the nominal reset
       pulses at ss 172 to 176 ps, and one ss sample showed no sign change
       within the bench's offsets.
     - The masking delay tracks the gates, so its ss to ff ratio is that
       of the reset loop itself. The NMOS length of its first inverter
       sets that ratio, and shorter lengths took the coincident pulses to
       123, 143 and 118 ps at tt, ss and ff on the nominal sample.
   * - Attempt 3, the masked detector with a set delay of four stages into
       the masking gate (126 devices), gave 0.95 to 1.23 Icp at the five
       lock points in the development runs and 1.01 and 0.96 in the model
       bench at tt, where the crossover is 2.21 to 2.34 MHz and the margin
       61.3 to 61.7 degrees. In the model bench at ss it gave 1.23 to
       1.30 Icp, a margin of 54.8 degrees and a relock of 2.24 us, which
       was met before. In the pfdcp bench the worst up pulse at ss was
       160.5 ps and the worst dn pulse at ff 97.4 ps, against 100 to
       160 ps, and the static phase error at ss 79.7 ps.
     - The gain moves with the pulse width, at ss from 1.34 Icp at 137 ps
       to 1.09 at 158 ps and at ff from 0.99 at 93 ps to 0.88 at 124 ps,
       because the pump does not switch fully within the short pulse at ss
       and loses charge on the long one at ff. The ss to ff pulse ratio
       that holds both leaves no room within 100 to 160 ps for the
       mismatch spread (sigma about 6 ps at ss and 3 ps at ff). The next
       attempt must cut that spread, or make the pump's charge per pulse
       track the corner.
   * - Attempt 4 split the gain of attempt 3 into the detector's part,
       the growth of the up and dn width difference per ps of offset,
       and the pump's part, the net charge per ps of that difference.
       They were 1.11 and 0.915 at tt, 1.21 and 1.02 at ss and 1.055 and
       0.92 at ff (N = 16).
     - At ss the mask edge is slow (about 120 ps from 1.62 V to 0.08 V),
       and the lagging side's v node is still falling when the mask ends
       the pulses, so the lagging pulse ends early. The pump's part is
       under 1 because vctrl rises by about 20 mV per 100 ps of pulse
       across C2. The node between the source array and the switches,
       which carries the drains of every cascode unit, follows vctrl and
       takes charge that the idle switch later returns to the hold node.
       Attempt 3 lands near 1 Icp only because the two parts cancel.
   * - Attempt 4a sped the mask edge (mask PMOS of the v gate 9 to
       11.5 um, mask driver NMOS 5.46 to 7.7 um). The gain at lock was
       0.99 and 0.98 Icp at tt, 1.10 and 1.09 at ss, 0.87 and 0.86 at ff,
       0.97 and 0.98 at ss and -40 C and 0.97 and 0.93 at ff and 125 C
       (N = 16 and 24). With 16 samples the pfdcp bench gave ss pulses of
       124.4 to 152.5 ps but 81.0 ps of static phase error there and a dn
       pulse of 95.5 ps at ff.
     - The faster mask lowers the detector's part at every corner, so
       ff falls under 0.9 Icp before ss reaches 1.1. In the five variants
       of attempt 4 run at both corners the gain at ss was 1.18 to 1.59
       times the gain at ff. Attempts 3 and 4a, the two cells run in the
       pfdcp bench, left dn pulses of 97.4 and 95.5 ps at ff and 79.7 and
       81.0 ps of static phase error at ss. Other widths of the pump's
       steering switches (up 3 or 8 um for 5 um, dn 4 um for 2 um) only
       lowered the gain at tt on a variant of this cell, from 0.91 to
       0.87 to 0.90 Icp. The cell was not merged.
   * - Attempt 4b enlarged the set and mask delay devices to cut the
       spread (set stack NMOS 0.7/0.2 to 1.0/0.28 um, s2 PMOS 1.0 to
       1.4 um, s3 NMOS 1.0 to 2.0 um, mask delay NMOS 1.16/0.36 to
       1.37/0.32 um, MP_m2 1.12 to 1.165 um). The pulse sigma at ss fell
       from 5.5 and 6.05 ps to 4.3 ps, but the ss pulses reached
       160.9 ps, the nominal ss and -40 C pulses 165 to 168 ps, and the
       gain at ff N = 24 0.889 Icp.
     - At ss the mask delay carries 4.2 ps of each pulse's sigma (its
       PMOS MP_m2 alone 3.5 ps per sigma of threshold) and the set delay
       2.8 and 5.3 ps. A longer MP_m2 shortens the ff pulse by about
       11 ps against tt and ss. Of the 13.1 ps sigma of static phase
       error the pump's switches carry 8.8 ps and its sources and sinks
       5.1 ps. The cell was not merged. The next attempt lies in the
       pump, whose charge per pulse must not follow the step of vctrl
       during the pulse and whose switches set most of the static phase
       error.
   * - Attempt 5 recorded the shipped detector's internal nodes at the
       lock point at tt. The set edge takes 93 ps from y to u, 65 ps on
       to v and 37 ps on to up. The reset pulls y up 195 ps after it
       fell and takes 124 ps from there to up. At equal arrival u peaks
       at 1.54 V and v dips to 0.13 to 0.16 V on both sides.
     - The reset enters each chain before the set edge has settled in
       it, so the chain narrows the pulse by about 70 ps, and by less
       the longer ago its side was set. The reset NAND also falls 4 to
       8 ps sooner once its first input has been high for 40 ps, which
       shortens the lagging pulse by two to three times as much (dn
       122.7 to 104.2 ps at 40 ps of offset).
   * - Attempt 5a sped the set edge (set stack NMOS 1.37 to 3 um, y's
       MOS capacitor removed, u inverter 4.11/2.87 to 6/3 um, v inverter
       3.66/2.44 um at L 0.35 to 6/3 um at L 0.15, y pull-up 2.2 to
       3 um). The gain at lock was 1.09, 1.25 and 1.11 Icp at tt, ss and
       ff (N = 16), with pulses of 179 to 183, 226 and 146 to 154 ps.
     - The chain now settles before the reset arrives, and the pulse is
       the whole reset loop. With the reset loop sped up as well (r
       inverter 4/2 um, NAND NMOS 3.39 to 5 um, y pull-up 5 um) the
       pulses were 115 to 124, 143 to 158 and 88 to 96 ps and the gain
       1.61, 1.81 and 1.53 Icp, because the reset again overtakes the
       set edge. A chain skewed for fast set edges and slow reset edges
       gave about 1.5 Icp with 300 ps pulses at tt.
   * - Attempt 5b let each output end only once both chains had reset,
       with a second series device in each output driver's ending edge
       gated by the other side's chain.
     - The lagging output then rose for no more than 30 ps at 10 ps of
       offset. Holding the ending edge cannot restore a set edge that
       the reset has already cut inside the chain.
   * - Attempt 5c let the outputs end only on an enable from a replica of
       the reset path fed by the reset NAND (15 added devices), on the
       sizes of attempt 5a with its faster reset loop. At tt both pulses
       then ended within 4 ps of each other at every offset to 20 ps.
       The gain at lock was 1.09, 1.38 and 0.98 Icp at tt, ss and ff,
       with pulses of 152 to 155, 190 to 198 and 117 to 132 ps.
     - The pulse is a sum of gate delays, whose ratio from ff to ss was
       1.6 here. An inverter chain with a fan-out of three measured 1.83
       (1.80 with HVT PMOS, 2.14 with LVT devices at L 0.35, 1.94 at
       L 1) and a res_high_po and MIM delay 1.68, against the window's
       1.6. The shipped detector holds 1.27 because its pulse is the
       difference of its reset loop (1.65 from ff to ss) and its chain's
       narrowing, and its step from rstn to y, a PMOS into a MOS
       capacitor, scales only 1.20.
   * - Attempt 5d made each output a latch that its chain sets and the
       enable alone clears, made the flip-flops' reset wait for the
       enable, delayed the enable by a weak PMOS into a heavy gate load
       and slowed the set chain's NMOS edges (v inverter and upb driver
       NMOS at 0.6 and 0.8 um). It gave 1.18, 1.15 and 1.06 Icp at tt,
       ss and ff with pulses of 134 to 145, 137 to 145 and 124 to
       125 ps, but 203 to 206 ps at ss and -40 C and 1.21 Icp at ff and
       125 C. Three mismatch samples at tt gave 1.13 to 1.38 Icp. In the
       pfdcp bench with 16 samples, 4, 14 and 15 samples at tt, ss and ff
       showed no zero of the net charge within -100 to +50 ps, and the
       others at tt up to 65 ps of static phase error. At ss the net
       charge of one sample stayed near +5 fC at every offset.
     - The pulse is the enable path less the slowed set path. A PMOS
       stage changes its delay little between ss at 125 C and ff at
       -40 C while an NMOS stage changes about 1.9 times, which brings
       the ratio to 1.1 to 1.2, but the PMOS stage is 1.36 times slower
       at ss and -40 C. In one-stage runs no mix of the two spread less
       than about 1.38 times over the four temperature corners. A PMOS
       pull-up into a MOS capacitor alone scaled 1.07 to 1.23 from ff to
       ss, and 1.28 to 1.50 with the inverter that reads it. A variant
       with a second reader and a slow NMOS stage in the set chain held
       the pulses at 117 to 149 ps with a ratio of 1.2, but gave 1.49
       Icp at tt. In this family upb, which switches the up current,
       fell only to 0.23 to 0.54 V at ss. The latched outputs were not
       traced further. None of the cells of attempt 5 is merged. The
       next attempt is a reset delay set by a bias current, with a set
       path whose upb edge matches dn.
   * - Attempt 5 on the pump halved the cascodes on the switch nodes (up
       6 to 3 um, dn 2 to 1 um, the reference cascodes with them), made
       the up switches standard PMOS 4/0.15 um in place of LVT
       5/0.35 um and the dn switches LVT NMOS 0.7/0.15 um in place of
       standard 2/0.15 um, with the dummy loads to match. Driven by
       ideal pulses with 30 ps edges, the charge per ps of width
       difference rose from 0.91, 0.93 and 0.87 to 0.99, 1.01 and
       0.98 Icp at tt, ss and ff. The worst static phase error of 16
       samples fell from 26.5, 39.7 and 20.8 ps to 20.1, 22.1 and
       18.3 ps, and Icp moved by less than 0.35% at every code.
     - Behind the shipped detector the net charge per ps of up and dn
       width difference was 1.05 Icp before and after, and the gain at
       lock at tt moved from 1.91 to 1.93 Icp, so the pump does not
       carry the fault. The static phase error fell mostly because its
       mean moved less from 0.5 to 1.2 V (at ss +5.1 to -21.2 ps before,
       +9.7 to -3.6 ps after), while its sigma fell by 2 to 23% at each
       level. The LVT dn switch kept that sigma, which a standard switch
       at 1 um raised to 12.2 ps at 1.2 V and ss. The nominal dn pulse
       at ss and -40 C grew from 184.1 to 188.0 ps and the dn current at
       0.5 V and ss fell by up to 1.8% (trim 31), so the cell was not
       merged.
