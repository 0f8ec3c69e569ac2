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
TAIL STEERING
------------------------} 1400 -200 0 0 0.25 0.25 {}
T {------------------------
INPUT PAIRS AND FOLD
------------------------} -60 400 0 0 0.25 0.25 {}
T {------------------------
COMPENSATION
------------------------} 2480 300 0 0 0.25 0.25 {}
T {------------------------
V TO I AND OUTPUT
------------------------} 2840 50 0 0 0.25 0.25 {}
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
T {5 units: ib_gm diode, 4 uA a unit} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 250 0 0 {name=M3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 220 0 0 {name=l9 lab=ntail}
C {lab_pin.sym} 340 250 0 0 {name=l10 lab=steer}
C {lab_pin.sym} 380 280 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 380 250 0 0 {name=l12 lab=VSS}
T {half of the steered current: nmos gm near the lvt gm} 400 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 250 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 220 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 700 250 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 740 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 250 0 0 {name=l16 lab=VSS}
T {1 unit into the pmos diode} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 740 30 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 740 0 0 0 {name=l20 lab=VDD}
T {pmos bias diode, L=1} 760 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M6 L=1 W=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1100 30 0 0 {name=l23 lab=ptail}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=VDD}
T {5 units: 20 uA shared by both pairs} 1120 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M7 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=ptail}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=steer}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=ptail}
T {lvt like M10: hands the tail to the nmos pair above vref} 1480 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 250 0 0 {name=M22 L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 220 0 0 {name=l29 lab=steer}
C {lab_pin.sym} 1420 250 0 0 {name=l30 lab=steer}
C {lab_pin.sym} 1460 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1460 250 0 0 {name=l32 lab=VSS}
T {2 units: steered current diode} 1480 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R3 W=0.69 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1800 30 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 1780 0 0 0 {name=l35 lab=VSS}
T {about 94 kOhm: vref at half the supply} 1840 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=R4 W=0.69 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 220 0 0 {name=l36 lab=vref}
C {lab_pin.sym} 1800 280 0 0 {name=l37 lab=divider}
C {lab_pin.sym} 1780 250 0 0 {name=l38 lab=VSS}
T {matches R3} 1840 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 750 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l39 lab=pload_plus}
C {lab_pin.sym} 340 750 0 0 {name=l40 lab=vctrl}
C {lab_pin.sym} 380 780 0 0 {name=l41 lab=ntail}
C {lab_pin.sym} 380 750 0 0 {name=l42 lab=VSS}
T {4/0.5: upper input range} 400 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 750 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 720 0 0 {name=l43 lab=pload_minus}
C {lab_pin.sym} 700 750 0 0 {name=l44 lab=sense}
C {lab_pin.sym} 740 780 0 0 {name=l45 lab=ntail}
C {lab_pin.sym} 740 750 0 0 {name=l46 lab=VSS}
T {matches M8} 760 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 750 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 720 0 0 {name=l47 lab=ptail}
C {lab_pin.sym} 1060 750 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 1100 780 0 0 {name=l49 lab=nload_plus}
C {lab_pin.sym} 1100 750 0 0 {name=l50 lab=ptail}
T {lvt 8/0.5, own well: input to 0.5 V} 1120 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 750 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 720 0 0 {name=l51 lab=ptail}
C {lab_pin.sym} 1420 750 0 0 {name=l52 lab=sense}
C {lab_pin.sym} 1460 780 0 0 {name=l53 lab=nload_minus}
C {lab_pin.sym} 1460 750 0 0 {name=l54 lab=ptail}
T {matches M10} 1480 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 500 0 0 {name=M12 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 340 500 0 0 {name=l56 lab=pload_plus}
C {lab_pin.sym} 380 530 0 0 {name=l57 lab=pload_plus}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=VDD}
T {fold diode, L=0.35 for speed} 400 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M13 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=l60 lab=pload_plus}
C {lab_pin.sym} 1820 530 0 0 {name=l61 lab=nload_minus}
C {lab_pin.sym} 1820 500 0 0 {name=l62 lab=VDD}
T {folds M8 into nload_minus} 1840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 700 500 0 0 {name=l64 lab=pload_minus}
C {lab_pin.sym} 740 530 0 0 {name=l65 lab=pload_minus}
C {lab_pin.sym} 740 500 0 0 {name=l66 lab=VDD}
T {fold diode, L=0.35 for speed} 760 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 500 0 0 {name=M15 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 470 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2140 500 0 0 {name=l68 lab=pload_minus}
C {lab_pin.sym} 2180 530 0 0 {name=l69 lab=drive}
C {lab_pin.sym} 2180 500 0 0 {name=l70 lab=VDD}
T {output source, matches M14} 2200 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=M16 L=0.35 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l71 lab=nload_plus}
C {lab_pin.sym} 1060 1000 0 0 {name=l72 lab=nload_plus}
C {lab_pin.sym} 1100 1030 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1100 1000 0 0 {name=l74 lab=VSS}
T {6/0.35: low gate voltage leaves M10 drain room at ff, 125 C} 1120 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M17 L=0.35 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l75 lab=pload_minus}
C {lab_pin.sym} 1780 1000 0 0 {name=l76 lab=nload_plus}
C {lab_pin.sym} 1820 1030 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l78 lab=VSS}
T {folds M10 into pload_minus} 1840 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=M18 L=0.35 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l79 lab=nload_minus}
C {lab_pin.sym} 1420 1000 0 0 {name=l80 lab=nload_minus}
C {lab_pin.sym} 1460 1030 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1460 1000 0 0 {name=l82 lab=VSS}
T {fold diode, matches M16} 1480 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=M19 L=0.35 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 970 0 0 {name=l83 lab=drive}
C {lab_pin.sym} 2140 1000 0 0 {name=l84 lab=nload_minus}
C {lab_pin.sym} 2180 1030 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2180 1000 0 0 {name=l86 lab=VSS}
T {output sink, matches M18} 2200 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 500 0 0 {name=C1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2520 530 0 0 {name=l88 lab=zero}
T {0.4 pF to VDD: dominant pole} 2560 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 750 0 0 {name=R2 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 720 0 0 {name=l89 lab=drive}
C {lab_pin.sym} 2520 780 0 0 {name=l90 lab=zero}
C {lab_pin.sym} 2500 750 0 0 {name=l91 lab=VSS}
T {about 1.4 kOhm: zero for phase margin at 1.2 V} 2560 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 250 0 0 {name=M20 L=1 W=6 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 220 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 2860 250 0 0 {name=l93 lab=drive}
C {lab_pin.sym} 2900 280 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 2900 250 0 0 {name=l95 lab=VDD}
T {8 units: saturated at 1.2 V from 1.71 V} 2920 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 250 0 0 {name=M21 L=1 W=6 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 220 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 3220 250 0 0 {name=l97 lab=drive}
C {lab_pin.sym} 3260 280 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 3260 250 0 0 {name=l99 lab=VDD}
T {8 units: full copy of M20, 4:1 in the sink mirror} 3280 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 750 0 0 {name=R1 W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 720 0 0 {name=l100 lab=sense}
C {lab_pin.sym} 2880 780 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2860 750 0 0 {name=l102 lab=VSS}
T {about 10 kOhm to VSS: no offset node, linear to 0.5 V} 2920 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 750 0 0 {name=M23 L=2 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 720 0 0 {name=l103 lab=mirror}
C {lab_pin.sym} 3220 750 0 0 {name=l104 lab=mirror}
C {lab_pin.sym} 3260 780 0 0 {name=l105 lab=diode_source}
C {lab_pin.sym} 3260 750 0 0 {name=l106 lab=VSS}
T {4 units of M24: wide for a low vdsat over R5} 3280 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 750 0 0 {name=M24 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 720 0 0 {name=l107 lab=ifine}
C {lab_pin.sym} 3580 750 0 0 {name=l108 lab=mirror}
C {lab_pin.sym} 3620 780 0 0 {name=l109 lab=output_source}
C {lab_pin.sym} 3620 750 0 0 {name=l110 lab=VSS}
T {8/2 over R6: low vdsat keeps the ifine margin} 3640 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1000 0 0 {name=R5 W=0.69 L=12 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 3240 970 0 0 {name=l151 lab=diode_source}
C {lab_pin.sym} 3240 1030 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 3220 1000 0 0 {name=l153 lab=VSS}
T {4 units of R6} 3280 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1000 0 0 {name=R6 W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 970 0 0 {name=l154 lab=output_source}
C {lab_pin.sym} 3600 1030 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3580 1000 0 0 {name=l156 lab=VSS}
T {about 6.2 kOhm: lowers M24 noise at ifine} 3640 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l112 lab=en}
C {lab_pin.sym} 20 1430 0 0 {name=l113 lab=en_b}
C {lab_pin.sym} 20 1400 0 0 {name=l114 lab=VDD}
T {minimum inverter} 40 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l115 lab=en_b}
C {lab_pin.sym} -20 1650 0 0 {name=l116 lab=en}
C {lab_pin.sym} 20 1680 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 20 1650 0 0 {name=l118 lab=VSS}
T {minimum inverter} 40 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1650 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1620 0 0 {name=l119 lab=nbias}
C {lab_pin.sym} 340 1650 0 0 {name=l120 lab=en_b}
C {lab_pin.sym} 380 1680 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 380 1650 0 0 {name=l122 lab=VSS}
T {off clamp} 400 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 700 1400 0 0 {name=l124 lab=en}
C {lab_pin.sym} 740 1430 0 0 {name=l125 lab=pbias}
C {lab_pin.sym} 740 1400 0 0 {name=l126 lab=VDD}
T {off clamp} 760 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1100 1430 0 0 {name=l129 lab=drive}
C {lab_pin.sym} 1100 1400 0 0 {name=l130 lab=VDD}
T {off clamp} 1120 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1650 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1620 0 0 {name=l131 lab=mirror}
C {lab_pin.sym} 1420 1650 0 0 {name=l132 lab=en_b}
C {lab_pin.sym} 1460 1680 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1460 1650 0 0 {name=l134 lab=VSS}
T {off clamp} 1480 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1650 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1620 0 0 {name=l135 lab=divider}
C {lab_pin.sym} 1780 1650 0 0 {name=l136 lab=en}
C {lab_pin.sym} 1820 1680 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1820 1650 0 0 {name=l138 lab=VSS}
T {divider off in standby, 1% of R4} 1840 1580 0 0 0.15 0.15 {}
T {M7 hands the tail current to the nmos pair as vctrl passes vref, so the
loop crossover stays between 75 and 200 MHz over 0.5 to 1.2 V at every corner.} 1400 -320 0 0 0.2 0.2 {}
T {M21 copies the whole M20 current, charging current of sense included,
so the sense node pole does not reach ifine. Keep M20 and M21 on one gate node.} 2840 -80 0 0 0.2 0.2 {}
C {capa.sym} 3960 250 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 220 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 3960 280 0 0 {name=l140 lab=VSS}
T {estimated wire load} 4000 180 0 0 0.15 0.15 {}
C {capa.sym} 3960 750 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 720 0 0 {name=l141 lab=ifine}
C {lab_pin.sym} 3960 780 0 0 {name=l142 lab=VSS}
T {estimated wire load} 4000 680 0 0 0.15 0.15 {}
C {capa.sym} 3960 1400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3960 1370 0 0 {name=l143 lab=ib_gm}
C {lab_pin.sym} 3960 1430 0 0 {name=l144 lab=VSS}
T {estimated wire load} 4000 1330 0 0 0.15 0.15 {}
C {capa.sym} 4320 250 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 220 0 0 {name=l145 lab=sense}
C {lab_pin.sym} 4320 280 0 0 {name=l146 lab=VSS}
T {estimated wire load} 4360 180 0 0 0.15 0.15 {}
C {capa.sym} 4320 750 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 720 0 0 {name=l147 lab=drive}
C {lab_pin.sym} 4320 780 0 0 {name=l148 lab=VSS}
T {estimated wire load} 4360 680 0 0 0.15 0.15 {}
C {capa.sym} 4320 1400 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 1370 0 0 {name=l149 lab=mirror}
C {lab_pin.sym} 4320 1430 0 0 {name=l150 lab=VSS}
T {estimated wire load} 4360 1330 0 0 0.15 0.15 {}
