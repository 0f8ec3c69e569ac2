* budget_outputs.spice   output path of two phases, for the budget tests

.subckt outbuf VDD VSS en in corr fout_p fout_n fdiv
XC_in a in sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XMp_res b a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMn_res b a foot VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 mult=1 m=1
XMn_res_en foot en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 m=1
XR_fb1 corr b VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XR_fb2 a corr VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC_corr corr VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XMp_x x b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XMn_x x b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMp_fdiv fdiv x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XMn_fdiv fdiv x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 m=1
XMp_s1 p1 x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XMn_s1 p1 x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 m=1
XMp_s2 p2 p1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 mult=1 m=1
XMn_s2 p2 p1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XMp_s3 n1 x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 mult=1 m=1
XMn_s3 n1 x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XMn_tg n2 VDD n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XMp_tg n2 VSS n1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 mult=1 m=1
XMp_cc1 n2 p2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMn_cc1 n2 p2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XMp_cc2 p2 n2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMn_cc2 p2 n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XMp_drv_p fout_p p2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 mult=1 m=1
XMn_drv_p fout_p p2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 mult=1 m=1
XMp_drv_n fout_n n2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 mult=1 m=1
XMn_drv_n fout_n n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 mult=1 m=1
.ends

.subckt dcc VDD VSS en preset fout_p fout_n ib corr
XMn_sw_p sp en fout_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XR_fp sp fp VSS sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
XC_fp fp VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XMn_sw_n sn en fout_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XR_fn sn fn VSS sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
XC_fn fn VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XMn_int_p ip fp tail VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 mult=1 m=1
XMn_int_n hold fn tail VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 mult=1 m=1
XMn_tail tail ib VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=1 m=1
XC_hold hold VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
XMp_out corr hold VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1 m=1
.ends

.subckt outputs VDD VSS en preset osc ib fout_p fout_n fdiv
xbuf    VDD VSS en osc corr fout_p fout_n fdiv outbuf
xdcc    VDD VSS en preset fout_p fout_n ib corr dcc
cw_p    fout_p VSS 10f
.ends outputs
