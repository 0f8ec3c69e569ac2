.. ---------------------------------------------------------------------------
.. reset_pulse_resistor.rst   cold reset pulse, resistor-set reset edge
.. ---------------------------------------------------------------------------

Cold reset pulse, attempt 3: res_high_po resistor setting the reset edge
========================================================================

A res_high_po resistor set the edge that resets y, so that part of the
loop delay follows the resistor rather than the gates.
The pfdcp bench (schematic, nominal sample) gave 152.5 to 155.7 ps at ss
and -40 C and 102.3 ps at ff, both inside the 100 to 160 ps window, but ss
at 125 C rose to 177 ps, so the change was taken back.

The window of 100 to 160 ps is a ratio of 1.6, and the reset loop's gates
slow by 1.7 times from ff to ss at -40 C. A kit RC delay spreads about as
much as the gates over the corners. A reset delay that tracks the gates or
the resistors therefore cannot hold both ends, and the cold pulse stays at
175 to 179 ps with tt, ss and ff met.
