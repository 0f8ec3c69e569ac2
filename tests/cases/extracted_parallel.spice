* extracted_parallel.spice   small extraction with parallel fingers
.subckt pair VDD VSS in out bias
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=2 l=0.5
X1 VSS in out VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=0.5
X2 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=2 l=0.5
X3 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.29 ps=2.58 w=2 l=0.5
X4 out bias VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=1
X5 bias VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
X6 bias VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
Cw0 out VSS 1.5e-15
Cw1 in out 2.5e-16
.ends pair
