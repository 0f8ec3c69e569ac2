.. ---------------------------------------------------------------------------
.. reset_pulse_parallel.rst   cold reset pulse, two reset devices
.. ---------------------------------------------------------------------------

Cold reset pulse, attempt 2: standard and LVT reset devices in parallel
=======================================================================

A standard and an LVT PMOS reset y together, to temper the LVT device's
gain at ff. The pfdcp bench (schematic, nominal sample) gave 75 ps at ff,
90 ps at ss and 119 ps at ss and -40 C. Both ff and ss fell under the
100 ps floor, so the change was taken back.
