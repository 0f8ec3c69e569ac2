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

* outbuf input stage, the cco's load
* The outbuf is not drawn, and this configuration holds drawn cells only, so
* the input ramp, coupling capacitor, restorer and feedback network of its
* schematic stand here. The feedback switches are on, no correction current
* enters corr, and b drives only the first gate stage of the splitter.
xr_ramp     u     osc  0 sky130_fd_pr__res_high_po w=0.35 l=3
xc_ramp     u     0    sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_in       a     u    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmp_res     b     a    VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_res     b     a    0    0   sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn_fb      fb    VDD  b    0   sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_fb      fb    0    b    VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_fb1      corr  fb   0 sky130_fd_pr__res_high_po w=0.35 l=100
xr_fb2      a     corr 0 sky130_fd_pr__res_high_po w=0.35 l=50
xc_corr     corr  0    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmp_g       c     b    VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_g       c     b    0    0   sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.option method=trap
.control
set num_threads=1
tran 8p 45n 0 8p

* twenty periods of the cco's output once the ring has settled
let half = v(VDD)[0] / 2
meas tran span trig v(osc) val=$&half td=25n rise=1 targ v(osc) val=$&half td=25n rise=21
let fmax_ghz = 20 / span / 1e9
print fmax_ghz

* tap output swing over the settled cycles
meas tran osc_min min v(osc) from=25n to=45n
meas tran osc_max max v(osc) from=25n to=45n
.endc
.end
