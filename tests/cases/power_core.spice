** core cut down to two levels and a tie-high
.subckt ldo VDD VSS out
r1 VDD out 10k
.ends ldo

.subckt pump VDD VSS up dn out
r1 VDD out 20k
.ends pump

.subckt filter out VSS
c1 out VSS 1p
.ends filter

.subckt cell VDD VSS fin modin fo
r1 VDD fo 30k
.ends cell

.subckt path VDD VSS up dn out
xpump   VDD VSS up dn out
+       pump
xfilt   out VSS filter
cw_out  out VSS 4f
.ends path

.subckt core VDD VSS up dn fin out fo
* bias and path
xldo    VDD VSS bias ldo
xpath   VDD VSS up dn out path

* divider cell, modin tied high
xcell   VDD VSS fin VDD fo cell
cw_fo   fo  VSS 5f
.ends core
