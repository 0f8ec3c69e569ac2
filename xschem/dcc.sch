v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dcc.sch   duty corrector: sensed output averages integrated into corr
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=preset}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=fout_p}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=fout_n}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ib}
C {opin.sym} -600 -190 0 0 {name=p8 lab=corr}
T {----------------------------------------
CONTROL
----------------------------------------} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Mp_enb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {en complement} 50 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=Mn_enb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=VSS}
T {en complement} 350 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=Mp_prb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=preset}
C {lab_pin.sym} 620 -470 0 0 {name=l11 lab=preset_b}
C {lab_pin.sym} 620 -500 0 0 {name=l12 lab=VDD}
T {preset complement} 650 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=Mn_prb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l13 lab=preset_b}
C {lab_pin.sym} 880 -500 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 920 -470 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -500 0 0 {name=l16 lab=VSS}
T {preset complement} 950 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=Mp_dly L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1220 -470 0 0 {name=l19 lab=dly}
C {lab_pin.sym} 1220 -500 0 0 {name=l20 lab=VDD}
T {L = 8: run follows en by 100 to 260 ns} 1250 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=Mn_dly_clr L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=l21 lab=dly}
C {lab_pin.sym} 1480 -500 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1520 -470 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 -500 0 0 {name=l24 lab=VSS}
T {clears dly at once in standby} 1550 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -500 0 0 {name=C_dly W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -530 0 0 {name=l25 lab=dly}
C {lab_pin.sym} 1800 -470 0 0 {name=l26 lab=VSS}
T {with Mp_dly: the integrator waits for the outputs to wake} 1850 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=Mp_run_b L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2080 -500 0 0 {name=l28 lab=dly}
C {lab_pin.sym} 2120 -470 0 0 {name=l29 lab=run_b}
C {lab_pin.sym} 2120 -500 0 0 {name=l30 lab=VDD}
T {L = 0.5: low crowbar on the slow edge} 2150 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=Mn_run_b L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l31 lab=run_b}
C {lab_pin.sym} 2380 -500 0 0 {name=l32 lab=dly}
C {lab_pin.sym} 2420 -470 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2420 -500 0 0 {name=l34 lab=VSS}
T {L = 0.5: low crowbar on the slow edge} 2450 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=Mp_run L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2680 -500 0 0 {name=l36 lab=run_b}
C {lab_pin.sym} 2720 -470 0 0 {name=l37 lab=run}
C {lab_pin.sym} 2720 -500 0 0 {name=l38 lab=VDD}
T {integrator and sense enable} 2750 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mn_run L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l39 lab=run}
C {lab_pin.sym} -20 -300 0 0 {name=l40 lab=run_b}
C {lab_pin.sym} 20 -270 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l42 lab=VSS}
T {integrator and sense enable} 50 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mp_sen_en L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l44 lab=en}
C {lab_pin.sym} 320 -270 0 0 {name=l45 lab=sen_b}
C {lab_pin.sym} 320 -300 0 0 {name=l46 lab=VDD}
T {sense enable: opens with en, closes with run} 350 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mp_sen_run L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l48 lab=run}
C {lab_pin.sym} 620 -270 0 0 {name=l49 lab=sen_b}
C {lab_pin.sym} 620 -300 0 0 {name=l50 lab=VDD}
T {sense enable: opens with en, closes with run} 650 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mn_sen_en L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l51 lab=sen_s}
C {lab_pin.sym} 880 -300 0 0 {name=l52 lab=en}
C {lab_pin.sym} 920 -270 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 920 -300 0 0 {name=l54 lab=VSS}
T {sense enable: opens with en, closes with run} 950 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Mn_sen_run L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l55 lab=sen_b}
C {lab_pin.sym} 1180 -300 0 0 {name=l56 lab=run}
C {lab_pin.sym} 1220 -270 0 0 {name=l57 lab=sen_s}
C {lab_pin.sym} 1220 -300 0 0 {name=l58 lab=VSS}
T {sense enable: opens with en, closes with run} 1250 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mp_sen L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l60 lab=sen_b}
C {lab_pin.sym} 1520 -270 0 0 {name=l61 lab=sen}
C {lab_pin.sym} 1520 -300 0 0 {name=l62 lab=VDD}
T {sense enable} 1550 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mn_sen L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l63 lab=sen}
C {lab_pin.sym} 1780 -300 0 0 {name=l64 lab=sen_b}
C {lab_pin.sym} 1820 -270 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l66 lab=VSS}
T {sense enable} 1850 -350 0 0 0.15 0.15 {}
T {----------------------------------------
SENSE SWITCHES AND FILTER
----------------------------------------} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mn_sw_p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=sp}
C {lab_pin.sym} -20 500 0 0 {name=l68 lab=sen}
C {lab_pin.sym} 20 530 0 0 {name=l69 lab=fout_p}
C {lab_pin.sym} 20 500 0 0 {name=l70 lab=VSS}
T {opens the sense path in standby} 50 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mp_sw_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l71 lab=fout_p}
C {lab_pin.sym} 280 500 0 0 {name=l72 lab=sen_b}
C {lab_pin.sym} 320 530 0 0 {name=l73 lab=sp}
C {lab_pin.sym} 320 500 0 0 {name=l74 lab=VDD}
T {opens the sense path in standby} 350 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mn_sw_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 580 500 0 0 {name=l76 lab=sen}
C {lab_pin.sym} 620 530 0 0 {name=l77 lab=fout_n}
C {lab_pin.sym} 620 500 0 0 {name=l78 lab=VSS}
T {copy of the fout_p switch} 650 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=Mp_sw_n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l79 lab=fout_n}
C {lab_pin.sym} 880 500 0 0 {name=l80 lab=sen_b}
C {lab_pin.sym} 920 530 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 920 500 0 0 {name=l82 lab=VDD}
T {copy of the fout_p switch} 950 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R_fp W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 1200 530 0 0 {name=l84 lab=fp}
C {lab_pin.sym} 1180 500 0 0 {name=l85 lab=VSS}
T {with C_fp: 100 ns average of fout_p} 1250 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C_fp W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l86 lab=fp}
C {lab_pin.sym} 1500 530 0 0 {name=l87 lab=VSS}
T {with R_fp: 100 ns average of fout_p} 1550 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=R_fn W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=l88 lab=sn}
C {lab_pin.sym} 1800 530 0 0 {name=l89 lab=fn}
C {lab_pin.sym} 1780 500 0 0 {name=l90 lab=VSS}
T {copy of the fout_p filter} 1850 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=C_fn W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l91 lab=fn}
C {lab_pin.sym} 2100 530 0 0 {name=l92 lab=VSS}
T {copy of the fout_p filter} 2150 450 0 0 0.15 0.15 {}
T {----------------------------------------
BIAS
----------------------------------------} 0 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mn_ib L=2 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l93 lab=ib}
C {lab_pin.sym} -20 1300 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 20 1330 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=VSS}
T {5 units of 1 uA take ib} 50 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mn_gi_en L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l97 lab=gi1}
C {lab_pin.sym} 280 1300 0 0 {name=l98 lab=run}
C {lab_pin.sym} 320 1330 0 0 {name=l99 lab=ib}
C {lab_pin.sym} 320 1300 0 0 {name=l100 lab=VSS}
T {integrator tail gate: run and not preset} 350 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mn_gi_pr L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l101 lab=gi}
C {lab_pin.sym} 580 1300 0 0 {name=l102 lab=preset_b}
C {lab_pin.sym} 620 1330 0 0 {name=l103 lab=gi1}
C {lab_pin.sym} 620 1300 0 0 {name=l104 lab=VSS}
T {integrator tail gate: run and not preset} 650 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mn_gi_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l105 lab=gi}
C {lab_pin.sym} 880 1300 0 0 {name=l106 lab=run_b}
C {lab_pin.sym} 920 1330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=l108 lab=VSS}
T {integrator off in standby} 950 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mn_gi_pre L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l109 lab=gi}
C {lab_pin.sym} 1180 1300 0 0 {name=l110 lab=preset}
C {lab_pin.sym} 1220 1330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l112 lab=VSS}
T {integrator off during preset} 1250 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=Mn_gc_en L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l113 lab=gc}
C {lab_pin.sym} 1480 1300 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1520 1330 0 0 {name=l115 lab=ib}
C {lab_pin.sym} 1520 1300 0 0 {name=l116 lab=VSS}
T {output stage tail gate: en} 1550 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=Mn_gc_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l117 lab=gc}
C {lab_pin.sym} 1780 1300 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 1820 1330 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 1300 0 0 {name=l120 lab=VSS}
T {no corr current in standby} 1850 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=Mn_tail_i L=2 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l121 lab=ti}
C {lab_pin.sym} 2080 1300 0 0 {name=l122 lab=gi}
C {lab_pin.sym} 2120 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2120 1300 0 0 {name=l124 lab=VSS}
T {10 uA: slew of the integrator} 2150 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=Mn_tail_h L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l125 lab=sh}
C {lab_pin.sym} 2380 1300 0 0 {name=l126 lab=gc}
C {lab_pin.sym} 2420 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2420 1300 0 0 {name=l128 lab=VSS}
T {one unit under Mn_tail_m: corr sinks at mid} 2450 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1300 0 0 {name=Mn_tail_m L=2 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 0 {name=l129 lab=sm}
C {lab_pin.sym} 2680 1300 0 0 {name=l130 lab=gc}
C {lab_pin.sym} 2720 1330 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2720 1300 0 0 {name=l132 lab=VSS}
T {one unit over Mn_tail_h: corr sinks at mid} 2750 1250 0 0 0.15 0.15 {}
T {----------------------------------------
INTEGRATOR
----------------------------------------} 0 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=Mn_int_p L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l133 lab=om}
C {lab_pin.sym} -20 2100 0 0 {name=l134 lab=fp}
C {lab_pin.sym} 20 2130 0 0 {name=l135 lab=rsp}
C {lab_pin.sym} 20 2100 0 0 {name=l136 lab=VSS}
T {large area: offset under 0.2% duty} 50 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2100 0 0 {name=Mn_int_n L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l137 lab=oo}
C {lab_pin.sym} 280 2100 0 0 {name=l138 lab=fn}
C {lab_pin.sym} 320 2130 0 0 {name=l139 lab=rsn}
C {lab_pin.sym} 320 2100 0 0 {name=l140 lab=VSS}
T {large area: offset under 0.2% duty} 350 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=R_sp W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l141 lab=rsp}
C {lab_pin.sym} 600 2130 0 0 {name=l142 lab=ti}
C {lab_pin.sym} 580 2100 0 0 {name=l143 lab=VSS}
T {degeneration: gm about 35 uS} 650 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=R_sn W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2070 0 0 {name=l144 lab=rsn}
C {lab_pin.sym} 900 2130 0 0 {name=l145 lab=ti}
C {lab_pin.sym} 880 2100 0 0 {name=l146 lab=VSS}
T {degeneration: gm about 35 uS} 950 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=Mp_int_d L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1180 2100 0 0 {name=l148 lab=om}
C {lab_pin.sym} 1220 2130 0 0 {name=l149 lab=om}
C {lab_pin.sym} 1220 2100 0 0 {name=l150 lab=VDD}
T {long L: low gm against offset} 1250 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2100 0 0 {name=Mp_int_o L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1480 2100 0 0 {name=l152 lab=om}
C {lab_pin.sym} 1520 2130 0 0 {name=l153 lab=oo}
C {lab_pin.sym} 1520 2100 0 0 {name=l154 lab=VDD}
T {long L: low gm against offset} 1550 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=Mp_om_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1780 2100 0 0 {name=l156 lab=run}
C {lab_pin.sym} 1820 2130 0 0 {name=l157 lab=om}
C {lab_pin.sym} 1820 2100 0 0 {name=l158 lab=VDD}
T {shuts the mirror in standby} 1850 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=Mn_oo_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=l159 lab=oo}
C {lab_pin.sym} 2080 2100 0 0 {name=l160 lab=run_b}
C {lab_pin.sym} 2120 2130 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 2120 2100 0 0 {name=l162 lab=VSS}
T {oo low in standby: Mn_hold sees Vgs = 0} 2150 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=Mn_hold L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l163 lab=hold}
C {lab_pin.sym} 2380 2100 0 0 {name=l164 lab=run}
C {lab_pin.sym} 2420 2130 0 0 {name=l165 lab=oo}
C {lab_pin.sym} 2420 2100 0 0 {name=l166 lab=VSS}
T {hold switch; L = 1: pA off leakage at 125 C} 2450 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2100 0 0 {name=Mp_hold L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l167 lab=oo}
C {lab_pin.sym} 2680 2100 0 0 {name=l168 lab=run_b}
C {lab_pin.sym} 2720 2130 0 0 {name=l169 lab=hold}
C {lab_pin.sym} 2720 2100 0 0 {name=l170 lab=VDD}
T {hold switch; off with Vgs below -0.3 V} 2750 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2300 0 0 {name=C_hold W=30 L=30 MF=7 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l171 lab=hold}
C {lab_pin.sym} 0 2330 0 0 {name=l172 lab=VSS}
T {12.7 pF: time constant 0.2 to 0.6 us} 50 2250 0 0 0.15 0.15 {}
T {----------------------------------------
PRESET AND MID REFERENCE
----------------------------------------} 0 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 3100 0 0 {name=R_mid_top W=0.35 L=135 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3070 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 0 3130 0 0 {name=l174 lab=mid}
C {lab_pin.sym} -20 3100 0 0 {name=l175 lab=VSS}
T {mid, 0.55 of VDD: preset level and reference} 50 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 3100 0 0 {name=R_mid_bot W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3070 0 0 {name=l176 lab=mid}
C {lab_pin.sym} 300 3130 0 0 {name=l177 lab=mid_s}
C {lab_pin.sym} 280 3100 0 0 {name=l178 lab=VSS}
T {mid, 0.55 of VDD: preset level and reference} 350 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3100 0 0 {name=Mn_mid_en L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3070 0 0 {name=l179 lab=mid_s}
C {lab_pin.sym} 580 3100 0 0 {name=l180 lab=en}
C {lab_pin.sym} 620 3130 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 620 3100 0 0 {name=l182 lab=VSS}
T {no divider current in standby} 650 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3100 0 0 {name=Mn_pre L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3070 0 0 {name=l183 lab=hold}
C {lab_pin.sym} 880 3100 0 0 {name=l184 lab=preset}
C {lab_pin.sym} 920 3130 0 0 {name=l185 lab=mid}
C {lab_pin.sym} 920 3100 0 0 {name=l186 lab=VSS}
T {NMOS only: gate below both ends when off} 950 3050 0 0 0.15 0.15 {}
T {----------------------------------------
CORRECTION CURRENT
----------------------------------------} 0 3700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=Mn_cv_h L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l187 lab=cd}
C {lab_pin.sym} -20 3900 0 0 {name=l188 lab=hold}
C {lab_pin.sym} 20 3930 0 0 {name=l189 lab=sh}
C {lab_pin.sym} 20 3900 0 0 {name=l190 lab=VSS}
T {held voltage against mid} 50 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 3900 0 0 {name=Mn_cv_m L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3870 0 0 {name=l191 lab=corr}
C {lab_pin.sym} 280 3900 0 0 {name=l192 lab=mid}
C {lab_pin.sym} 320 3930 0 0 {name=l193 lab=sm}
C {lab_pin.sym} 320 3900 0 0 {name=l194 lab=VSS}
T {held voltage against mid} 350 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 3900 0 0 {name=R_deg W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3870 0 0 {name=l195 lab=sh}
C {lab_pin.sym} 600 3930 0 0 {name=l196 lab=sm}
C {lab_pin.sym} 580 3900 0 0 {name=l197 lab=VSS}
T {about 6 uS from hold to corr} 650 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3900 0 0 {name=Mp_cv_d L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 3870 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 880 3900 0 0 {name=l199 lab=cd}
C {lab_pin.sym} 920 3930 0 0 {name=l200 lab=cd}
C {lab_pin.sym} 920 3900 0 0 {name=l201 lab=VDD}
T {mirror: corr sources or sinks} 950 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3900 0 0 {name=Mp_cv_o L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1180 3900 0 0 {name=l203 lab=cd}
C {lab_pin.sym} 1220 3930 0 0 {name=l204 lab=corr}
C {lab_pin.sym} 1220 3900 0 0 {name=l205 lab=VDD}
T {mirror: corr sources or sinks} 1250 3850 0 0 0.15 0.15 {}
