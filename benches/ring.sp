ring: drawn oscillator alone, band 31 at the fine current of vctrl = 1.2 V
* ---------------------------------------------------------------------------
* ring.sp   top band of the cco alone, from bench currents
* ---------------------------------------------------------------------------
* The reference and fine currents are the bias block's ib_cco and the gm's
* sink at vctrl = 1.2 V, read from their operating point at tt (20.4 and
* 29.2 uA), and are held at those values at every corner, so the figure
* follows the ring and the DAC alone.
*
* The DAC gate starts charged, from the operating point, and charge stays
* high so the gate sits on its diode; en low at that point holds the ring,
* and its rising edge starts it.

* supplies and codes
vdd     VDD    0 {vdd}
ven     en     0 pwl(0 0 1n 0 1.1n {vdd})
vcharge charge 0 {vdd}
vband4  band4  0 {vdd}
vband3  band3  0 {vdd}
vband2  band2  0 {vdd}
vband1  band1  0 {vdd}
vband0  band0  0 {vdd}

* bench currents
iref    VDD    ib_cco 20.4u
ifine   ifine  0      29.2u

* oscillator
xcco    VDD 0 en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco

* outbuf's input stage as drawn in its schematic, the cco's load
* The outbuf itself is not drawn, and this configuration holds drawn cells
* only, so its coupling capacitor, bias network and first slicer stand here.
* The wake clamp on u is held open, because the bench reads the ring long
* after the outbuf's wake.
xc_in   u     osc  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xr_ramp x     u    0 sky130_fd_pr__res_high_po w=0.35 l=10
xc_ramp x     0    sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xr_bias u     r    0 sky130_fd_pr__res_high_po w=0.35 l=38
xmp_rep r     r    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_rep r     r    rs 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn_en  rs    en   0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_off r     en   VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cl  u     VDD  r VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_rep  r     0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmp1    a     x    VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1    a     x    0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_mid  x2    a    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_mid  x2    r    0 sky130_fd_pr__res_high_po w=0.35 l=38

.option method=trap
.control
set num_threads=1
tran 8p 45n 0 8p

* twenty periods of the cco's output once the ring has settled
let half = v(VDD)[0] / 2
meas tran span trig v(osc) val=$&half td=25n rise=1 targ v(osc) val=$&half td=25n rise=21
let fmax_ghz = 20 / span / 1e9
print fmax_ghz
.endc
.end
