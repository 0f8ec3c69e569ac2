** oscillator netlist cut down to its input side, one stage and one DAC bit
.subckt bias VDD VSS ib_cco ib_gm ib_buf
XMp_out ib_cco gate VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
.ends bias

.subckt cco VDD VSS en charge band4 band3 band2 band1 band0 ib_cco ifine out
*.PININFO VDD:B VSS:B en:I charge:I ifine:B out:O
XMp_sum sumd ifine VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=12 m=12
XMp_sumc ifine r_ref sumd VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=12 m=12
XMp_src1 vs1 ifine VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 mult=6 m=6
XMp_inv1 n1 n3 vs1 vs1 sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 mult=1 m=1
XMn_inv1 n1 n3 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 mult=1 m=1
XMn_en1 tail1 en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XMn_vs1 VSS vs1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 mult=1 m=1
Cw1 n1 VSS 7f m=1
Cw4 ifine VSS 5f m=1
XMp_buf1 ob ifine VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 mult=4 m=4
XMn_buf1 ob n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=1 m=1
XMp_dec VDD ifine VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1 m=1
XMn_ref ib_cco ib_cco r_ref VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=4 m=4
XR_deg_ref VSS r_ref VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XR_filt ngate ib_cco VSS sky130_fd_pr__res_high_po W=0.35 L=215 mult=1 m=1
XMn_charge ib_cco charge ngate VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XC_filt ngate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
XMn_sw_b0 ifine band0 x_b0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XMn_dump_b0 VDD band0_b x_b0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XMn_unit_b0 x_b0 ngate r_b0 VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1
XR_deg_b0 VSS r_b0 VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XMp_inv_b0 band0_b band0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMn_inv_b0 band0_b band0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
.ends
