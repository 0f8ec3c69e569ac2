* ---------------------------------------------------------------------------
* pll_core.spice   analog core of the transmit clock PLL
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Control path
* ---------------------------------------------------------------------------
.subckt pll_path VDD VSS en run ref trim4 trim3 trim2 trim1 trim0
+ preset psel1 psel0 divclk ib_gm ib_buf ifine vctrl

* detector and pump
xpfd    VDD VSS run ref divclk up upb dn dnb pfd
xcp     VDD VSS en up upb dn dnb trim4 trim3 trim2 trim1 trim0 preset psel1 psel0
+       ib_buf vctrl vc1 cp
xlpf    vctrl vc1 VSS lpf

* transconductor
xgm     VDD VSS en vctrl ib_gm ifine gm

* estimated wire loads
cw_up   up     VSS 4f
cw_dn   dn     VSS 4f
cw_upb  upb    VSS 4f
cw_dnb  dnb    VSS 4f
cw_vc   vctrl  VSS 10f
cw_div  divclk VSS 5f

.ends pll_path

* The settling run of the loop bench closes this subcircuit around a fitted
* oscillator and divider. That run comes after the start step, so the fast
* charge path is held off and ready is left open. It has no output path, so
* ib_dcc is left open too. The core shares pll_path with it, and so every
* wire load in it.
.subckt pll_control VDD VSS en run ref trim4 trim3 trim2 trim1 trim0
+ preset psel1 psel0 divclk ib_cco ifine vctrl

xbias   VDD VSS ib_cco ib_gm ib_buf ib_dcc VSS ready bias
xpath   VDD VSS en run ref trim4 trim3 trim2 trim1 trim0 preset psel1 psel0
+       divclk ib_gm ib_buf ifine vctrl pll_path

.ends pll_control

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* en starts the bias-fed blocks. run releases the divider and the detector,
* which the sequencer raises on a reference edge.
.subckt pll_core VDD VSS en run ref charge band4 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 nsel3 nsel2 nsel1 nsel0 preset psel1 psel0
+ fout_p fout_n divclk vctrl ready

* bias, with the fast charge of the DAC gate while charge is held
xbias   VDD VSS ib_cco ib_gm ib_buf ib_dcc charge ready bias
xpath   VDD VSS en run ref trim4 trim3 trim2 trim1 trim0 preset psel1 psel0
+       divclk ib_gm ib_buf ifine vctrl pll_path

* oscillator
xcco    VDD VSS en charge band4 band3 band2 band1 band0 ib_cco ifine osc cco

* output path
* The corrector is preset to mid while charge holds the cold start, so a
* correction retained through standby is kept on a wake.
xout    VDD VSS en charge osc ib_dcc fout_p fout_n fdiv outputs

* feedback divider
xmmd    VDD VSS run fdiv nsel3 nsel2 nsel1 nsel0 divclk mmd

* estimated wire loads
cw_if   ifine  VSS 8f
cw_osc  osc    VSS 5f
cw_fdiv fdiv   VSS 5f
cw_rdy  ready  VSS 5f

.ends pll_core
