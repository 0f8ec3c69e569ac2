v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch   restorer, phase splitter and drivers of fout_p, fout_n
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=in}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=corr}
C {opin.sym} -600 -250 0 0 {name=p6 lab=fout_p}
C {opin.sym} -600 -220 0 0 {name=p7 lab=fout_n}
C {opin.sym} -600 -190 0 0 {name=p8 lab=fdiv}
T {----------------------------------------
RAMP, COUPLING AND RESTORER
----------------------------------------} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R_ramp W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=u}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=VSS}
T {with C_ramp: slows the input edges} 50 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C_ramp W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l4 lab=u}
C {lab_pin.sym} 300 -470 0 0 {name=l5 lab=VSS}
T {with R_ramp: slows the input edges} 350 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=C_in W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 0 {name=l6 lab=a}
C {lab_pin.sym} 600 -470 0 0 {name=l7 lab=u}
T {blocks the input's DC level} 650 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=Mp_res L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l9 lab=a}
C {lab_pin.sym} 920 -470 0 0 {name=l10 lab=b}
C {lab_pin.sym} 920 -500 0 0 {name=l11 lab=VDD}
T {restorer: light load on a} 950 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=Mn_res L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l12 lab=b}
C {lab_pin.sym} 1180 -500 0 0 {name=l13 lab=a}
C {lab_pin.sym} 1220 -470 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1220 -500 0 0 {name=l15 lab=VSS}
T {LVT, 0.7 um: centres the uncorrected duty} 1250 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=R_fb1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -530 0 0 {name=l16 lab=fb}
C {lab_pin.sym} 1500 -470 0 0 {name=l17 lab=corr}
C {lab_pin.sym} 1480 -500 0 0 {name=l18 lab=VSS}
T {self-bias; 2 to 6% of duty per uA of corr} 1550 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -500 0 0 {name=R_fb2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -530 0 0 {name=l19 lab=corr}
C {lab_pin.sym} 1800 -470 0 0 {name=l20 lab=a}
C {lab_pin.sym} 1780 -500 0 0 {name=l21 lab=VSS}
T {with C_in and C_corr: wake within 20 ns} 1850 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -500 0 0 {name=C_corr W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -530 0 0 {name=l22 lab=corr}
C {lab_pin.sym} 2100 -470 0 0 {name=l23 lab=VSS}
T {filters the ripple on corr} 2150 -550 0 0 0.15 0.15 {}
T {----------------------------------------
STANDBY
----------------------------------------} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mp_enb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=VDD}
T {en complement} 50 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mn_enb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=en}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l31 lab=VSS}
T {en complement} 350 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mn_a_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l32 lab=a}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l35 lab=VSS}
T {holds a low: no restorer current} 650 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Mn_fb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l36 lab=fb}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=en}
C {lab_pin.sym} 920 330 0 0 {name=l38 lab=b}
C {lab_pin.sym} 920 300 0 0 {name=l39 lab=VSS}
T {opens the feedback in standby} 950 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mp_fb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l40 lab=b}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=en_b}
C {lab_pin.sym} 1220 330 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 1220 300 0 0 {name=l43 lab=VDD}
T {opens the feedback in standby} 1250 250 0 0 0.15 0.15 {}
T {----------------------------------------
GAIN STAGES AND DIVIDER OUTPUT
----------------------------------------} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mp_g L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l45 lab=b}
C {lab_pin.sym} 20 1130 0 0 {name=l46 lab=c}
C {lab_pin.sym} 20 1100 0 0 {name=l47 lab=VDD}
T {gain at band 31, ss, -40 C} 50 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=Mn_g L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l48 lab=c}
C {lab_pin.sym} 280 1100 0 0 {name=l49 lab=b}
C {lab_pin.sym} 320 1130 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l51 lab=VSS}
T {gain at band 31, ss, -40 C} 350 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=Mp_x L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l53 lab=c}
C {lab_pin.sym} 620 1130 0 0 {name=l54 lab=x}
C {lab_pin.sym} 620 1100 0 0 {name=l55 lab=VDD}
T {drives both phases and fdiv} 650 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=Mn_x L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l56 lab=x}
C {lab_pin.sym} 880 1100 0 0 {name=l57 lab=c}
C {lab_pin.sym} 920 1130 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=l59 lab=VSS}
T {drives both phases and fdiv} 950 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Mp_fdiv L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1180 1100 0 0 {name=l61 lab=x}
C {lab_pin.sym} 1220 1130 0 0 {name=l62 lab=fdiv}
C {lab_pin.sym} 1220 1100 0 0 {name=l63 lab=VDD}
T {first divider cell, ahead of the split} 1250 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=Mn_fdiv L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l64 lab=fdiv}
C {lab_pin.sym} 1480 1100 0 0 {name=l65 lab=x}
C {lab_pin.sym} 1520 1130 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l67 lab=VSS}
T {first divider cell, ahead of the split} 1550 1050 0 0 0.15 0.15 {}
T {----------------------------------------
SPLITTER
----------------------------------------} 0 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=Mn_tg L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l68 lab=p1}
C {lab_pin.sym} -20 1900 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 20 1930 0 0 {name=l70 lab=x}
C {lab_pin.sym} 20 1900 0 0 {name=l71 lab=VSS}
T {always on: matches the delay of Mp_s1, Mn_s1} 50 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=Mp_tg L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l72 lab=x}
C {lab_pin.sym} 280 1900 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 320 1930 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 320 1900 0 0 {name=l75 lab=VDD}
T {always on: matches the delay of Mp_s1, Mn_s1} 350 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=Mp_s1 L=0.15 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l77 lab=x}
C {lab_pin.sym} 620 1930 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 620 1900 0 0 {name=l79 lab=VDD}
T {sized against the gate at tt, ss and ff} 650 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=Mn_s1 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 880 1900 0 0 {name=l81 lab=x}
C {lab_pin.sym} 920 1930 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 920 1900 0 0 {name=l83 lab=VSS}
T {sized against the gate at tt, ss and ff} 950 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=Mp_cc1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l85 lab=p1}
C {lab_pin.sym} 1220 1930 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 1220 1900 0 0 {name=l87 lab=VDD}
T {weak: pins the crossing of p1 and n1} 1250 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=Mn_cc1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l88 lab=n1}
C {lab_pin.sym} 1480 1900 0 0 {name=l89 lab=p1}
C {lab_pin.sym} 1520 1930 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1520 1900 0 0 {name=l91 lab=VSS}
T {weak: pins the crossing of p1 and n1} 1550 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1900 0 0 {name=Mp_cc2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1780 1900 0 0 {name=l93 lab=n1}
C {lab_pin.sym} 1820 1930 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 1820 1900 0 0 {name=l95 lab=VDD}
T {weak: pins the crossing of p1 and n1} 1850 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1900 0 0 {name=Mn_cc2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l96 lab=p1}
C {lab_pin.sym} 2080 1900 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 2120 1930 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2120 1900 0 0 {name=l99 lab=VSS}
T {weak: pins the crossing of p1 and n1} 2150 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1900 0 0 {name=Mp_s2p L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2380 1900 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 2420 1930 0 0 {name=l102 lab=p2}
C {lab_pin.sym} 2420 1900 0 0 {name=l103 lab=VDD}
T {same in both phases; effort of the driver} 2450 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1900 0 0 {name=Mn_s2p L=0.15 W=4.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1870 0 0 {name=l104 lab=p2}
C {lab_pin.sym} 2680 1900 0 0 {name=l105 lab=p1}
C {lab_pin.sym} 2720 1930 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2720 1900 0 0 {name=l107 lab=VSS}
T {same in both phases; effort of the driver} 2750 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mp_s2n L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l109 lab=n1}
C {lab_pin.sym} 20 2130 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 20 2100 0 0 {name=l111 lab=VDD}
T {same in both phases; effort of the driver} 50 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=Mn_s2n L=0.15 W=4.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l112 lab=n2}
C {lab_pin.sym} 280 2100 0 0 {name=l113 lab=n1}
C {lab_pin.sym} 320 2130 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 320 2100 0 0 {name=l115 lab=VSS}
T {same in both phases; effort of the driver} 350 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=Mp_cc3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 580 2100 0 0 {name=l117 lab=p2}
C {lab_pin.sym} 620 2130 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 620 2100 0 0 {name=l119 lab=VDD}
T {weak: pins the crossing of p2 and n2} 650 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=Mn_cc3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l120 lab=n2}
C {lab_pin.sym} 880 2100 0 0 {name=l121 lab=p2}
C {lab_pin.sym} 920 2130 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 920 2100 0 0 {name=l123 lab=VSS}
T {weak: pins the crossing of p2 and n2} 950 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=Mp_cc4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1180 2100 0 0 {name=l125 lab=n2}
C {lab_pin.sym} 1220 2130 0 0 {name=l126 lab=p2}
C {lab_pin.sym} 1220 2100 0 0 {name=l127 lab=VDD}
T {weak: pins the crossing of p2 and n2} 1250 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=Mn_cc4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l128 lab=p2}
C {lab_pin.sym} 1480 2100 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 1520 2130 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1520 2100 0 0 {name=l131 lab=VSS}
T {weak: pins the crossing of p2 and n2} 1550 2050 0 0 0.15 0.15 {}
T {----------------------------------------
DRIVERS
----------------------------------------} 0 2700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=Mp_drv_p L=0.15 W=29.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} -20 2900 0 0 {name=l133 lab=p2}
C {lab_pin.sym} 20 2930 0 0 {name=l134 lab=fout_p}
C {lab_pin.sym} 20 2900 0 0 {name=l135 lab=VDD}
T {100 fF; P/N 2.7: split skew within 3 ps} 50 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2900 0 0 {name=Mn_drv_p L=0.15 W=10.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2870 0 0 {name=l136 lab=fout_p}
C {lab_pin.sym} 280 2900 0 0 {name=l137 lab=p2}
C {lab_pin.sym} 320 2930 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 320 2900 0 0 {name=l139 lab=VSS}
T {100 fF; P/N 2.7: split skew within 3 ps} 350 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2900 0 0 {name=Mp_drv_n L=0.15 W=29.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2870 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 580 2900 0 0 {name=l141 lab=n2}
C {lab_pin.sym} 620 2930 0 0 {name=l142 lab=fout_n}
C {lab_pin.sym} 620 2900 0 0 {name=l143 lab=VDD}
T {copy of the fout_p driver} 650 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2900 0 0 {name=Mn_drv_n L=0.15 W=10.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2870 0 0 {name=l144 lab=fout_n}
C {lab_pin.sym} 880 2900 0 0 {name=l145 lab=n2}
C {lab_pin.sym} 920 2930 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 920 2900 0 0 {name=l147 lab=VSS}
T {copy of the fout_p driver} 950 2850 0 0 0.15 0.15 {}
