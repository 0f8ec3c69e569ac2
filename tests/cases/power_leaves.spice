** leaf ports of the core, bodies left out
.subckt bias VDD VSS ib_cco ib_gm ib_buf ib_dcc charge ready
.ends bias
.subckt cco VDD VSS en charge band4 band3 band2 band1 band0 ib_cco ifine out
.ends cco
.subckt gm VDD VSS en vctrl ib_gm ifine
.ends gm
.subckt cp VDD VSS en up upb dn dnb trim4 trim3 trim2 trim1 trim0 preset psel1 psel0 ib_buf vctrl vc1
.ends cp
.subckt lpf vctrl vc1 VSS
.ends lpf
.subckt pfd VDD VSS en ref div up upb dn dnb
.ends pfd
.subckt div23_first VDD VSS en fin p modin fo modout
.ends div23_first
.subckt div23 VDD VSS en fin p modin fo modout
.ends div23
.subckt outbuf VDD VSS en in corr fout_p fout_n fdiv
.ends outbuf
.subckt dcc VDD VSS en preset fout_p fout_n ib corr
.ends dcc
