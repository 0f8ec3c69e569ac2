v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gm.sch   vctrl to fine current transconductor
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
T {------------------------
BIAS
------------------------} -60 -200 0 0 0.25 0.25 {}
T {------------------------
INPUT PAIRS AND FOLD
------------------------} -60 400 0 0 0.25 0.25 {}
T {------------------------
V TO I AND OUTPUT
------------------------} 3240 50 0 0 0.25 0.25 {}
T {------------------------
ENABLE
------------------------} -60 1180 0 0 0.25 0.25 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=ib_gm}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ifine}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_gm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=2 L=0.15: low drop enable switch} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=1 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 280 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l8 lab=VSS}
T {5 units: ib_gm diode, L=1} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 250 0 0 {name=M3 L=1 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 220 0 0 {name=l9 lab=ntail}
C {lab_pin.sym} 340 250 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 380 280 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 380 250 0 0 {name=l12 lab=VSS}
T {half unit: about 2 uA nmos tail} 400 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 250 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 220 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 700 250 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 740 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 250 0 0 {name=l16 lab=VSS}
T {1 unit: 4 uA pmos bias} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 740 30 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 740 0 0 0 {name=l20 lab=VDD}
T {pmos bias diode, L=1} 760 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M6 L=1 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1100 30 0 0 {name=l23 lab=ptail}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=VDD}
T {2 units: 8 uA lvt tail} 1120 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M7 L=1 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=offset}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDD}
T {2 units: 8 uA offset diode bias} 1480 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 750 0 0 {name=M8 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l29 lab=pload_plus}
C {lab_pin.sym} 340 750 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 380 780 0 0 {name=l31 lab=ntail}
C {lab_pin.sym} 380 750 0 0 {name=l32 lab=VSS}
T {W/L=8/1: upper input range} 400 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 750 0 0 {name=M9 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 720 0 0 {name=l33 lab=pload_minus}
C {lab_pin.sym} 700 750 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 740 780 0 0 {name=l35 lab=ntail}
C {lab_pin.sym} 740 750 0 0 {name=l36 lab=VSS}
T {matches M8} 760 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 750 0 0 {name=M10 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 720 0 0 {name=l37 lab=ptail}
C {lab_pin.sym} 1060 750 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 1100 780 0 0 {name=l39 lab=nload_plus}
C {lab_pin.sym} 1100 750 0 0 {name=l40 lab=ptail}
T {lvt 8/1, own well: input to 0.5 V} 1120 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 750 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 720 0 0 {name=l41 lab=ptail}
C {lab_pin.sym} 1420 750 0 0 {name=l42 lab=sense}
C {lab_pin.sym} 1460 780 0 0 {name=l43 lab=nload_minus}
C {lab_pin.sym} 1460 750 0 0 {name=l44 lab=ptail}
T {matches M10} 1480 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 500 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 340 500 0 0 {name=l46 lab=pload_plus}
C {lab_pin.sym} 380 530 0 0 {name=l47 lab=pload_plus}
C {lab_pin.sym} 380 500 0 0 {name=l48 lab=VDD}
T {fold diode, L=1} 400 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=l50 lab=pload_plus}
C {lab_pin.sym} 1820 530 0 0 {name=l51 lab=nload_minus}
C {lab_pin.sym} 1820 500 0 0 {name=l52 lab=VDD}
T {folds M8 into nload_minus} 1840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=M14 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 700 500 0 0 {name=l54 lab=pload_minus}
C {lab_pin.sym} 740 530 0 0 {name=l55 lab=pload_minus}
C {lab_pin.sym} 740 500 0 0 {name=l56 lab=VDD}
T {fold diode, L=1} 760 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 500 0 0 {name=M15 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 470 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2140 500 0 0 {name=l58 lab=pload_minus}
C {lab_pin.sym} 2180 530 0 0 {name=l59 lab=drive}
C {lab_pin.sym} 2180 500 0 0 {name=l60 lab=VDD}
T {output source, matches M14} 2200 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=M16 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l61 lab=nload_plus}
C {lab_pin.sym} 1060 1000 0 0 {name=l62 lab=nload_plus}
C {lab_pin.sym} 1100 1030 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 1000 0 0 {name=l64 lab=VSS}
T {fold diode, L=1} 1120 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M17 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l65 lab=pload_minus}
C {lab_pin.sym} 1780 1000 0 0 {name=l66 lab=nload_plus}
C {lab_pin.sym} 1820 1030 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l68 lab=VSS}
T {folds M10 into pload_minus} 1840 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l69 lab=nload_minus}
C {lab_pin.sym} 1420 1000 0 0 {name=l70 lab=nload_minus}
C {lab_pin.sym} 1460 1030 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1460 1000 0 0 {name=l72 lab=VSS}
T {fold diode, L=1} 1480 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=M19 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 970 0 0 {name=l73 lab=drive}
C {lab_pin.sym} 2140 1000 0 0 {name=l74 lab=nload_minus}
C {lab_pin.sym} 2180 1030 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2180 1000 0 0 {name=l76 lab=VSS}
T {output sink, matches M18} 2200 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 750 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 720 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2160 780 0 0 {name=l78 lab=drive}
T {1.8 pF to VDD: dominant pole} 2200 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 250 0 0 {name=M20 L=1 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 220 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2860 250 0 0 {name=l80 lab=drive}
C {lab_pin.sym} 2900 280 0 0 {name=l81 lab=sense}
C {lab_pin.sym} 2900 250 0 0 {name=l82 lab=VDD}
T {2x 20/1: saturated at 1.2 V from 1.71 V} 2920 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 250 0 0 {name=M21 L=1 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 220 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 3220 250 0 0 {name=l84 lab=drive}
C {lab_pin.sym} 3260 280 0 0 {name=l85 lab=mirror}
C {lab_pin.sym} 3260 250 0 0 {name=l86 lab=VDD}
T {copy of M20} 3280 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 750 0 0 {name=R1 W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 720 0 0 {name=l87 lab=sense}
C {lab_pin.sym} 2880 780 0 0 {name=l88 lab=offset}
C {lab_pin.sym} 2860 750 0 0 {name=l89 lab=VSS}
T {0.69 x 80: about 40 kOhm, 25 uA/V} 2920 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 1000 0 0 {name=M22 L=1 W=40 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 970 0 0 {name=l90 lab=offset}
C {lab_pin.sym} 2860 1000 0 0 {name=l91 lab=offset}
C {lab_pin.sym} 2900 1030 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2900 1000 0 0 {name=l93 lab=VSS}
T {lvt 4x 40/1: offset near 0.45 V, low impedance} 2920 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1000 0 0 {name=M31 L=4 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 2500 1000 0 0 {name=l95 lab=nbias}
C {lab_pin.sym} 2540 1030 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2540 1000 0 0 {name=l97 lab=VSS}
T {3x 2/4: 4.5 uA keeps the loop fast at 0.5 V} 2560 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1400 0 0 {name=M32 L=4 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1370 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 3220 1400 0 0 {name=l99 lab=nbias}
C {lab_pin.sym} 3260 1430 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 3260 1400 0 0 {name=l101 lab=VSS}
T {M31 and M32 must match, because their difference adds to ifine} 3280 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 750 0 0 {name=M23 L=4 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 720 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 3220 750 0 0 {name=l103 lab=mirror}
C {lab_pin.sym} 3260 780 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 3260 750 0 0 {name=l105 lab=VSS}
T {2x 1/4: low gm for noise, small gate for speed} 3280 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 750 0 0 {name=M24 L=4 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 720 0 0 {name=l106 lab=ifine}
C {lab_pin.sym} 3580 750 0 0 {name=l107 lab=mirror}
C {lab_pin.sym} 3620 780 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 3620 750 0 0 {name=l109 lab=VSS}
T {matches M23, L=4 for output resistance} 3640 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l111 lab=en}
C {lab_pin.sym} 20 1430 0 0 {name=l112 lab=en_b}
C {lab_pin.sym} 20 1400 0 0 {name=l113 lab=VDD}
T {minimum inverter} 40 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l114 lab=en_b}
C {lab_pin.sym} -20 1650 0 0 {name=l115 lab=en}
C {lab_pin.sym} 20 1680 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 20 1650 0 0 {name=l117 lab=VSS}
T {minimum inverter} 40 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1650 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1620 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 340 1650 0 0 {name=l119 lab=en_b}
C {lab_pin.sym} 380 1680 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 380 1650 0 0 {name=l121 lab=VSS}
T {off clamp} 400 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 700 1400 0 0 {name=l123 lab=en}
C {lab_pin.sym} 740 1430 0 0 {name=l124 lab=pbias}
C {lab_pin.sym} 740 1400 0 0 {name=l125 lab=VDD}
T {off clamp} 760 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l127 lab=en}
C {lab_pin.sym} 1100 1430 0 0 {name=l128 lab=drive}
C {lab_pin.sym} 1100 1400 0 0 {name=l129 lab=VDD}
T {off clamp} 1120 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1650 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1620 0 0 {name=l130 lab=mirror}
C {lab_pin.sym} 1420 1650 0 0 {name=l131 lab=en_b}
C {lab_pin.sym} 1460 1680 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1460 1650 0 0 {name=l133 lab=VSS}
T {off clamp} 1480 1580 0 0 0.15 0.15 {}
C {capa.sym} 3960 250 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 220 0 0 {name=l134 lab=vctrl}
C {lab_pin.sym} 3960 280 0 0 {name=l135 lab=VSS}
T {estimated wire load} 4000 180 0 0 0.15 0.15 {}
C {capa.sym} 3960 750 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 720 0 0 {name=l136 lab=ifine}
C {lab_pin.sym} 3960 780 0 0 {name=l137 lab=VSS}
T {estimated wire load} 4000 680 0 0 0.15 0.15 {}
C {capa.sym} 3960 1400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 1370 0 0 {name=l138 lab=ib_gm}
C {lab_pin.sym} 3960 1430 0 0 {name=l139 lab=VSS}
T {estimated wire load} 4000 1330 0 0 0.15 0.15 {}
