* ---------------------------------------------------------------------------
* outputs.spice   half-rate output buffer with its duty corrector
* ---------------------------------------------------------------------------

.subckt outputs VDD VSS en preset osc ib fout_p fout_n fdiv

* buffer and corrector
xbuf    VDD VSS en osc corr fout_p fout_n fdiv outbuf
xdcc    VDD VSS en preset fout_p fout_n ib corr dcc

* estimated wire loads
* The two outputs carry equal wire, because a difference in their loads is
* a skew between the phases that the corrector cannot see.
cw_p    fout_p VSS 10f
cw_n    fout_n VSS 10f
cw_corr corr   VSS 3f

.ends outputs
