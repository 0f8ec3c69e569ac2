.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==============================
ArgonTxClock design notes
==============================

1. Oscillator
=============

The notes below come from schematic runs of the cco and bias at the five
corner and crossing points, with the gm first stood in by a current sink.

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

The notes below come from DC, AC, noise and enable runs of the gm with the
summing-node diode of the cco.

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
