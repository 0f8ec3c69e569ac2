v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   cascoded beta multiplier with corrected oscillator reference
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ib_cco}
C {opin.sym} -600 -310 0 0 {name=p4 lab=ib_gm}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ib_buf}
C {opin.sym} -600 -265 0 0 {name=p8 lab=ib_dcc}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=charge}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ready}
T {----------------------------------------
BETA MULTIPLIER AND CASCODE BIAS
----------------------------------------} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=Mp_b1 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 lab=pa1}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {L=2: matched mirror} 50 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=Mp_b2 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l5 lab=pa2}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 -530 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=VDD}
T {L=2: matched mirror} 350 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=Mp_ncas L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l9 lab=ncas}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 620 -530 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l12 lab=VDD}
T {quarter copy feeds ncas} 650 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mp_b1c L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l13 lab=ng}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 20 -330 0 0 {name=l15 lab=pa1}
C {lab_pin.sym} 20 -300 0 0 {name=l16 lab=VDD}
T {cascode: supply rejection} 50 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=Mp_b2c L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 320 -330 0 0 {name=l19 lab=pa2}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=VDD}
T {cascode: supply rejection} 350 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Mn_ncas L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=ncas}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=VSS}
T {low W/L: sets Mn_b1 drain near 2 Vdsat} 650 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mn_b1c L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=ng}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 20 -70 0 0 {name=l27 lab=na1}
C {lab_pin.sym} 20 -100 0 0 {name=l28 lab=VSS}
T {cascode: supply rejection} 50 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=Mn_b2c L=0.5 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=na2}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=VSS}
T {cascode: supply rejection} 350 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Mn_pcas L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=pcas}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=VSS}
T {quarter copy feeds pcas} 650 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mn_b1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l37 lab=na1}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l40 lab=VSS}
T {W/L=4 sets 20 uA with R_beta} 50 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mn_b2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l41 lab=na2}
C {lab_pin.sym} 280 100 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 320 130 0 0 {name=l43 lab=rs}
C {lab_pin.sym} 320 100 0 0 {name=l44 lab=VSS}
T {4x Mn_b1} 350 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=Mp_pcas L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l45 lab=pcas}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 620 70 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 100 0 0 {name=l48 lab=VDD}
T {low W/L: sets the mirror drains near 2 Vdsat} 650 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R_beta W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l49 lab=rs}
C {lab_pin.sym} 0 330 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l51 lab=VSS}
T {sets 20 uA} 50 250 0 0 0.15 0.15 {}
T {----------------------------------------
START-UP
----------------------------------------} 0 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mp_st_pull L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l52 lab=st}
C {lab_pin.sym} -20 800 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l55 lab=VDD}
T {L=6: about 1 uA, model bin valid at every corner} 50 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mn_st_sense L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l56 lab=st}
C {lab_pin.sym} 280 800 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 320 830 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l59 lab=VSS}
T {pulls st low once running} 350 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mn_st_kick L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 580 800 0 0 {name=l61 lab=st}
C {lab_pin.sym} 620 830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l63 lab=VSS}
T {pulls pg low to start} 650 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mn_st_cas L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l64 lab=pcas}
C {lab_pin.sym} 880 800 0 0 {name=l65 lab=st}
C {lab_pin.sym} 920 830 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l67 lab=VSS}
T {opens the PMOS cascodes to start} 950 750 0 0 0.15 0.15 {}
T {----------------------------------------
VGS OVER R BRANCH
----------------------------------------} 0 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=Mp_c_feed L=4 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l68 lab=cy}
C {lab_pin.sym} -20 1300 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 20 1270 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l71 lab=VDD}
T {L=4: beta copy with less Vsd error} 50 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=Mp_c_diode L=2 W=96 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l72 lab=pc}
C {lab_pin.sym} 280 1300 0 0 {name=l73 lab=pc}
C {lab_pin.sym} 320 1270 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 320 1300 0 0 {name=l75 lab=VDD}
T {wide: low Vsat for the output pair} 350 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=Mn_c_vgs L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l76 lab=cy}
C {lab_pin.sym} -20 1500 0 0 {name=l77 lab=cx}
C {lab_pin.sym} 20 1530 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l79 lab=VSS}
T {LVT: stack fits 1.71 V at ss, -40 C} 50 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=Mn_c_fol L=1 W=96 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l80 lab=pc}
C {lab_pin.sym} 280 1500 0 0 {name=l81 lab=cy}
C {lab_pin.sym} 320 1530 0 0 {name=l82 lab=cx}
C {lab_pin.sym} 320 1500 0 0 {name=l83 lab=VSS}
T {wide LVT follower: Mp_c_feed stays saturated} 350 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C_comp W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l84 lab=cy}
C {lab_pin.sym} 600 1530 0 0 {name=l85 lab=VSS}
T {about 0.5 pF: loop stability} 650 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=R_ctat W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l86 lab=cx}
C {lab_pin.sym} 0 1730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} -20 1700 0 0 {name=l88 lab=VSS}
T {Vgs over R: falls with temperature} 50 1650 0 0 0.15 0.15 {}
T {----------------------------------------
OUTPUTS
----------------------------------------} 0 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=Mp_o_gm L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l89 lab=og}
C {lab_pin.sym} -20 2200 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 20 2170 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 20 2200 0 0 {name=l92 lab=VDD}
T {20 uA, beta copy} 50 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2200 0 0 {name=Mp_o_buf L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2230 0 0 {name=l93 lab=ob}
C {lab_pin.sym} 280 2200 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 320 2170 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 320 2200 0 0 {name=l96 lab=VDD}
T {20 uA, beta copy} 350 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2200 0 0 {name=Mp_o_cco_beta L=2 W=2.12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l97 lab=beta_a}
C {lab_pin.sym} 580 2200 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 620 2170 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 620 2200 0 0 {name=l100 lab=VDD}
T {rising share, folded into pc} 650 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2200 0 0 {name=Mp_o_cco_vgs L=2 W=90.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2230 0 0 {name=l101 lab=oc}
C {lab_pin.sym} 880 2200 0 0 {name=l102 lab=pc}
C {lab_pin.sym} 920 2170 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 920 2200 0 0 {name=l104 lab=VDD}
T {ib_cco: Vgs over R and the folded beta share} 950 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=Mp_o_dcc L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l362 lab=od}
C {lab_pin.sym} 1180 2200 0 0 {name=l363 lab=pg}
C {lab_pin.sym} 1220 2170 0 0 {name=l364 lab=VDD}
C {lab_pin.sym} 1220 2200 0 0 {name=l365 lab=VDD}
T {5 uA, quarter beta copy} 1250 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=Mp_o_gmc L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l105 lab=ib_gm}
C {lab_pin.sym} -20 2400 0 0 {name=l106 lab=pcas}
C {lab_pin.sym} 20 2370 0 0 {name=l107 lab=og}
C {lab_pin.sym} 20 2400 0 0 {name=l108 lab=VDD}
T {cascode: supply rejection} 50 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2400 0 0 {name=Mp_o_bufc L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2430 0 0 {name=l109 lab=ib_buf}
C {lab_pin.sym} 280 2400 0 0 {name=l110 lab=pcas}
C {lab_pin.sym} 320 2370 0 0 {name=l111 lab=ob}
C {lab_pin.sym} 320 2400 0 0 {name=l112 lab=VDD}
T {cascode: supply rejection} 350 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2400 0 0 {name=Mp_o_ccoc L=1 W=192 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l113 lab=ib_cco}
C {lab_pin.sym} 580 2400 0 0 {name=l114 lab=pcas_cco}
C {lab_pin.sym} 620 2370 0 0 {name=l115 lab=oc}
C {lab_pin.sym} 620 2400 0 0 {name=l116 lab=VDD}
T {cascode on its own gate bias} 650 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2400 0 0 {name=Mp_o_dccc L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=l366 lab=ib_dcc}
C {lab_pin.sym} 880 2400 0 0 {name=l367 lab=pcas}
C {lab_pin.sym} 920 2370 0 0 {name=l368 lab=od}
C {lab_pin.sym} 920 2400 0 0 {name=l369 lab=VDD}
T {cascode: supply rejection} 950 2350 0 0 0.15 0.15 {}
C {capa.sym} 0 2600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 0 {name=l117 lab=ib_cco}
C {lab_pin.sym} 0 2630 0 0 {name=l118 lab=VSS}
T {estimated wire load} 50 2550 0 0 0.15 0.15 {}
C {capa.sym} 300 2600 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2570 0 0 {name=l119 lab=ib_gm}
C {lab_pin.sym} 300 2630 0 0 {name=l120 lab=VSS}
T {estimated wire load} 350 2550 0 0 0.15 0.15 {}
C {capa.sym} 600 2600 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2570 0 0 {name=l121 lab=ib_buf}
C {lab_pin.sym} 600 2630 0 0 {name=l122 lab=VSS}
T {estimated wire load} 650 2550 0 0 0.15 0.15 {}
C {capa.sym} 900 2600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2570 0 0 {name=l370 lab=ib_dcc}
C {lab_pin.sym} 900 2630 0 0 {name=l371 lab=VSS}
T {estimated wire load} 950 2550 0 0 0.15 0.15 {}
T {----------------------------------------
FAST CHARGE SOURCE
----------------------------------------} 0 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3100 0 0 {name=Mp_fast_vgs L=2 W=90.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3130 0 0 {name=l205 lab=fast_a}
C {lab_pin.sym} 280 3100 0 0 {name=l206 lab=pc}
C {lab_pin.sym} 320 3070 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 320 3100 0 0 {name=l208 lab=VDD}
T {8 copies of Mp_o_cco_vgs, beta share included} 350 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3100 0 0 {name=Mp_fast_cas L=1 W=16 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3130 0 0 {name=l209 lab=fast_b}
C {lab_pin.sym} 580 3100 0 0 {name=l210 lab=pcas}
C {lab_pin.sym} 620 3070 0 0 {name=l211 lab=fast_a}
C {lab_pin.sym} 620 3100 0 0 {name=l212 lab=VDD}
T {8 copies of Mp_o_ccoc} 650 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3100 0 0 {name=Mp_fast_sw L=0.3 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3130 0 0 {name=l213 lab=ib_cco}
C {lab_pin.sym} 880 3100 0 0 {name=l214 lab=charge_b}
C {lab_pin.sym} 920 3070 0 0 {name=l215 lab=fast_b}
C {lab_pin.sym} 920 3100 0 0 {name=l216 lab=VDD}
T {L=0.3: low off leakage into ib_cco when hot} 950 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3100 0 0 {name=Mp_chb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3130 0 0 {name=l217 lab=charge_b}
C {lab_pin.sym} 1180 3100 0 0 {name=l218 lab=charge}
C {lab_pin.sym} 1220 3070 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1220 3100 0 0 {name=l220 lab=VDD}
T {charge complement} 1250 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3100 0 0 {name=Mn_chb L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3070 0 0 {name=l221 lab=charge_b}
C {lab_pin.sym} 1480 3100 0 0 {name=l222 lab=charge}
C {lab_pin.sym} 1520 3130 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1520 3100 0 0 {name=l224 lab=VSS}
T {charge complement} 1550 3050 0 0 0.15 0.15 {}
T {----------------------------------------
READY
----------------------------------------} 0 3400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=Mp_rdy_run L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l225 lab=run_sense}
C {lab_pin.sym} -20 3600 0 0 {name=l226 lab=pg}
C {lab_pin.sym} 20 3570 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 3600 0 0 {name=l228 lab=VDD}
T {quarter copy: 5 uA} 50 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 3600 0 0 {name=R_rdy_run W=0.35 L=394 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3570 0 0 {name=l229 lab=run_sense}
C {lab_pin.sym} 300 3630 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 280 3600 0 0 {name=l231 lab=VSS}
T {360 kOhm: trips near half the nominal current} 350 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=Mp_rdy_runinv L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3630 0 0 {name=l232 lab=run_b}
C {lab_pin.sym} 580 3600 0 0 {name=l233 lab=run_sense}
C {lab_pin.sym} 620 3570 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 620 3600 0 0 {name=l235 lab=VDD}
T {L=0.5: slow input, low crowbar current} 650 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3600 0 0 {name=Mn_rdy_runinv L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3570 0 0 {name=l236 lab=run_b}
C {lab_pin.sym} 880 3600 0 0 {name=l237 lab=run_sense}
C {lab_pin.sym} 920 3630 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 920 3600 0 0 {name=l239 lab=VSS}
T {L=0.5: slow input, low crowbar current} 950 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=R_rdy_top W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3870 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 0 3930 0 0 {name=l241 lab=supply_tap}
C {lab_pin.sym} -20 3900 0 0 {name=l242 lab=VSS}
T {divider: 0.58 of VDD, 5 uA} 50 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 3900 0 0 {name=R_rdy_bottom W=0.35 L=228 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3870 0 0 {name=l243 lab=supply_tap}
C {lab_pin.sym} 300 3930 0 0 {name=l244 lab=hyst}
C {lab_pin.sym} 280 3900 0 0 {name=l245 lab=VSS}
T {divider: 0.58 of VDD, 5 uA} 350 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3900 0 0 {name=Mn_rdy_supply L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3870 0 0 {name=l246 lab=supply_low}
C {lab_pin.sym} 580 3900 0 0 {name=l247 lab=supply_tap}
C {lab_pin.sym} 620 3930 0 0 {name=l248 lab=supply_degen}
C {lab_pin.sym} 620 3900 0 0 {name=l249 lab=VSS}
T {Vgs plus I R: threshold near flat over temperature} 650 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 3900 0 0 {name=R_rdy_degen W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3870 0 0 {name=l250 lab=supply_degen}
C {lab_pin.sym} 900 3930 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 880 3900 0 0 {name=l252 lab=VSS}
T {48 kOhm: about 0.24 V at 5 uA} 950 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3900 0 0 {name=Mp_rdy_supply L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3930 0 0 {name=l253 lab=supply_low}
C {lab_pin.sym} 1180 3900 0 0 {name=l254 lab=pg}
C {lab_pin.sym} 1220 3870 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 1220 3900 0 0 {name=l256 lab=VDD}
T {quarter copy: 5 uA load} 1250 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3900 0 0 {name=R_rdy_hyst W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3870 0 0 {name=l322 lab=hyst}
C {lab_pin.sym} 1500 3930 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1480 3900 0 0 {name=l324 lab=VSS}
T {bottom leg while ready is high: tap 4% higher} 1550 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3900 0 0 {name=Mn_rdy_hyst L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3870 0 0 {name=l325 lab=hyst}
C {lab_pin.sym} 1780 3900 0 0 {name=l326 lab=ready_b}
C {lab_pin.sym} 1820 3930 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 1820 3900 0 0 {name=l328 lab=VSS}
T {shorts R_rdy_hyst while ready is low: about 55 mV of hysteresis} 1850 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=Mp_rdy_nor_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4230 0 0 {name=l257 lab=nor_mid}
C {lab_pin.sym} -20 4200 0 0 {name=l258 lab=run_b}
C {lab_pin.sym} 20 4170 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 20 4200 0 0 {name=l260 lab=VDD}
T {NOR: running and supply high} 50 4150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 4200 0 0 {name=Mp_rdy_nor_b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4230 0 0 {name=l261 lab=ready_raw}
C {lab_pin.sym} 280 4200 0 0 {name=l262 lab=supply_low}
C {lab_pin.sym} 320 4170 0 0 {name=l263 lab=nor_mid}
C {lab_pin.sym} 320 4200 0 0 {name=l264 lab=VDD}
T {NOR: running and supply high} 350 4150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4200 0 0 {name=Mn_rdy_nor_a L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 0 {name=l265 lab=ready_raw}
C {lab_pin.sym} 580 4200 0 0 {name=l266 lab=run_b}
C {lab_pin.sym} 620 4230 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 620 4200 0 0 {name=l268 lab=VSS}
T {NOR: running and supply high} 650 4150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4200 0 0 {name=Mn_rdy_nor_b L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4170 0 0 {name=l269 lab=ready_raw}
C {lab_pin.sym} 880 4200 0 0 {name=l270 lab=supply_low}
C {lab_pin.sym} 920 4230 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 920 4200 0 0 {name=l272 lab=VSS}
T {NOR: running and supply high} 950 4150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500 0 0 {name=Mp_rdy_buf1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l273 lab=ready_b}
C {lab_pin.sym} -20 4500 0 0 {name=l274 lab=ready_raw}
C {lab_pin.sym} 20 4470 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 20 4500 0 0 {name=l276 lab=VDD}
T {output buffer} 50 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4500 0 0 {name=Mn_rdy_buf1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4470 0 0 {name=l277 lab=ready_b}
C {lab_pin.sym} 280 4500 0 0 {name=l278 lab=ready_raw}
C {lab_pin.sym} 320 4530 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 320 4500 0 0 {name=l280 lab=VSS}
T {output buffer} 350 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4500 0 0 {name=Mp_rdy_buf2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4530 0 0 {name=l281 lab=ready}
C {lab_pin.sym} 580 4500 0 0 {name=l282 lab=ready_b}
C {lab_pin.sym} 620 4470 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 620 4500 0 0 {name=l284 lab=VDD}
T {drives the synchronizer and wire} 650 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4500 0 0 {name=Mn_rdy_buf2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4470 0 0 {name=l285 lab=ready}
C {lab_pin.sym} 880 4500 0 0 {name=l286 lab=ready_b}
C {lab_pin.sym} 920 4530 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 920 4500 0 0 {name=l288 lab=VSS}
T {drives the synchronizer and wire} 950 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 4500 0 0 {name=R_rdy_hold W=0.35 L=547 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4470 0 0 {name=l300 lab=ready}
C {lab_pin.sym} 1200 4530 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1180 4500 0 0 {name=l302 lab=VSS}
T {500 kOhm: holds ready low while VDD is under the device thresholds} 1250 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3600 0 0 {name=C_rdy_run W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 0 {name=l303 lab=run_sense}
C {lab_pin.sym} 1500 3630 0 0 {name=l304 lab=VSS}
T {about 1.3 pF with R_rdy_run: the supply check settles before run_b falls} 1550 3550 0 0 0.15 0.15 {}
T {----------------------------------------
FAST CHARGE SINK
----------------------------------------} 0 5000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5400 0 0 {name=Mn_fast_sw L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l311 lab=ib_cco}
C {lab_pin.sym} -20 5400 0 0 {name=l312 lab=charge}
C {lab_pin.sym} 20 5430 0 0 {name=l313 lab=fast_d}
C {lab_pin.sym} 20 5400 0 0 {name=l314 lab=VSS}
T {LVT: 160 uA, drop keeps Mn_fast saturated} 50 5350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 5400 0 0 {name=Mn_fast L=4 W=2.2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5370 0 0 {name=l315 lab=fast_d}
C {lab_pin.sym} 280 5400 0 0 {name=l316 lab=ib_cco}
C {lab_pin.sym} 320 5430 0 0 {name=l317 lab=r_fast}
C {lab_pin.sym} 320 5400 0 0 {name=l318 lab=VSS}
T {8 copies of the cco's Mn_ref: takes the fast current at its Vgs} 350 5350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 5400 0 0 {name=R_deg_fast W=0.35 L=50 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 600 5370 0 0 {name=l319 lab=r_fast}
C {lab_pin.sym} 600 5430 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 580 5400 0 0 {name=l321 lab=VSS}
T {8 copies of the cco's R_deg_ref} 650 5350 0 0 0.15 0.15 {}
T {----------------------------------------
OUTPUT CASCODE BIAS
----------------------------------------} 0 5700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5900 0 0 {name=Mp_cas_copy L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5930 0 0 {name=l330 lab=cas_copy}
C {lab_pin.sym} -20 5900 0 0 {name=l331 lab=pc}
C {lab_pin.sym} 20 5870 0 0 {name=l332 lab=VDD}
C {lab_pin.sym} 20 5900 0 0 {name=l333 lab=VDD}
T {an eighth of the pc diode} 50 5850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 5900 0 0 {name=Mn_cas_mirror L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5870 0 0 {name=l334 lab=cas_copy}
C {lab_pin.sym} 280 5900 0 0 {name=l335 lab=cas_copy}
C {lab_pin.sym} 320 5930 0 0 {name=l336 lab=VSS}
C {lab_pin.sym} 320 5900 0 0 {name=l337 lab=VSS}
T {mirror diode} 350 5850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5900 0 0 {name=Mn_cas_sink L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5870 0 0 {name=l338 lab=pcas_cco}
C {lab_pin.sym} 580 5900 0 0 {name=l339 lab=cas_copy}
C {lab_pin.sym} 620 5930 0 0 {name=l340 lab=VSS}
C {lab_pin.sym} 620 5900 0 0 {name=l341 lab=VSS}
T {sinks the replica current} 650 5850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 5900 0 0 {name=Mp_cas_replica L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 5930 0 0 {name=l342 lab=pcas_cco}
C {lab_pin.sym} 880 5900 0 0 {name=l343 lab=pcas_cco}
C {lab_pin.sym} 920 5870 0 0 {name=l344 lab=cas_top}
C {lab_pin.sym} 920 5900 0 0 {name=l345 lab=VDD}
T {an eighth of Mp_o_ccoc at its current density} 950 5850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 5900 0 0 {name=R_cas_drop W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5870 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 1200 5930 0 0 {name=l347 lab=cas_top}
C {lab_pin.sym} 1180 5900 0 0 {name=l348 lab=VSS}
T {sets the output pair's Vsd: about 0.3 V} 1250 5850 0 0 0.15 0.15 {}
T {----------------------------------------
BETA SHARE FOLD
----------------------------------------} 0 6200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6400 0 0 {name=Mp_o_cco_betac L=1 W=2.12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6430 0 0 {name=l350 lab=fold}
C {lab_pin.sym} -20 6400 0 0 {name=l351 lab=pcas}
C {lab_pin.sym} 20 6370 0 0 {name=l352 lab=beta_a}
C {lab_pin.sym} 20 6400 0 0 {name=l353 lab=VDD}
T {cascode: Mp_o_cco_beta at the beta mirror's Vsd} 50 6350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 6400 0 0 {name=Mn_fold_diode L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6370 0 0 {name=l354 lab=fold}
C {lab_pin.sym} 280 6400 0 0 {name=l355 lab=fold}
C {lab_pin.sym} 320 6430 0 0 {name=l356 lab=VSS}
C {lab_pin.sym} 320 6400 0 0 {name=l357 lab=VSS}
T {L=8: low drain sensitivity} 350 6350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 6400 0 0 {name=Mn_fold L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 6370 0 0 {name=l358 lab=pc}
C {lab_pin.sym} 580 6400 0 0 {name=l359 lab=fold}
C {lab_pin.sym} 620 6430 0 0 {name=l360 lab=VSS}
C {lab_pin.sym} 620 6400 0 0 {name=l361 lab=VSS}
T {adds the beta share to the pc diode} 650 6350 0 0 0.15 0.15 {}
