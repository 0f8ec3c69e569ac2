* ----------------------------------------------------------------------------
* behavioural.spice   behavioural stand-ins for the loop leaves
* ----------------------------------------------------------------------------

* ---- shared functions -------------------------------------------------------
* logic(v, s) is a smooth 0..1 decision on a CMOS level v against supply s.
* The supply is floored at 0.1 V to avoid a division by zero in the first
* operating-point iteration, where every node starts at 0 V.
.func rail(s)     {max(s, 0.1)}
.func logic(v, s) {0.5 * (1 + tanh(40 * (v / rail(s) - 0.5)))}
.func sense(v, s) {tanh(v / s)}

.model beh_adc  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model beh_dac  dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+                          t_rise=20p t_fall=20p)
.model beh_one  d_pullup(load=1f)
.model beh_inv  d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model beh_and  d_and(rise_delay=10p fall_delay=10p input_load=1f)
.model beh_or   d_or(rise_delay=10p fall_delay=10p input_load=1f)
.model beh_dff  d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+                     rise_delay=10p fall_delay=10p data_load=1f clk_load=1f
+                     set_load=1f reset_load=1f)


* ---- bias -------------------------------------------------------------------
.subckt beh_bias VDD VSS ib_cco ib_gm ib_buf ib_dcc
Bcco VDD ib_cco I = 20u * sense(V(VDD, ib_cco), 0.2)
Bgm  VDD ib_gm  I = 20u * sense(V(VDD, ib_gm),  0.2)
Bbuf VDD ib_buf I = 20u * sense(V(VDD, ib_buf), 0.2)
Bdcc VDD ib_dcc I = 5u * sense(V(VDD, ib_dcc), 0.2)
.ends beh_bias


* ---- oscillator -------------------------------------------------------------
* Frequency is funit x ((12 + band) x ib_cco / 20 uA + ifine / 5 uA).
.subckt beh_cco VDD VSS en charge band4 band3 band2 band1 band0 ib_cco ifine out
+ funit=34e6 fcenter=1e9

* bias input
Vbias  ib_cco bias_diode 0
Rbias  bias_diode VSS 30k

* band DAC reference and gate filter
Bref   reference VSS V = I(Vbias) / 20u
Rgate  reference gate 200k
Bshort reference gate I = V(reference, gate) / 1k * logic(V(charge, VSS), V(VDD, VSS))
Cgate  gate VSS 40p

* summing node
Vfine  VDD ifine 0.7

* control
Benable enable VSS V = logic(V(en, VSS), V(VDD, VSS))
Bcode   code VSS V = 16 * logic(V(band4, VSS), V(VDD, VSS)) + 8 * logic(V(band3, VSS), V(VDD, VSS))
+                  + 4 * logic(V(band2, VSS), V(VDD, VSS)) + 2 * logic(V(band1, VSS), V(VDD, VSS))
+                  + logic(V(band0, VSS), V(VDD, VSS))
Bfreq   freq VSS V = {funit} * 1e-9 * ((12 + V(code, VSS)) * V(gate, VSS) + max(I(Vfine), 0) / 5u)

* excess phase
* Phase is integrated against fcenter, in cycles, so the node stays within a
* few cycles of zero near lock and keeps its precision over long runs. The
* source is held off during the operating point, where the node has no other
* DC path than the leak.
Bphase VSS phase I = 1m * V(enable, VSS) * (V(freq, VSS) - {fcenter} * 1e-9) * (time > 0)
Cphase phase VSS 1p
Rphase phase VSS 1T

* output
Bwave  wave VSS V = V(VDD, VSS) * V(enable, VSS)
+                 * 0.5 * (1 + tanh(20 * sin(2 * pi * ({fcenter} * time + V(phase, VSS)))))
Rout   wave out 1k
.ends beh_cco


* ---- transconductor ---------------------------------------------------------
.subckt beh_gm VDD VSS en vctrl ib_gm ifine
Vbias  ib_gm bias_diode 0
Rbias  bias_diode VSS 30k
Bfine  ifine VSS I = logic(V(en, VSS), V(VDD, VSS)) * I(Vbias) / 20u
+                 * min(17.5u, max(0, 25u * (V(vctrl, VSS) - 0.5)))
+                 * sense(V(ifine, VSS), 0.1)
.ends beh_gm


* ---- charge pump ------------------------------------------------------------
* The unit current follows the supply, as the ladder tap does.
.subckt beh_cp VDD VSS en up upb dn dnb trim4 trim3 trim2 trim1 trim0 preset
+ psel1 psel0 ib_buf vctrl vc1 rpreset=500

* bias input
Vbias  ib_buf bias_diode 0
Rbias  bias_diode VSS 30k

* pump current
Bcode  code VSS V = 16 * logic(V(trim4, VSS), V(VDD, VSS)) + 8 * logic(V(trim3, VSS), V(VDD, VSS))
+                 + 4 * logic(V(trim2, VSS), V(VDD, VSS)) + 2 * logic(V(trim1, VSS), V(VDD, VSS))
+                 + logic(V(trim0, VSS), V(VDD, VSS))
Bunit  unit VSS V = logic(V(en, VSS), V(VDD, VSS)) * (V(code, VSS) + 4) * 5 * V(VDD, VSS) / 1.8

* steering
Bup    steer_up VSS V = 0.5 * (1 + tanh(5 * V(up, upb) / rail(V(VDD, VSS))))
Bdn    steer_dn VSS V = 0.5 * (1 + tanh(5 * V(dn, dnb) / rail(V(VDD, VSS))))
Bpump  VSS vctrl I = 1u * V(unit, VSS) * (V(steer_up, VSS) * sense(V(VDD, vctrl), 0.1)
+                                       - V(steer_dn, VSS) * sense(V(vctrl, VSS), 0.1))

* preset levels
Bselect level VSS V = V(VDD, VSS) / 1.8 * (0.85
+       + 0.30 * logic(V(psel1, VSS), V(VDD, VSS)) * (1 - logic(V(psel0, VSS), V(VDD, VSS)))
+       - 0.30 * logic(V(psel0, VSS), V(VDD, VSS)) * (1 - logic(V(psel1, VSS), V(VDD, VSS))))
Bhold  vctrl VSS I = logic(V(preset, VSS), V(VDD, VSS)) * V(vctrl, level) / {rpreset}
Bhold1 vc1   VSS I = logic(V(preset, VSS), V(VDD, VSS)) * V(vc1, level) / {rpreset}

* filter leak
* The leaks keep vctrl and vc1 defined in the first operating-point iteration,
* before the hold is on. At 1 TOhm they shift the locked phase by under 1 fs.
Rleak  vctrl VSS 1T
Rleak1 vc1   VSS 1T
.ends beh_cp


* ---- loop filter ------------------------------------------------------------
.subckt beh_lpf vctrl vc1 VSS
R1  vctrl vc1 26.5k
C1  vc1   VSS 14.5p
C2  vctrl VSS 0.29p
.ends beh_lpf


* ---- phase-frequency detector -----------------------------------------------
* The AND delay of 110 ps plus the OR and flip-flop reset delays gives a
* 130 ps reset pulse.
.subckt beh_pfd VDD VSS en ref div up upb dn dnb
Cref   ref VSS 5f
Cdiv   div VSS 5f

* input bridges
Bref   ref_level 0 V = V(ref, VSS) / rail(V(VDD, VSS))
Bdiv   div_level 0 V = V(div, VSS) / rail(V(VDD, VSS))
Ben    en_level  0 V = V(en, VSS) / rail(V(VDD, VSS))
Ain    [ref_level div_level en_level] [ref_d div_d en_d] beh_adc

* flip-flops and reset
Aone   one beh_one
Aup    one ref_d NULL reset up_q   up_qb beh_dff
Adn    one div_d NULL reset dn_q   dn_qb beh_dff
Aboth  [up_q dn_q] both   and_reset
Aoff   en_d  off beh_inv
Areset [both off] reset beh_or
.model and_reset d_and(rise_delay=110p fall_delay=110p input_load=1f)

* output bridges
Aout   [up_q up_qb dn_q dn_qb] [up_a upb_a dn_a dnb_a] beh_dac
Bup    up  VSS V = V(up_a)  * V(VDD, VSS)
Bupb   upb VSS V = V(upb_a) * V(VDD, VSS)
Bdn    dn  VSS V = V(dn_a)  * V(VDD, VSS)
Bdnb   dnb VSS V = V(dnb_a) * V(VDD, VSS)
.ends beh_pfd


* ---- multi-modulus divider --------------------------------------------------
* One divider runs per modulus and nsel picks one of them, because d_fdiv
* takes its ratio from the model only. nsel above 8 gives no output.
.subckt beh_mmd VDD VSS en fin nsel3 nsel2 nsel1 nsel0 divclk
Cfin   fin VSS 10f

* input bridges
Bfin   fin_level   0 V = V(fin, VSS)   / rail(V(VDD, VSS))
Ben    en_level    0 V = V(en, VSS)    / rail(V(VDD, VSS))
Bsel3  sel3_level  0 V = V(nsel3, VSS) / rail(V(VDD, VSS))
Bsel2  sel2_level  0 V = V(nsel2, VSS) / rail(V(VDD, VSS))
Bsel1  sel1_level  0 V = V(nsel1, VSS) / rail(V(VDD, VSS))
Bsel0  sel0_level  0 V = V(nsel0, VSS) / rail(V(VDD, VSS))
Ain    [fin_level en_level sel3_level sel2_level sel1_level sel0_level]
+      [fin_d en_d s3 s2 s1 s0] beh_adc
Anot3  s3 n3 beh_inv
Anot2  s2 n2 beh_inv
Anot1  s1 n1 beh_inv
Anot0  s0 n0 beh_inv

* dividers
Adiv16 fin_d out16 divide16
Adiv17 fin_d out17 divide17
Adiv18 fin_d out18 divide18
Adiv19 fin_d out19 divide19
Adiv20 fin_d out20 divide20
Adiv21 fin_d out21 divide21
Adiv22 fin_d out22 divide22
Adiv23 fin_d out23 divide23
Adiv24 fin_d out24 divide24
.model divide16 d_fdiv(div_factor=16 high_cycles=8  i_count=0 rise_delay=10p fall_delay=10p)
.model divide17 d_fdiv(div_factor=17 high_cycles=8  i_count=0 rise_delay=10p fall_delay=10p)
.model divide18 d_fdiv(div_factor=18 high_cycles=9  i_count=0 rise_delay=10p fall_delay=10p)
.model divide19 d_fdiv(div_factor=19 high_cycles=9  i_count=0 rise_delay=10p fall_delay=10p)
.model divide20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=10p fall_delay=10p)
.model divide21 d_fdiv(div_factor=21 high_cycles=10 i_count=0 rise_delay=10p fall_delay=10p)
.model divide22 d_fdiv(div_factor=22 high_cycles=11 i_count=0 rise_delay=10p fall_delay=10p)
.model divide23 d_fdiv(div_factor=23 high_cycles=11 i_count=0 rise_delay=10p fall_delay=10p)
.model divide24 d_fdiv(div_factor=24 high_cycles=12 i_count=0 rise_delay=10p fall_delay=10p)

* modulus select
Apick16 [en_d n3 n2 n1 n0 out16] pick16 beh_and
Apick17 [en_d n3 n2 n1 s0 out17] pick17 beh_and
Apick18 [en_d n3 n2 s1 n0 out18] pick18 beh_and
Apick19 [en_d n3 n2 s1 s0 out19] pick19 beh_and
Apick20 [en_d n3 s2 n1 n0 out20] pick20 beh_and
Apick21 [en_d n3 s2 n1 s0 out21] pick21 beh_and
Apick22 [en_d n3 s2 s1 n0 out22] pick22 beh_and
Apick23 [en_d n3 s2 s1 s0 out23] pick23 beh_and
Apick24 [en_d s3 n2 n1 n0 out24] pick24 beh_and
Amerge  [pick16 pick17 pick18 pick19 pick20 pick21 pick22 pick23 pick24] merged beh_or

* output bridge
Aout   [merged] [divclk_a] beh_dac
Bout   divclk VSS V = V(divclk_a) * V(VDD, VSS)
.ends beh_mmd


* ---- output buffer and duty corrector ---------------------------------------
* The buffer slices at mid-supply whatever corr carries, so the corrector
* stand-in only loads its pins.
.subckt beh_outbuf VDD VSS en in corr fout_p fout_n fdiv
Cin    in VSS 10f
Bslice sliced VSS V = V(VDD, VSS) * logic(V(in, VSS), V(VDD, VSS))
Bneg   sliced_n VSS V = V(VDD, VSS) - V(sliced, VSS)
Rfoutp sliced fout_p 250
Rfoutn sliced_n fout_n 250
Rfdiv  sliced fdiv 250
.ends beh_outbuf

.subckt beh_dcc VDD VSS en preset fout_p fout_n ib corr
Rib    ib VSS 30k
Cp     fout_p VSS 2f
Cn     fout_n VSS 2f
.ends beh_dcc
