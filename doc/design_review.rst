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
S3 from a second one. The last column names the bench or run that
covers the case in this tree, or says plainly that nothing covers it yet. A
part named as not built is listed in signoff/pending.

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
     - Not covered yet. The sequencer and its logic bench are not built.
   * - R2
     - The loop values disagreed, so the crossover was 3.3 to 4.1 MHz and the
       trim saturated.
     - serious
     - Bandwidth is the open-loop crossover. R = 26.5 kOhm, C1 = 9.46 pF,
       C2 = 0.62 pF, Icp = (trim + 8) x 5 uA.
     - Filter and pump DAC are in the lpf and cp schematics. The loop bench
       sets the trim from the measured gain and locks at tt, ss and ff. The
       model rows for bandwidth and phase margin are not built yet.
   * - R3
     - A trim step made of a beta-multiplier current times a resistor moves
       from 0.44 V to 0.8 V over the corners.
     - serious
     - Pump unit current from a ladder tap over a res_high_po resistor
       matched to R. Presets come from the same ladder.
     - Built in the cp schematic. The pfdcp bench is not built yet.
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
     - Not covered yet. The lock detector is not built.
   * - R6
     - An NDIV write in standby keeps the old band, so the wake never locks
       and no flag is raised.
     - serious
     - Every accepted NDIV write marks the codes invalid.
     - Not covered yet. The register block is not built.
   * - R7
     - Thermal noise of the 20 uA DAC reference alone costs about 13 ps.
     - serious
     - A 200 kOhm and 40 pF low-pass on the DAC reference gate, shorted
       while the bias starts.
     - Built in the cco schematic. The jitter budget is not built yet.
   * - R8
     - The static phase error line used the typical reset pulse, so the total
       reached 96 ps at ss.
     - serious
     - Reset pulse 100 to 160 ps over the corners, up/down mismatch at most
       20% at the range ends.
     - Built in the pfd and cp schematics. The pfdcp bench is not built yet.
   * - R9
     - No standard-threshold input stage covers 0.5 to 1.2 V, so the buffer
       could not preset Vlo and the gm had no gain at ff below 0.6 V.
     - serious
     - Complementary inputs for the pump buffer and the gm, pfet_01v8_lvt
       on the low side.
     - bands bench at 0.5 and 1.2 V. The pfdcp bench is not built yet.
   * - R10
     - The divider was specified to 1.2 GHz, but the search visits band 31 at
       about 1.64 GHz.
     - serious
     - MMD and fdiv path divide correctly up to band 31 at 1.2 V at every
       corner.
     - Divider development runs outside CI divided correctly to 3.3 GHz at
       ss and -40 C. No sign-off row holds it yet.
   * - R11
     - A schematic top band of 1.55 GHz lands at 0.70 to 1.24 GHz after
       extraction.
     - serious
     - Wire loads on the ring nodes, band 31 at 1.5 GHz on the schematic at
       the lowest-current crossing.
     - bands row range_high_cold on the schematic. The layout is not drawn.
   * - S1
     - A 1.0 us start step cannot charge the 40 pF DAC gate, so the first
       search count runs on a stopped oscillator and ends at band 16.
     - serious
     - The cco has a charge port that shorts the filter resistor, to be held
       by the sequencer for the whole start step of 4 us.
     - The port is built in the cco. Not covered yet: the sequencer and the
       model's gate charging are not built.
   * - S2
     - A wake that cannot lock never declares loss of lock, so auto_recal
       never recovers it.
     - serious
     - A timeout from every loop closure. No lock within 8 us declares loss
       of lock.
     - Not covered yet. The lock detector is not built.
   * - S3
     - At ff, 125 C and 1.71 V band 0 at Vmid lies above 0.8 GHz although the
       range row passes at 0.5 V, so calibration rejects 0.8 GHz.
     - serious
     - Band 0 at Vmid must be at most 0.8 GHz and band 31 at Vmid at least
       1.2 GHz at every corner and both crossings.
     - bands rows search_low, search_high, search_low_hot and
       search_high_cold.
