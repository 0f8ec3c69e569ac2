.. ---------------------------------------------------------------------------
.. design_review.rst   review findings against the plan and their cover
.. ---------------------------------------------------------------------------

=====================================
ArgonTxClock design review findings
=====================================

1. Scope
========

Each finding below is a failing case worked through the plan by calculation,
from the requirements and the plan alone, with the fix that the plan now
carries. Cases R1 to R11 come from a first reading of the plan and cases S1 to
S3 from a second one. Cases D1 to D12 come from a reading of the first
transistor loop and cases P1 to P5 from a reading of the revised plan. The
last column names the bench or run that covers the case in this tree, or
says plainly that nothing covers it yet. Cases E1 to E8 come from a
reading of the self-calibrating loop. Cases F1 to F3 of section 7 come
from a reading of standby, brown-out and the routed logic. The closing
release was reviewed again with cases of its own, also numbered F1 to F8
(section 8), the half-rate output plan gave cases G1 to G4 (section 9),
and the detector gain at lock case H1 (section 10).
A part named as not built is listed in signoff/pending.

2. Findings
===========

The table below holds every finding, its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search with 16-cycle windows at f/16 resolves 1.56 band steps,
       so at N = 21 the search ends low and the fine range cannot reach the
       target.
     - serious
     - Both edges of divclk counted, 32-cycle windows, then the neighbour
       band is counted and the nearer one kept. Residual at most 0.9 step.
     - Logic bench case search_count_one_off, model rows cold_lock and
       relock at N = 16, 20 and 24.
   * - R2
     - The loop values disagreed, so the crossover was 3.3 to 4.1 MHz and the
       trim saturated.
     - serious
     - Bandwidth is the open-loop crossover. R = 26.5 kOhm, C1 = 9.46 pF,
       C2 = 0.62 pF, Icp = (trim + 8) x 5 uA.
     - Model rows bandwidth and phase_margin at N = 16 and 24 at tt, ss
       and ff, at the trim that the logic chose. The values were changed
       again by P1 and P2.
   * - R3
     - A trim step made of a beta-multiplier current times a resistor moves
       from 0.44 V to 0.8 V over the corners.
     - serious
     - Pump unit current from a ladder tap over a res_high_po resistor
       matched to R. Presets come from the same ladder.
     - pfdcp bench at 0.5, 0.85 and 1.2 V, and the trim codes of the model
       bench at every corner.
   * - R4
     - At ss and -40 C band 31 reaches only 0.91 GHz, at ff, 125 C and
       1.71 V band 0 starts at 1.10 GHz.
     - serious
     - Temperature correction of the band-DAC reference in the bias block
       and a 12-unit DAC offset.
     - bands bench rows range_high_cold, range_low_hot, band_overlap_cold
       and band_overlap_hot.
   * - R5
     - A drift after calibration under 1/32 slips a cycle every 83 references
       while locked stays set.
     - serious
     - Free-running count difference since lock, loss of lock at 2, then
       cold calibration with auto_recal.
     - Logic bench case drift_auto_recal.
   * - R6
     - An NDIV write in standby keeps the old band, so the wake never locks
       and no flag is raised.
     - serious
     - Every accepted NDIV write marks the codes invalid.
     - Logic bench cases ndiv_while_running, ndiv_during_calibration,
       ndiv_in_standby and ndiv_out_of_range.
   * - R7
     - Thermal noise of the 20 uA DAC reference alone costs about 13 ps.
     - serious
     - A 200 kOhm and 40 pF low-pass on the DAC reference gate, shorted
       while the bias starts.
     - Built in the cco and drawn. Model bench jitter_ps with the DAC's
       share by source at every corner (noise budget).
   * - R8
     - The static phase error line used the typical reset pulse, so the total
       reached 96 ps at ss.
     - serious
     - Reset pulse 100 to 160 ps over the corners, up/down mismatch at most
       20% at the range ends.
     - pfdcp bench row static_phase_error, 16 samples at tt, ss and ff,
       and its reset pulse rows.
   * - R9
     - No standard-threshold input stage covers 0.5 to 1.2 V, so the buffer
       could not preset Vlo and the gm had no gain at ff below 0.6 V.
     - serious
     - Complementary inputs for the pump buffer and the gm, pfet_01v8_lvt
       on the low side.
     - bands bench at 0.5 and 1.2 V, transconductor rows fine_span, pfdcp
       bench at 0.5, 0.85 and 1.2 V.
   * - R10
     - The divider was specified to 1.2 GHz, but the search visits band 31 at
       about 1.64 GHz.
     - serious
     - MMD and fdiv path divide correctly up to band 31 at 1.2 V at every
       corner.
     - divider rows divider_count, divider_count_cold and
       divider_count_hot at band 31 and 1.2 V.
   * - R11
     - A schematic top band of 1.55 GHz lands at 0.70 to 1.24 GHz after
       extraction.
     - serious
     - Wire loads on the ring nodes, band 31 at 1.5 GHz on the schematic at
       the lowest-current crossing.
     - The drawn cco's ring_top_band row (its own analog configuration),
       and bands rows range_high_cold and top_band_cold on the extracted
       cco in every bench.
   * - S1
     - A 1.0 us start step cannot charge the 40 pF DAC gate, so the first
       search count runs on a stopped oscillator and ends at band 16.
     - serious
     - The cco has a charge port that shorts the filter resistor, to be held
       by the sequencer for the whole start step of 4 us.
     - The sequencer holds charge for the first 175 of its 200 start cycles,
       and the model charges the gate with the fitted time constants. Model
       row cold_lock at every corner.
   * - S2
     - A wake that cannot lock never declares loss of lock, so auto_recal
       never recovers it.
     - serious
     - A timeout from every loop closure. No lock within 8 us declares loss
       of lock.
     - Logic bench case wake_after_cooling.
   * - S3
     - At ff, 125 C and 1.71 V band 0 at Vmid lies above 0.8 GHz although the
       range row passes at 0.5 V, so calibration rejects 0.8 GHz.
     - serious
     - Band 0 at Vmid must be at most 0.8 GHz and band 31 at Vmid at least
       1.2 GHz at every corner and both crossings.
     - bands rows search_low, search_high, search_low_hot and
       search_high_cold.

3. Review of the first transistor loop
======================================

The first loop on first-cut transistors was read again for the oscillator
path, for the detector, pump, divider and loop dynamics, and for the benches
and measurement code. Each case was recomputed on the netlists of that tree
before it was taken. The table below holds cases D1 to D12.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The detector's set nodes were pulled high whenever ref or divclk was
       low, so for errors beyond the divided clock's high time the net pump
       charge had the wrong sign. The first divided edge came 1.2 ns after
       run.
     - serious
     - Reset flip-flops that hold their state until reset. The divider is
       released so that its first edge comes N output cycles after release.
     - detector bench row detector_sign (-19 to +19 ns at N = 16 and 24),
       divider bench rows divider_release, and the model's detector table.
   * - D2
     - Static phase error reached 67 ps in one of 16 samples at ss, from
       unequal gate loads on up and dn.
     - serious
     - Matched loads and drivers on up/upb and dn/dnb, smaller up switches.
     - pfdcp bench row static_phase_error, 16 samples at tt, ss and ff.
   * - D3
     - Into the real pump the reset pulse left its 100 to 160 ps window, and
       the reset NAND was asymmetric.
     - serious
     - Symmetric reset gate, full-swing reset loop, window judged into the
       real pump.
     - pfdcp bench rows on the up and dn reset pulses at tt, ss and ff
       with 16 samples. At ss, -40 C the pulse is 173 to 177 ps, listed in
       signoff/pending.
   * - D4
     - The margin fell to 52 to 54 degrees once the sampling lag was
       counted, and the gm added up to 13 degrees at ss, -40 C, 0.5 V.
     - serious
     - gm lag at most 4 degrees at 2.5 MHz, and the loop gain with
       exp(-s T / 2), the gm pole and the loop delay.
     - transconductor rows gm_lag, gm_lag_cold and gm_lag_hot. Model rows
       bandwidth and phase_margin at N = 16 and 24.
   * - D5
     - Pushing of 0.38 %/% at tt and 3.0 %/% at ss, -40 C, from the bias
       correction feed and unprotected mirrors.
     - serious
     - Shorter correction stack, cascoded bias mirrors and outputs.
     - pushing bench, row supply_pushing and the crossing rows.
   * - D6
     - The stage supply nodes carried no capacitance, so the sources fell
       into triode and the ring followed the supply.
     - serious
     - A MOS capacitor of about 1 pF on each stage supply node, longer
       sources, the DAC re-centred.
     - pushing bench, bands rows at every corner and crossing.
   * - D7
     - Band 31 at 1.2 V reached 1.40 GHz at ss, -40 C on the schematic.
     - serious
     - The D6 capacitors, then band 31 at 1.5 GHz or more on the schematic
       at ss, -40 C.
     - bands row top_band_cold, on the extracted cco.
   * - D8
     - At fixed codes the frequency moved 13.8 to 15.7% over -40 to 125 C
       at ss.
     - serious
     - Temperature correction re-fitted.
     - bands row drift_fixed_codes at ss and ff.
   * - D9
     - The loop bench never measured fout, and N = 20 and 24 never made the
       first two cells divide by three.
     - serious
     - fout within 0.1% of N times the reference in every hold and power
       window, an odd N in the closed-loop runs.
     - loop bench at N = 23, divider bench at N = 16 and 23.
   * - D10
     - CI took 59 minutes on 8 cores and would not fit 120 minutes on 2.
     - serious
     - The two-run form at every corner, CPU measured per child, the whole
       transistor loop as a make target. Later: one ngspice thread a run,
       the loop bench's stages three at a time, the first divider cell's
       clock pin as the oscillator runs' load, and no reset between the
       points of one run.
     - loop bench, the CPU table of the datasheet.
   * - D11
     - The bias start-up pull-up used a model bin that fails its own check
       at ss, and no run simulated bias start-up.
     - serious
     - A geometry whose model passes at every corner, and a supply-ramp
       start-up run at ss, -40 C, 1.71 V.
     - benches/startup.py in the crossings record.
   * - D12
     - The summing path's white current noise was about 4.5 pA/rtHz, about
       6 ps through the loop's high-pass.
     - serious
     - Degenerated DAC units, higher overdrive in the summing mirrors,
       longer ring devices where speed allows.
     - Model bench jitter_ps by source at every corner. The DAC units are
       degenerated and the summing mirrors run at L = 2; the ring devices
       stay at minimum length for the top band. The gm's output mirror is
       now the largest source (see the datasheet's jitter table).

4. Review of the revised plan
=============================

The revised plan was read once more by hand calculation with the kit's
resistor and capacitor corner values. The table below holds cases P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With C1 = 9.46 pF the zero sat at fc/3.1 to fc/3.9, and with the
       sampling lag, the gm and 1 ns of delay the margin was at most 51.8
       degrees.
     - serious
     - C1 about 14.5 pF, C1/C2 about 50 with the node's parasitics, a
       crossover of about 2.2 MHz.
     - Model rows bandwidth and phase_margin at N = 16 and 24.
   * - P2
     - A pump DAC of (trim + 8) units could not go low enough at ff and
       N = 16, so the trim saturated.
     - serious
     - (trim + 4) units.
     - Model rows cold_lock at N = 16, 20 and 24, and the trim codes that
       the logic chose.
   * - P3
     - The ten-cycle transistor run as first written failed a healthy loop.
     - serious
     - Output cycles counted in each divided period, initial conditions on
       vctrl and vc1, an offset of at least 0.25 ns, N = 23, power from a
       separate run.
     - loop bench rows lock_count and lock_correction.
   * - P4
     - With the stage capacitors the 10 + 31 unit DAC spanned too little.
     - serious
     - At least 4.5 to 1 from band 0 at Vmid to band 31 at 1.2 V.
     - bands and search rows at every corner and crossing.
   * - P5
     - No row held the divider at band 31.
     - serious
     - A divider row at modulus 16 with band 31 at 1.2 V, and a model that
       refuses counts above the measured limit.
     - divider rows divider_count, divider_count_cold and
       divider_count_hot. The model stops on a count above divider_limit_hz.

5. Review of the self-calibrating loop
======================================

The self-calibrating loop was read for the analog blocks, for the logic and
the model, and in closed-loop runs at an odd modulus with a slow reference.
Each case was traced in the netlist or the code, or reproduced, before it
was taken. The table below holds cases E1 to E8.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss and -40 C the band DAC gate charged from the bias current
       alone and came within 1% only 6.6 us after a 1 us supply ramp, while
       the search started at 4 us. The start step counted from en with no
       condition on the bias, the model's gate charge was a small-signal
       time constant, and an 8-bit timer cut a start of 330 cycles to 74.
     - serious
     - The bias gives a ready output (bias running and VDD above about
       1.5 V). The start step waits for it, then holds charge for 75
       cycles, during which matched eight-fold source and sink copies of the
       reference bring the gate within 1% in 0.43 to 0.85 us. Timers are
       sized from their largest parameter with an elaboration check. The
       model fits a slew and a settling time constant from a large-signal
       start run.
     - make startup at ss, -40 C, 1.71 V with 1 us and 10 us ramps (gate
       within 1% at 1.56 and 9.45 us, the first search window at 3.29 and
       11.20 us), model bench row cold_lock_cold, logic bench cases of the
       bias wait and its time-out.
   * - E2
     - A NDIV or RESTART write on the cycle that ended the last search
       window was lost, and the loop never locked at the new N.
     - serious
     - The sequencer ignores search and trim results on the first cycle of
       every step, so the write always restarts the calibration.
     - logic bench cases restart_race_search, restart_race_trim and
       restart_race_lock, writes from three cycles before to three after
       each event. The search case failed on the earlier logic.
   * - E3
     - The logic bench passed with three exact windows for lock and with a
       slip limit of 4.
     - serious
     - Cases with one removed divided cycle, a second one, and one inexact
       window before lock.
     - logic bench cases one_slip_kept, two_slips_lost and
       inexact_window_delays_lock, which fail both mutants, and the fault
       logic_slip_limit.
   * - E4
     - The step cross-check passed loop gains with the sampling lag, delay,
       gm pole or C2 left out, or with R times 0.7, and the loop bench
       compared only the first peak of a 1 ns step.
     - serious
     - The model's phase-step track is compared edge by edge with the
       exact sampled closed loop of its loop gain. The continuous
       1/(1 + L) lies 23% from the model's own track with a correct L, so it
       cannot serve. Lags shorter than a period move the sampled track by
       under 1.2% of the step and are not separated by this check, while R
       times 0.7 reads 19% and a gain off by two 30 to 37%. The loop bench
       compares the error tracks edge by edge. The divider delay and high
       time are measured into the fit, and a fit without them stops the
       model.
     - model bench row model_step_track (at most 10% at every corner),
       loop rows model_phase_step and model_frequency_step.
   * - E5
     - A 50 MHz reference with slow edges moved the lock point by 74 ps at
       tt, so the hold error reached 105 ps.
     - serious
     - Both detector inputs pass through the same receiver, whose LVT first
       stage follows a 1 ns edge. The settling and ten-cycle runs use a
       reference of 1 ns edges (10 to 90%) and 40% duty through 1 kOhm.
     - loop rows lock_typical and lock_corners at every corner, pfd
       transient runs (offset -18 to +30 ps over the corners against 26 to
       135 ps before).
   * - E6
     - At ss with low R and C the summing mirror was in triode at band 31
       and 1.2 V, and the pushing reached 0.45 %/% at code 31.
     - moderate
     - Not mended. Three attempts were made on a copy of the tree. The last,
       a wider summing mirror and sources with a standard-Vt cascode on a
       tap of the reference degeneration and a 13% smaller DAC unit, keeps
       every mirror and unit saturated and gives 0.206 %/% there, but it is
       not merged, because the fast gate-charge sink in the bias copies the
       reference diode, and the loop and model benches were not run on it.
       With the drawn cco the pushing there is 0.436 %/%. The gm output's
       margin there rose from 96.7 to 169.6 mV with its degenerated output
       mirror.
     - Listed in signoff/pending as pushing_low_rc, with the attempts.
       The gm margin: transconductor bench at the crossing (datasheet,
       crossings).
   * - E7
     - At ss and -40 C the reset pulse into the pump was 173 to 177 ps and
       the nominal static phase error 55 ps.
     - moderate
     - Not mended. An LVT reset device, a standard and an LVT device in
       parallel, and a resistor setting the reset edge were tried. Each
       one broke the 100 ps floor at ff or the 160 ps ceiling at ss and
       125 C, because every gate of the loop is 1.4 to 2.0 times slower at
       ss than at ff.
     - pfdcp rows reset_pulse_up_cold, reset_pulse_dn_cold (listed as not
       met) and static_phase_error_cold at ss and -40 C, nominal sample.
   * - E8
     - CI took 38.8 minutes on 8 cores, and the documents gave figures of
       earlier runs and circuits.
     - moderate
     - Faults aimed at one-corner rows of short benches, the longest
       benches first, and figures remade from the final CI run.
     - The wall and CPU time that .ci/run prints: 29.3 minutes and 163.3
       CPU minutes in the CI run of commit 601fb12, but 36.7 minutes and
       215.2 CPU minutes in a later run on a slower-running machine, so the
       case stands in signoff/pending.

6. Lesser points
================

The table below holds the lesser points of the reviews and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Point
     - Covered by
   * - The phase-error measure accepted a divided clock at twice the
       reference rate.
     - The measure refuses it, with a test in tests/test_loop.py.
   * - The bands window kept the ring's start-up periods.
     - The window skips a count of periods, with a test.
   * - run, preset and en entered the benches without source impedance.
     - The bands, divider and loop benches drive them through a source
       resistance. The pfdcp and detector benches drive run so and hold en
       and preset at static levels from plain sources.
   * - divclk had no logic load.
     - The loop and divider benches load it with a flip-flop clock pin.
   * - Time steps gave 40 to 42 points a cycle.
     - The bands, divider and loop benches step at 50 points a cycle of
       the highest frequency their runs see.
   * - The gm output mirror was near triode at ff, 125 C, 1.71 V.
     - transconductor row gm_headroom_hot.
   * - Stage 1 alone had the enable device in its pull-down.
     - Every stage has the same pull-down.
   * - The pump buffer's offset reached 32 mV.
     - Not covered. It reaches 29 mV under mismatch and is listed in
       signoff/pending.
   * - The behavioural oscillator of the settling run could count the gm's
       pole twice.
     - It is fitted against the summing-node current.
   * - The frequency-step check must compare fout with N times the new
       reference.
     - loop bench, frequency-step hold window.
   * - The 4 us start step has no margin at ss, -40 C.
     - The trim windows were shortened to 96 cycles. Model row cold_lock.
       The supply-ramp start-up run at ss, -40 C (make startup) shows that
       the DAC gate needs about 6.6 us, so the case is not covered and
       stands in signoff/pending.
   * - The preset step into the larger C1 needs 30 to 45 uA.
     - Preset runs of the pump at tt, ss and ff gave 129 to 233 ns for
       the 0.6 V step. The model bench keeps the model's default slew and
       does not fit it.
   * - The lock transient plot and several development figures named no run.
     - Every figure in the README and datasheet names its run.
   * - The model took the divider delay (700 ps) and the divided clock's
       high time from defaults, and fell back silently when the fit lacked
       them.
     - The model bench measures both, and the model stops on a fit without
       them. The delay is 1.35 ns at tt.
   * - The bandwidth follows the detector's gain near lock, which the trim
       cannot see.
     - Not covered by the trim. The model bench fits the gain from the
       detector table at each corner (0.94 at ss and -40 C), and the
       bandwidth rows judge the result.
   * - P4 was met with three fixed DAC units rather than seven.
     - bands rows; the span from band 0 at Vmid to band 31 at 1.2 V is 5.3
       to 1 at tt.
   * - The model's search run read band 31 before the ring had settled from
       its start at ss and -40 C.
     - The first point holds 35 ns. Model bench row cold_lock_cold.

7. Review of standby, brown-out and the routed logic
====================================================

The outbuf's standby switch-off, the sequencer's brown-out restart, the
bias's ready hysteresis and cascode bias, the pump's hold-side switch
driver, the faster divider cells, the standby and wake benches, the spur
measurement and the flow set-up were read against the specification and
the plan before the last CI run. Each case was worked through the code or
the netlist, and the spur was recomputed from saved waveforms. The table
below holds cases F1 to F3.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Locked at N = 20 with auto_recal set, ready low for 1100 reference
       cycles (22 us). The loss of bias sends the sequencer to its start
       step, whose 1000-cycle wait for ready runs out, so it ends in FAIL
       with cal_fail set. When ready returns nothing leaves FAIL, because
       neither the bias restart nor auto_recal acts there. Leaving standby
       while ready is low ends the same way.
     - moderate
     - A flop records that ready has been seen since the enable, and once
       it is set the start step waits for ready without a limit. The timed
       FAIL is kept for an enable whose bias never comes.
     - logic bench cases brown_out_long, brown_out_long_auto_recal,
       standby_release_without_bias, brown_out_in_wake, brown_out_in_search
       and brown_out_in_trim.
   * - F2
     - The standby supply row bounded every corner at 700 uA, so an
       outbuf left on in standby (655 uA at tt, 574 uA at ss) passed at tt
       and ss and was caught at ff alone.
     - minor
     - A bound at each corner from the blocks that stay on there: 580 uA
       at tt, 520 uA at ss and 700 uA at ff.
     - rows standby_supply_typical, standby_supply_slow and
       standby_supply; fault outbuf_enable_tied.
   * - F3
     - The flow grouped clk and divclk as asynchronous, which removed
       every path between them, including the Gray-coded count that
       lock_monitor samples on the falling reference edge half a period
       after each divclk edge. Nothing bounded its delay or skew.
     - minor
     - Only the first flop of each synchronizer and hold between the
       clocks are cut. The Gray count is bounded to 5 ns and the edge
       counts to 20 ns with set_max_delay -ignore_clock_latency.
     - flow bench rows flow_gray_crossing and flow_count_crossing, and
       flow_setup.

The spur estimate from the control ripple through the static Kv was
checked against the spur recomputed from fout's edge times in the same
runs: -57.0 against -54.5 dBc at ss and -55.5 against -49.8 dBc at tt, so
the printed figure is the higher one. Neither method sees ripple carried on
the supply, which the runs hold ideal.

8. Review of the closing release
================================

The release that closed the specification (drawn and extracted cco, noise
budget, routed logic, standby on transistors, spur, datasheet) was read for
the analog path, and the cco, outbuf and divider chain were run at the
loop's real lock points. A CI run of that tree on a clean clone reproduced
its result (SIGNOFF OPEN with only the two cold reset-pulse rows failing).
The cases of this review are numbered F1 to F8 on their own and are not
those of section 7. Each was reproduced or traced in the netlist or the
code before it was taken. Cases F3, F4, F6 and F7 are the next work, so
nothing in this tree covers them yet and they stay open. The table below
holds cases F1 to F8.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - fout duty at the loop's settled lock points was 0.399 at ff, N = 16
       (band 3, vctrl 0.862 V, 0.80 GHz) and 0.540 at ss, N = 24 (band 21,
       vctrl 0.761 V, 1.20 GHz), against the project's 0.47 to 0.53. The
       cco's output stage was ratioed, because ob was pulled up by a
       mirrored current alone, and at ff band 3 out never fell below
       0.96 V. The outbuf sliced an AC-coupled ramp of it, so the duty
       followed frequency and current, and there was no phase at 180
       degrees for the half-rate serializer.
     - serious
     - The ratioed stage is removed. out is ring node n1 through a small
       tap inverter and a driver, with identical dummy taps and drivers on
       n2 and n3. The outbuf gives
       fout_p and fout_n, and the duty corrector dcc moves the outbuf's
       trip point until the duty is even. The cco is redrawn.
     - outputs bench rows half_rate_duty, half_rate_spacing,
       half_rate_swing and half_rate_settle at tt, ss and ff at the 0.8
       and 1.2 GHz lock points. make crossings runs the outputs bench at
       the four crossings.
   * - F2
     - The output_duty row passed falsely. It took the duty 12 to 18 cycles
       after start at band 12 and 1.2 V, which is not a lock point, while
       the outbuf's coupling settled over tens of ns. At ss the bench
       printed 0.5207 against 0.5302 settled.
     - serious
     - The output_duty row and its duty point in the divider bench are
       removed. Duty and spacing are judged at the corner's lock points of
       both range ends after the corrector has settled (G1).
     - outputs bench, rows as for F1.
   * - F3
     - At ss, -40 C and 1.71 V, N = 16, a settling run with 1 ns reference
       edges held a static offset of +61.8 ps on the nominal sample. About
       30 ps came from the reference receiver, whose trip point is 0.813 V
       and which answers a slow crystal edge later than the divider's
       sharp edge, and about 31 ps from unequal up and dn charge there. The
       model settles to an error near 100 ps, so relock takes 2.48 to
       2.56 us. No row saw the offset.
     - serious
     - The divider input reaches the detector through an edge matched to
       the reference's, the pump's charge is balanced at ss and -40 C, and
       relock there is held within 2 us.
     - Nothing covers it yet, and it stays open. The locked row
       relock_cold (model bench at ss and -40 C) judges the outcome and is
       listed in signoff/pending as not met.
   * - F4
     - Every reset-pulse attempt aimed at a delay that stops tracking the
       gates, while the pulse's floor exists because the pump's switches
       are slow where the gates are. The nominal cold pulse is 184 to
       186 ps against the 160 ps ceiling.
     - moderate
     - A reset delay set by a bias current into a MIM capacitor, or a
       faster reset path, with a fourth attempt recorded either way.
     - Nothing covers it yet, and it stays open. The rows
       reset_pulse_up_cold and reset_pulse_dn_cold still fail and stand
       in signoff/pending.
   * - F5
     - The noise budget left out the output path, whose slow slopes lie
       outside the loop, and at ff it dropped the enable devices' channel
       noise, which ngspice gives as not a number.
     - moderate
     - The output path (tap, restorer, splitter, drivers and the
       corrector's current) is run by .noise at each switching node's bias
       point around its edges, divided by the edge slope, and added as the
       source output outside the loop. A device whose channel noise is not
       a number gets 4kT gamma (gm + gds) with gamma 2/3.
     - model bench row jitter at every corner. The model bench at tt on
       the schematic cco gave 8.81 ps with 0.12 ps from the output path
       (one development run).
   * - F6
     - The pump trim resolves one count in about 22, so one count moves
       the code by 1.2 to 1.4. Clean calibrations at N = 20 chose trim 26
       or 24 for an exact value of 24.7.
     - moderate
     - A faster clock counted in the trim windows, or longer windows
       within the cold-lock row, with the bandwidth and margin rows shown
       at both rounding outcomes.
     - Nothing covers it yet, and it stays open.
   * - F7
     - After a wake with retained codes the phase is within 100 ps in
       0.8 us, but locked rises 3.44 us after the wake, because the lock
       monitor needs the wake step and four exact 32-cycle windows.
     - moderate
     - After a wake with valid codes, lock is declared on one exact window
       and the phase criterion, within 2 us of the wake.
     - Nothing covers it yet, and it stays open.
   * - F8
     - The README and datasheet gave the fout duty as 0.473 and met (F2),
       the outbuf's schematic said its coupling settled in 1 ns,
       signoff/pending named the cold reset pulse as the cause of the cold
       relock (F3), and the tuning-curve plot was titled schematic while
       the benches run the extracted cco.
     - lesser
     - The duty figure and the outbuf's comment are gone with the old
       output path, and signoff/pending gives the cause of F3. The
       documents take their figures from the next CI run.
     - The datasheet and README, from a named run. The tuning-curve
       plot's title names the extracted cco.

9. Review of the half-rate output plan
======================================

The plan of ArgonTxClock architecture, section 8, was read with the
specification and the cco, outbuf and pll_core of that tree, and its cases
were worked by hand, with one run of switched-off devices at 125 C for
their leakage. Each case was recomputed before it was taken. The table
below holds cases G1 to G4.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ff and 0.8 GHz with the corrector at its preset (duty 0.40), a
       corrector that settles within 2 us has a time constant of at most
       1.24 us, so two 8-cycle windows differ by at most 0.08%, and a stop
       rule of 0.1% would end the run at about 20 ns on the preset duty.
     - serious
     - Each point runs 2 us plus three time constants of the corrector and
       the last 16 cycles are judged. settle_us is the last time that the
       duty leaves its bounds.
     - outputs bench rows half_rate_duty and half_rate_settle at tt, ss
       and ff.
   * - G2
     - Six points run to settling on the whole path, each about 3.5 us,
       would add about 40 CPU minutes to CI and take it past 30 minutes.
     - moderate
     - outbuf and dcc settle alone from the cco waveform captured earlier
       in the same bench, and the whole path then runs 100 ns from the
       settled corrector by initial condition.
     - The CPU time of the outputs bench in the next CI run.
   * - G3
     - The corrector sees duty alone, so the spacing is 360 degrees times
       the duty of fout_p plus the skew between the phases. A 0.5%
       corrector offset takes 1.8 of the 2 degrees, and an fdiv inverter on
       the fout_p side alone adds 1.3 to 2.2 degrees at 1.2 GHz.
     - serious
     - fdiv is taken from the restorer's output ahead of the splitter, the
       two outputs carry equal wire loads, and the corrector's input pair
       is sized for an offset under 0.2% of duty (0.7 degrees), which
       leaves 1.3 degrees for splitter, drivers and loads.
     - outputs_mismatch bench rows half_rate_duty_mismatch and
       half_rate_spacing_mismatch, 8 samples at tt at the 1.2 GHz point,
       judged by make outputs-long outside CI.
   * - G4
     - The hold was to be judged at ss. The held node may leak at most
       about 11 pA for an integrator gm of 50 uS, and switched-off devices
       at 125 C leak most at ff (28 pA for an nfet of 1/0.5 um, 20 nA for a
       pfet of 0.42/0.15 um).
     - moderate
     - The hold is judged at ff, 125 C and 1.71 V after 100 us of standby.
       The hold switch has L = 1 um devices.
     - outputs_hold bench row half_rate_hold, judged by make outputs-long
       outside CI, 0.047 to 0.058% in a run of commit 225ed21 (an earlier
       cut gave 0.87 to 0.92%).

10. Review of the detector gain at lock
=======================================

The locked loop's detector and pump were read against the model bench's
detector table. The table below holds case H1.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The model fitted the detector over 300 ps, but the locked loop
       sees 1.7 to 2.7 Icp near zero.
     - serious
     - A fine table at each lock point. Next, a pulse delay that scales
       less than gates.
     - detector_gain_lock, in signoff/pending.
