* ----------------------------------------------------------------------------
* mmd.spice   multi-modulus divider, N = 16 to 24
* ----------------------------------------------------------------------------

.subckt mmd VDD VSS en fin nsel3 nsel2 nsel1 nsel0 divclk

* ---- cell chain, fastest first ----------------------------------------------
* divclk is the last cell's output rather than mod1, so it has even duty at
* N = 16 and the logic can count both edges. The first cell makes no modulus
* output, so mod1 stays low.
*
* While en is low every cell is preset so that the first rising divclk edge
* comes N cycles of fin after release. The last cell presets high because its
* modin is tied high, so divclk rests high while the divider is held.
X1  VDD VSS en fin  nsel0 mod2 fo1    mod1 div23_first
X2  VDD VSS en fo1  nsel1 mod3 fo2    mod2 div23
X3  VDD VSS en fo2  nsel2 mod4 fo3    mod3 div23
X4  VDD VSS en fo3  nsel3 VDD  divclk mod4 div23

* ---- estimated wire loads ---------------------------------------------------
* Ideal capacitors stand for routing between cells until layout exists.
Cw1  fo1   VSS  4f
Cw2  fo2   VSS  4f
Cw3  fo3   VSS  4f
Cw4  mod2  VSS  3f
Cw5  mod3  VSS  3f
Cw6  mod4  VSS  3f

.ends mmd
