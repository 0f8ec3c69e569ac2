v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div23_first.sch   fast TSPC 2/3 divider cell
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=fin}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=p}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=modin}
C {opin.sym} -300 -260 0 0 {name=p7 lab=fo}
C {opin.sym} -300 -220 0 0 {name=p8 lab=modout}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPC1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=fin}
C {lab_pin.sym} 120 -370 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 120 -400 0 0 {name=l4 lab=VDD}
T {fast ckb rise: keeps ck low long at fin duty 0.65} 160 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -400 0 0 {name=MPC2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l6 lab=en_l}
C {lab_pin.sym} 460 -370 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 460 -400 0 0 {name=l8 lab=VDD}
T {clock NAND, drives 1 inv} 500 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -400 0 0 {name=MNC1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 760 -400 0 0 {name=l10 lab=fin}
C {lab_pin.sym} 800 -370 0 0 {name=l11 lab=c_n}
C {lab_pin.sym} 800 -400 0 0 {name=l12 lab=VSS}
T {2-stack: 2x} 840 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -400 0 0 {name=MNC2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 0 {name=l13 lab=c_n}
C {lab_pin.sym} 1100 -400 0 0 {name=l14 lab=en_l}
C {lab_pin.sym} 1140 -370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1140 -400 0 0 {name=l16 lab=VSS}
T {2-stack: 2x} 1180 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -400 0 0 {name=MPC3 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1440 -400 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1480 -370 0 0 {name=l19 lab=ck}
C {lab_pin.sym} 1480 -400 0 0 {name=l20 lab=VDD}
T {clock tree: 8 gates} 1520 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -400 0 0 {name=MNC3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 1780 -400 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 1820 -370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 -400 0 0 {name=l24 lab=VSS}
T {clock tree: 8 gates} 1860 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -210 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 80 -180 0 0 {name=l26 lab=en}
C {lab_pin.sym} 120 -150 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 120 -180 0 0 {name=l28 lab=VDD}
T {static enable: min} 160 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -180 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -210 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 420 -180 0 0 {name=l30 lab=en}
C {lab_pin.sym} 460 -150 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 460 -180 0 0 {name=l32 lab=VSS}
T {static enable: min} 500 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -180 0 0 {name=MPE2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -210 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 760 -180 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 800 -150 0 0 {name=l35 lab=e_u}
C {lab_pin.sym} 800 -180 0 0 {name=l36 lab=VDD}
T {sets en_l within one fin low} 840 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -180 0 0 {name=MPE3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -210 0 0 {name=l37 lab=e_u}
C {lab_pin.sym} 1100 -180 0 0 {name=l38 lab=fin}
C {lab_pin.sym} 1140 -150 0 0 {name=l39 lab=en_l}
C {lab_pin.sym} 1140 -180 0 0 {name=l40 lab=VDD}
T {sets en_l within one fin low} 1180 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -180 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -210 0 0 {name=l41 lab=en_l}
C {lab_pin.sym} 1440 -180 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1480 -150 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1480 -180 0 0 {name=l44 lab=VSS}
T {clears en_l at once} 1520 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -180 0 0 {name=MPE4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 -180 0 0 {name=l46 lab=en_l}
C {lab_pin.sym} 1820 -150 0 0 {name=l47 lab=en_lb}
C {lab_pin.sym} 1820 -180 0 0 {name=l48 lab=VDD}
T {keeper: min} 1860 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MNE4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l49 lab=en_lb}
C {lab_pin.sym} 80 40 0 0 {name=l50 lab=en_l}
C {lab_pin.sym} 120 70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=l52 lab=VSS}
T {keeper: min} 160 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 40 0 0 {name=MPE5 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 420 40 0 0 {name=l54 lab=en_lb}
C {lab_pin.sym} 460 70 0 0 {name=l55 lab=en_l}
C {lab_pin.sym} 460 40 0 0 {name=l56 lab=VDD}
T {holds en_l high while fin is high, L = 1} 500 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 40 0 0 {name=MPA1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 760 40 0 0 {name=l58 lab=qba}
C {lab_pin.sym} 800 70 0 0 {name=l59 lab=A_u}
C {lab_pin.sym} 800 40 0 0 {name=l60 lab=VDD}
T {fo loop: ss -40 C speed} 840 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 40 0 0 {name=MPA2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 10 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1100 40 0 0 {name=l62 lab=qbb}
C {lab_pin.sym} 1140 70 0 0 {name=l63 lab=A_u}
C {lab_pin.sym} 1140 40 0 0 {name=l64 lab=VDD}
T {fo loop: ss -40 C speed} 1180 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 40 0 0 {name=MPA3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 10 0 0 {name=l65 lab=A_u}
C {lab_pin.sym} 1440 40 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1480 70 0 0 {name=l67 lab=xA}
C {lab_pin.sym} 1480 40 0 0 {name=l68 lab=VDD}
T {fo loop: ss -40 C speed} 1520 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 40 0 0 {name=MNA1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=l69 lab=xA}
C {lab_pin.sym} 1780 40 0 0 {name=l70 lab=qba}
C {lab_pin.sym} 1820 70 0 0 {name=l71 lab=A_n1}
C {lab_pin.sym} 1820 40 0 0 {name=l72 lab=VSS}
T {2-stack pull-down} 1860 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=MNA2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l73 lab=A_n1}
C {lab_pin.sym} 80 260 0 0 {name=l74 lab=qbb}
C {lab_pin.sym} 120 290 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 120 260 0 0 {name=l76 lab=VSS}
T {2-stack pull-down} 160 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 260 0 0 {name=MPA4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 420 260 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 460 290 0 0 {name=l79 lab=yA}
C {lab_pin.sym} 460 260 0 0 {name=l80 lab=VDD}
T {fo loop path} 500 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 260 0 0 {name=MNA3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l81 lab=yA}
C {lab_pin.sym} 760 260 0 0 {name=l82 lab=xA}
C {lab_pin.sym} 800 290 0 0 {name=l83 lab=A_n2}
C {lab_pin.sym} 800 260 0 0 {name=l84 lab=VSS}
T {fo loop path} 840 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 260 0 0 {name=MNA4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l85 lab=A_n2}
C {lab_pin.sym} 1100 260 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 1140 290 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1140 260 0 0 {name=l88 lab=VSS}
T {fo loop path} 1180 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=MPA5 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1440 260 0 0 {name=l90 lab=yA}
C {lab_pin.sym} 1480 290 0 0 {name=l91 lab=qba}
C {lab_pin.sym} 1480 260 0 0 {name=l92 lab=VDD}
T {fo loop path} 1520 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 260 0 0 {name=MNA5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l93 lab=qba}
C {lab_pin.sym} 1780 260 0 0 {name=l94 lab=yA}
C {lab_pin.sym} 1820 290 0 0 {name=l95 lab=A_n3}
C {lab_pin.sym} 1820 260 0 0 {name=l96 lab=VSS}
T {fo loop path} 1860 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 480 0 0 {name=MNA6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l97 lab=A_n3}
C {lab_pin.sym} 80 480 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 120 510 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 120 480 0 0 {name=l100 lab=VSS}
T {fo loop path} 160 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 480 0 0 {name=MPA6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 450 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 420 480 0 0 {name=l102 lab=en}
C {lab_pin.sym} 460 510 0 0 {name=l103 lab=qba}
C {lab_pin.sym} 460 480 0 0 {name=l104 lab=VDD}
T {min: en low sets qba} 500 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MPB1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 760 480 0 0 {name=l106 lab=fo}
C {lab_pin.sym} 800 510 0 0 {name=l107 lab=B_u}
C {lab_pin.sym} 800 480 0 0 {name=l108 lab=VDD}
T {xB must rise in a short ck low at ss -40 C} 840 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 480 0 0 {name=MPB2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 450 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1100 480 0 0 {name=l110 lab=modin}
C {lab_pin.sym} 1140 510 0 0 {name=l111 lab=B_u}
C {lab_pin.sym} 1140 480 0 0 {name=l112 lab=VDD}
T {xB must rise in a short ck low at ss -40 C} 1180 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 480 0 0 {name=MPB7 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1440 480 0 0 {name=l114 lab=p}
C {lab_pin.sym} 1480 510 0 0 {name=l115 lab=B_u}
C {lab_pin.sym} 1480 480 0 0 {name=l116 lab=VDD}
T {xB must rise in a short ck low at ss -40 C} 1520 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MPB3 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l117 lab=B_u}
C {lab_pin.sym} 1780 480 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 1820 510 0 0 {name=l119 lab=xB}
C {lab_pin.sym} 1820 480 0 0 {name=l120 lab=VDD}
T {xB must rise in a short ck low at ss -40 C} 1860 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 700 0 0 {name=MNB2 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l121 lab=xB}
C {lab_pin.sym} 80 700 0 0 {name=l122 lab=modin}
C {lab_pin.sym} 120 730 0 0 {name=l123 lab=B_n1}
C {lab_pin.sym} 120 700 0 0 {name=l124 lab=VSS}
T {modin arrives last: top of stack} 160 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 700 0 0 {name=MNB1 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 670 0 0 {name=l125 lab=B_n1}
C {lab_pin.sym} 420 700 0 0 {name=l126 lab=fo}
C {lab_pin.sym} 460 730 0 0 {name=l127 lab=B_n0}
C {lab_pin.sym} 460 700 0 0 {name=l128 lab=VSS}
T {3-stack: 1.5x} 500 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 700 0 0 {name=MNB7 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l129 lab=B_n0}
C {lab_pin.sym} 760 700 0 0 {name=l130 lab=p}
C {lab_pin.sym} 800 730 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 800 700 0 0 {name=l132 lab=VSS}
T {3-stack: 1.5x} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=MPB4 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 670 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1100 700 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 1140 730 0 0 {name=l135 lab=yB}
C {lab_pin.sym} 1140 700 0 0 {name=l136 lab=VDD}
T {modulus path: small} 1180 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 700 0 0 {name=MNB3 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 670 0 0 {name=l137 lab=yB}
C {lab_pin.sym} 1440 700 0 0 {name=l138 lab=xB}
C {lab_pin.sym} 1480 730 0 0 {name=l139 lab=B_n2}
C {lab_pin.sym} 1480 700 0 0 {name=l140 lab=VSS}
T {modulus path: small} 1520 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=MNB4 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l141 lab=B_n2}
C {lab_pin.sym} 1780 700 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 1820 730 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1820 700 0 0 {name=l144 lab=VSS}
T {modulus path: small} 1860 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 920 0 0 {name=MPB5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 890 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 80 920 0 0 {name=l146 lab=yB}
C {lab_pin.sym} 120 950 0 0 {name=l147 lab=qbb}
C {lab_pin.sym} 120 920 0 0 {name=l148 lab=VDD}
T {modulus path: small} 160 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 920 0 0 {name=MNB5 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 890 0 0 {name=l149 lab=qbb}
C {lab_pin.sym} 420 920 0 0 {name=l150 lab=yB}
C {lab_pin.sym} 460 950 0 0 {name=l151 lab=B_n3}
C {lab_pin.sym} 460 920 0 0 {name=l152 lab=VSS}
T {modulus path: small} 500 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 920 0 0 {name=MNB6 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 890 0 0 {name=l153 lab=B_n3}
C {lab_pin.sym} 760 920 0 0 {name=l154 lab=ck}
C {lab_pin.sym} 800 950 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 800 920 0 0 {name=l156 lab=VSS}
T {modulus path: small} 840 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 920 0 0 {name=MNB8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 890 0 0 {name=l157 lab=qbb}
C {lab_pin.sym} 1100 920 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 1140 950 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1140 920 0 0 {name=l160 lab=VSS}
T {min: en low clears qbb} 1180 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 920 0 0 {name=MPO1 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 890 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1440 920 0 0 {name=l162 lab=qba}
C {lab_pin.sym} 1480 950 0 0 {name=l163 lab=fo}
C {lab_pin.sym} 1480 920 0 0 {name=l164 lab=VDD}
T {drives next clock NAND} 1520 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 920 0 0 {name=MNO1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 890 0 0 {name=l165 lab=fo}
C {lab_pin.sym} 1780 920 0 0 {name=l166 lab=qba}
C {lab_pin.sym} 1820 950 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1820 920 0 0 {name=l168 lab=VSS}
T {drives next clock NAND} 1860 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l169 lab=modout}
C {lab_pin.sym} 80 1140 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 120 1170 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 120 1140 0 0 {name=l172 lab=VSS}
T {first cell: no modulus output, tied low} 160 1080 0 0 0.15 0.15 {}
C {capa.sym} 100 1460 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1430 0 0 {name=l173 lab=ck}
C {lab_pin.sym} 100 1490 0 0 {name=l174 lab=VSS}
T {estimated wire load} 150 1410 0 0 0.15 0.15 {}
C {capa.sym} 440 1460 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1430 0 0 {name=l175 lab=ckb}
C {lab_pin.sym} 440 1490 0 0 {name=l176 lab=VSS}
T {estimated wire load} 490 1410 0 0 0.15 0.15 {}
C {capa.sym} 780 1460 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1430 0 0 {name=l177 lab=qba}
C {lab_pin.sym} 780 1490 0 0 {name=l178 lab=VSS}
T {estimated wire load} 830 1410 0 0 0.15 0.15 {}
C {capa.sym} 1120 1460 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 1430 0 0 {name=l179 lab=xB}
C {lab_pin.sym} 1120 1490 0 0 {name=l180 lab=VSS}
T {estimated wire load} 1170 1410 0 0 0.15 0.15 {}
C {capa.sym} 1460 1460 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 1430 0 0 {name=l181 lab=en_l}
C {lab_pin.sym} 1460 1490 0 0 {name=l182 lab=VSS}
T {estimated wire load} 1510 1410 0 0 0.15 0.15 {}
