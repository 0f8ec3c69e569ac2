.. ---------------------------------------------------------------------------
.. reset_pulse_lvt.rst   cold reset pulse, LVT reset device
.. ---------------------------------------------------------------------------

Cold reset pulse, attempt 1: LVT reset device
=============================================

The PMOS that resets y in each detector flip-flop was made a
pfet_01v8_lvt of the same size, so that the reset loop speeds up most where
the threshold is highest. The pfdcp bench (schematic, nominal sample) gave
a reset pulse of 78 ps at ff, 118 ps at ss and 120 ps at ss and -40 C. The
cold pulse met its 160 ps bound, but ff fell under the 100 ps floor, so
the change was taken back.
