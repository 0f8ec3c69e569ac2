* ---------------------------------------------------------------------------
* outputs_load.spice   output path's input as the cco's load
* ---------------------------------------------------------------------------
* This stands for the outbuf's input network and the dcc's input diode in
* benches that read only the oscillator's frequency. The cco drives its out
* from a small tap on ring node n1 into this network, and the outbuf past
* its first gate moves no frequency while it costs about half of a run's
* CPU. Sizes follow the outbuf and dcc
* schematics and must be kept with them. The feedback switches are on and
* no correction current enters corr. out is the splitter's first gate, a
* restored copy of in: at low bands the cco's out can stay under half the
* supply for tens of ns, which the coupled restorer passes as the outbuf
* does. Benches that read fout_p, fout_n or fdiv take spice/outputs.spice.

.subckt outputs_load VDD VSS in ib out

* ramp, coupling and restorer
xr_ramp  u     in    VSS sky130_fd_pr__res_high_po w=0.35 l=3
xc_ramp  u     VSS       sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_in    a     u         sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmp_res  b     a     VDD VDD sky130_fd_pr__pfet_01v8     l=0.15 w=2   ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmn_res  b     a     VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.7 ad=0.203  as=0.203  pd=1.98 ps=1.98 nrd=0.414 nrs=0.414

* feedback network
xmn_fb   fb    VDD   b   VSS sky130_fd_pr__nfet_01v8     l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmp_fb   fb    VSS   b   VDD sky130_fd_pr__pfet_01v8     l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xr_fb1   corr  fb    VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr_fb2   a     corr  VSS sky130_fd_pr__res_high_po w=0.35 l=50
xc_corr  corr  VSS       sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* splitter's first gate
xmp_g    out   b     VDD VDD sky130_fd_pr__pfet_01v8     l=0.15 w=3   ad=0.87   as=0.87   pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xmn_g    out   b     VSS VSS sky130_fd_pr__nfet_01v8     l=0.15 w=1.5 ad=0.435  as=0.435  pd=3.58 ps=3.58 nrd=0.193 nrs=0.193

* dcc input diode, Mn_ib
xmn_ib   ib    ib    VSS VSS sky130_fd_pr__nfet_01v8     l=2    w=2   ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=5 m=5

.ends outputs_load
