* ---------------------------------------------------------------------------
* outputs_nets.spice   two-level netlist for the bench's net lists
* ---------------------------------------------------------------------------
.subckt leaf VDD VSS in out
XM1 out in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 out in mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XR1 mid VDD VSS sky130_fd_pr__res_high_po W=0.35 L=10
XC1 hold VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
Cw1 hold out 2f
.ends

.subckt pair VDD VSS in out
xa VDD VSS in link leaf
xb VDD VSS link out leaf
cw link VSS 3f
.ends

.subckt broken VDD VSS in
xa VDD VSS in missing
.ends
