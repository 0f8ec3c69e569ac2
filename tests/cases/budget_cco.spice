* cco devices as extraction and merging leave them, for the budget's grouping
.subckt other a b
Xm1 a b a b sky130_fd_pr__pfet_01v8_lvt w=4 l=2
.ends
.subckt cco VDD VSS en charge band4 band3 band2 band1 band0 ib_cco ifine out
Xm389 VDD ifine vs1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 as=0.58 l=2 w=4 mult=4 m=4
Xm403 vs1 ifine VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=4 mult=2 m=2
Xm430 VDD ifine vs2 VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=4 mult=6 m=6
XMp_src3 vs3 ifine VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
+ mult=6 m=6
Xm415 n1 n3 vs1 vs1 sky130_fd_pr__pfet_01v8 l=0.15 w=12
Xm404 vs2 n1 n2 vs2 sky130_fd_pr__pfet_01v8 l=0.15 w=12
Xm398 VDD ifine sumd VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=4 mult=10 m=10
Xm414 ifine r_ref sumd VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 mult=2 m=2
Xm399 r_b2 ngate x_b2 VSS sky130_fd_pr__nfet_01v8 l=4 w=2 mult=4 m=4
Xm402 r_b2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=4 m=4
Xm420 r_ref VSS VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=4 m=4
Xm409 n1 n3 tail1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6
C1 n1 VSS 2f
.ends
