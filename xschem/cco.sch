v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cco.sch   three-stage starved ring with band DAC
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=charge}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=band4}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=band3}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=band2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=band1}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=band0}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=ib_cco}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=ifine}
C {opin.sym} -600 -70 0 0 {name=p12 lab=out}
T {----------------------------------------
RING AND SUMMING-NODE MIRROR
----------------------------------------} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=Mp_sum L=2 W=4 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 lab=sumd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=ifine}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {L=2: overdrive for low noise} 50 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=Mp_src1 L=2 W=4 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l5 lab=vs1}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=ifine}
C {lab_pin.sym} 320 -530 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=VDD}
T {half of Mp_sum, long L for output resistance} 350 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=Mp_src2 L=2 W=4 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l9 lab=vs2}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=ifine}
C {lab_pin.sym} 620 -530 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l12 lab=VDD}
T {half of Mp_sum, long L for output resistance} 650 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=Mp_src3 L=2 W=4 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l13 lab=vs3}
C {lab_pin.sym} 880 -500 0 0 {name=l14 lab=ifine}
C {lab_pin.sym} 920 -530 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 -500 0 0 {name=l16 lab=VDD}
T {half of Mp_sum, long L for output resistance} 950 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=Mp_sumc L=1 W=4 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 0 {name=l17 lab=ifine}
C {lab_pin.sym} 1180 -500 0 0 {name=l18 lab=r_ref}
C {lab_pin.sym} 1220 -530 0 0 {name=l19 lab=sumd}
C {lab_pin.sym} 1220 -500 0 0 {name=l20 lab=VDD}
T {drain held from VSS: Vsd follows VDD as in Mp_src} 1250 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mp_inv1 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l21 lab=n1}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=n3}
C {lab_pin.sym} 20 -330 0 0 {name=l23 lab=vs1}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=vs1}
T {min L: band 31 speed at ss, -40 C} 50 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mp_inv2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 280 -300 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 320 -330 0 0 {name=l27 lab=vs2}
C {lab_pin.sym} 320 -300 0 0 {name=l28 lab=vs2}
T {min L: band 31 speed at ss, -40 C} 350 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mp_inv3 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 620 -330 0 0 {name=l31 lab=vs3}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=vs3}
T {min L: band 31 speed at ss, -40 C} 650 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=Mn_inv1 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=tail1}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=VSS}
T {LVT: fall edge at ss, -40 C} 50 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=Mn_inv2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 280 -100 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 320 -70 0 0 {name=l39 lab=tail2}
C {lab_pin.sym} 320 -100 0 0 {name=l40 lab=VSS}
T {LVT: fall edge at ss, -40 C} 350 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=Mn_inv3 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 620 -70 0 0 {name=l43 lab=tail3}
C {lab_pin.sym} 620 -100 0 0 {name=l44 lab=VSS}
T {LVT: fall edge at ss, -40 C} 650 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mn_vs1 L=1 W=5 nf=1 mult=19 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l46 lab=vs1}
C {lab_pin.sym} 20 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l48 lab=VSS}
T {0.8 pF: holds the source in saturation} 50 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mn_vs2 L=1 W=5 nf=1 mult=19 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l50 lab=vs2}
C {lab_pin.sym} 320 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l52 lab=VSS}
T {0.8 pF: holds the source in saturation} 350 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mn_vs3 L=1 W=5 nf=1 mult=19 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l54 lab=vs3}
C {lab_pin.sym} 620 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l56 lab=VSS}
T {0.8 pF: holds the source in saturation} 650 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mn_en1 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l57 lab=tail1}
C {lab_pin.sym} -20 300 0 0 {name=l58 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l60 lab=VSS}
T {same pull-down in every stage} 50 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mn_en2 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l61 lab=tail2}
C {lab_pin.sym} 280 300 0 0 {name=l62 lab=en}
C {lab_pin.sym} 320 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l64 lab=VSS}
T {same pull-down in every stage} 350 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mn_en3 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l65 lab=tail3}
C {lab_pin.sym} 580 300 0 0 {name=l66 lab=en}
C {lab_pin.sym} 620 330 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l68 lab=VSS}
T {same pull-down in every stage} 650 250 0 0 0.15 0.15 {}
T {----------------------------------------
ENABLE AND OUTPUT
----------------------------------------} 0 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mn_hold1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l75 lab=n1}
C {lab_pin.sym} -20 800 0 0 {name=l76 lab=en_b}
C {lab_pin.sym} 20 830 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l78 lab=VSS}
T {holds n1 low: the tap and stage 2 rest} 50 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=Mp_hold2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l79 lab=n2}
C {lab_pin.sym} 280 800 0 0 {name=l80 lab=en}
C {lab_pin.sym} 320 770 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 320 800 0 0 {name=l82 lab=VDD}
T {holds n2 high: the ring starts on one edge} 350 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Mp_hold3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l79c lab=n3}
C {lab_pin.sym} 1180 800 0 0 {name=l80c lab=en}
C {lab_pin.sym} 1220 770 0 0 {name=l81c lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l82c lab=VDD}
T {holds n3 high: no tap current in standby} 1250 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mp_enb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l83 lab=en_b}
C {lab_pin.sym} 580 800 0 0 {name=l84 lab=en}
C {lab_pin.sym} 620 770 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l86 lab=VDD}
T {en complement} 650 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mn_enb L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l87 lab=en_b}
C {lab_pin.sym} 880 800 0 0 {name=l88 lab=en}
C {lab_pin.sym} 920 830 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l90 lab=VSS}
T {en complement} 950 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mp_tap1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=ltMp_tap1d lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=ltMp_tap1g lab=n1}
C {lab_pin.sym} 20 970 0 0 {name=ltMp_tap1s lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=ltMp_tap1b lab=VDD}
T {1/12 of a ring PMOS: light load on n1} 50 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=Mn_tap1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=ltMn_tap1d lab=out}
C {lab_pin.sym} 280 1000 0 0 {name=ltMn_tap1g lab=n1}
C {lab_pin.sym} 320 1030 0 0 {name=ltMn_tap1s lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=ltMn_tap1b lab=VSS}
T {LVT, as wide as the pfet: trips low in the swing of n1} 350 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mp_tap2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=ltMp_tap2d lab=tap2}
C {lab_pin.sym} 580 1000 0 0 {name=ltMp_tap2g lab=n2}
C {lab_pin.sym} 620 970 0 0 {name=ltMp_tap2s lab=VDD}
C {lab_pin.sym} 620 1000 0 0 {name=ltMp_tap2b lab=VDD}
T {copy of the tap: loads n2 as n1} 650 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=Mn_tap2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=ltMn_tap2d lab=tap2}
C {lab_pin.sym} 880 1000 0 0 {name=ltMn_tap2g lab=n2}
C {lab_pin.sym} 920 1030 0 0 {name=ltMn_tap2s lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=ltMn_tap2b lab=VSS}
T {copy of the tap} 950 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Mp_tap3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=ltMp_tap3d lab=tap3}
C {lab_pin.sym} 1180 1000 0 0 {name=ltMp_tap3g lab=n3}
C {lab_pin.sym} 1220 970 0 0 {name=ltMp_tap3s lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=ltMp_tap3b lab=VDD}
T {copy of the tap: loads n3 as n1} 1250 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=Mn_tap3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=ltMn_tap3d lab=tap3}
C {lab_pin.sym} 1480 1000 0 0 {name=ltMn_tap3g lab=n3}
C {lab_pin.sym} 1520 1030 0 0 {name=ltMn_tap3s lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=ltMn_tap3b lab=VSS}
T {copy of the tap} 1550 950 0 0 0.15 0.15 {}
T {----------------------------------------
BAND DAC AND REFERENCE FILTER
----------------------------------------} 0 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mn_ref L=4 W=2.2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=ib_cco}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=ib_cco}
C {lab_pin.sym} 20 1530 0 0 {name=l111 lab=r_ref}
C {lab_pin.sym} 20 1500 0 0 {name=l112 lab=VSS}
T {4 units, 10% wide: 20 uA in, 4.5 uA a unit} 50 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R_deg_ref W=0.35 L=50 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 1470 0 0 {name=l113 lab=r_ref}
C {lab_pin.sym} 300 1530 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 280 1500 0 0 {name=l115 lab=VSS}
T {matches the unit degeneration} 350 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R_filt W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l116 lab=ib_cco}
C {lab_pin.sym} 600 1530 0 0 {name=l117 lab=ngate}
C {lab_pin.sym} 580 1500 0 0 {name=l118 lab=VSS}
T {about 200 kOhm with C_filt: 20 kHz} 650 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1500 0 0 {name=Mn_charge L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l119 lab=ib_cco}
C {lab_pin.sym} 880 1500 0 0 {name=l120 lab=charge}
C {lab_pin.sym} 920 1530 0 0 {name=l121 lab=ngate}
C {lab_pin.sym} 920 1500 0 0 {name=l122 lab=VSS}
T {LVT, wide: shorts R_filt up to 1.1 V at ss, -40 C} 950 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=Mp_charge L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l123 lab=ib_cco}
C {lab_pin.sym} 1180 1500 0 0 {name=l124 lab=charge_b}
C {lab_pin.sym} 1220 1470 0 0 {name=l125 lab=ngate}
C {lab_pin.sym} 1220 1500 0 0 {name=l126 lab=VDD}
T {LVT, wide: about 1.6 kOhm near the final gate at ss, -40 C} 1250 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=Mp_chb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l127 lab=charge_b}
C {lab_pin.sym} 1480 1500 0 0 {name=l128 lab=charge}
C {lab_pin.sym} 1520 1470 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1520 1500 0 0 {name=l130 lab=VDD}
T {charge complement} 1550 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=Mn_chb L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l131 lab=charge_b}
C {lab_pin.sym} 1780 1500 0 0 {name=l132 lab=charge}
C {lab_pin.sym} 1820 1530 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1820 1500 0 0 {name=l134 lab=VSS}
T {charge complement} 1850 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=C_filt W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l135 lab=ngate}
C {lab_pin.sym} 2100 1530 0 0 {name=l136 lab=VSS}
T {about 40 pF} 2150 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=Mn_sw_f L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l137 lab=ifine}
C {lab_pin.sym} -20 1700 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 20 1730 0 0 {name=l139 lab=x_f}
C {lab_pin.sym} 20 1700 0 0 {name=l140 lab=VSS}
T {always on, matches switch drop} 50 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=Mn_sw_b0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l141 lab=ifine}
C {lab_pin.sym} 280 1700 0 0 {name=l142 lab=band0}
C {lab_pin.sym} 320 1730 0 0 {name=l143 lab=x_b0}
C {lab_pin.sym} 320 1700 0 0 {name=l144 lab=VSS}
T {steers to the ring, W scales with units} 350 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=Mn_sw_b1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l145 lab=ifine}
C {lab_pin.sym} 580 1700 0 0 {name=l146 lab=band1}
C {lab_pin.sym} 620 1730 0 0 {name=l147 lab=x_b1}
C {lab_pin.sym} 620 1700 0 0 {name=l148 lab=VSS}
T {steers to the ring, W scales with units} 650 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=Mn_sw_b2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l149 lab=ifine}
C {lab_pin.sym} 880 1700 0 0 {name=l150 lab=band2}
C {lab_pin.sym} 920 1730 0 0 {name=l151 lab=x_b2}
C {lab_pin.sym} 920 1700 0 0 {name=l152 lab=VSS}
T {steers to the ring, W scales with units} 950 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=Mn_sw_b3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l153 lab=ifine}
C {lab_pin.sym} 1180 1700 0 0 {name=l154 lab=band3}
C {lab_pin.sym} 1220 1730 0 0 {name=l155 lab=x_b3}
C {lab_pin.sym} 1220 1700 0 0 {name=l156 lab=VSS}
T {steers to the ring, W scales with units} 1250 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=Mn_sw_b4 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l157 lab=ifine}
C {lab_pin.sym} 1480 1700 0 0 {name=l158 lab=band4}
C {lab_pin.sym} 1520 1730 0 0 {name=l159 lab=x_b4}
C {lab_pin.sym} 1520 1700 0 0 {name=l160 lab=VSS}
T {steers to the ring, W scales with units} 1550 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=Mn_dump_b0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l162 lab=band0_b}
C {lab_pin.sym} 20 1930 0 0 {name=l163 lab=x_b0}
C {lab_pin.sym} 20 1900 0 0 {name=l164 lab=VSS}
T {steers to VDD: unit current never stops} 50 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=Mn_dump_b1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 280 1900 0 0 {name=l166 lab=band1_b}
C {lab_pin.sym} 320 1930 0 0 {name=l167 lab=x_b1}
C {lab_pin.sym} 320 1900 0 0 {name=l168 lab=VSS}
T {steers to VDD: unit current never stops} 350 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=Mn_dump_b2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l170 lab=band2_b}
C {lab_pin.sym} 620 1930 0 0 {name=l171 lab=x_b2}
C {lab_pin.sym} 620 1900 0 0 {name=l172 lab=VSS}
T {steers to VDD: unit current never stops} 650 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=Mn_dump_b3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 880 1900 0 0 {name=l174 lab=band3_b}
C {lab_pin.sym} 920 1930 0 0 {name=l175 lab=x_b3}
C {lab_pin.sym} 920 1900 0 0 {name=l176 lab=VSS}
T {steers to VDD: unit current never stops} 950 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=Mn_dump_b4 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l178 lab=band4_b}
C {lab_pin.sym} 1220 1930 0 0 {name=l179 lab=x_b4}
C {lab_pin.sym} 1220 1900 0 0 {name=l180 lab=VSS}
T {steers to VDD: unit current never stops} 1250 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=Mn_unit_f L=4 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l181 lab=x_f}
C {lab_pin.sym} -20 2100 0 0 {name=l182 lab=ngate}
C {lab_pin.sym} 20 2130 0 0 {name=l183 lab=r_f}
C {lab_pin.sym} 20 2100 0 0 {name=l184 lab=VSS}
T {3 units: span 4.5 to 1 with the fine current} 50 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=Mn_unit_b0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l185 lab=x_b0}
C {lab_pin.sym} 280 2100 0 0 {name=l186 lab=ngate}
C {lab_pin.sym} 320 2130 0 0 {name=l187 lab=r_b0}
C {lab_pin.sym} 320 2100 0 0 {name=l188 lab=VSS}
T {1 unit} 350 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=Mn_unit_b1 L=4 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l189 lab=x_b1}
C {lab_pin.sym} 580 2100 0 0 {name=l190 lab=ngate}
C {lab_pin.sym} 620 2130 0 0 {name=l191 lab=r_b1}
C {lab_pin.sym} 620 2100 0 0 {name=l192 lab=VSS}
T {2 units} 650 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=Mn_unit_b2 L=4 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l193 lab=x_b2}
C {lab_pin.sym} 880 2100 0 0 {name=l194 lab=ngate}
C {lab_pin.sym} 920 2130 0 0 {name=l195 lab=r_b2}
C {lab_pin.sym} 920 2100 0 0 {name=l196 lab=VSS}
T {4 units} 950 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Mn_unit_b3 L=4 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l197 lab=x_b3}
C {lab_pin.sym} 1180 2100 0 0 {name=l198 lab=ngate}
C {lab_pin.sym} 1220 2130 0 0 {name=l199 lab=r_b3}
C {lab_pin.sym} 1220 2100 0 0 {name=l200 lab=VSS}
T {8 units} 1250 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=Mn_unit_b4 L=4 W=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l201 lab=x_b4}
C {lab_pin.sym} 1480 2100 0 0 {name=l202 lab=ngate}
C {lab_pin.sym} 1520 2130 0 0 {name=l203 lab=r_b4}
C {lab_pin.sym} 1520 2100 0 0 {name=l204 lab=VSS}
T {16 units} 1550 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2300 0 0 {name=R_deg_f W=0.35 L=50 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 0 2270 0 0 {name=l205 lab=r_f}
C {lab_pin.sym} 0 2330 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} -20 2300 0 0 {name=l207 lab=VSS}
T {degeneration: lower noise} 50 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 2300 0 0 {name=R_deg_b0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2270 0 0 {name=l208 lab=r_b0}
C {lab_pin.sym} 300 2330 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 280 2300 0 0 {name=l210 lab=VSS}
T {degeneration: lower noise} 350 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 2300 0 0 {name=R_deg_b1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 600 2270 0 0 {name=l211 lab=r_b1}
C {lab_pin.sym} 600 2330 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 580 2300 0 0 {name=l213 lab=VSS}
T {degeneration: lower noise} 650 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 2300 0 0 {name=R_deg_b2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 900 2270 0 0 {name=l214 lab=r_b2}
C {lab_pin.sym} 900 2330 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 880 2300 0 0 {name=l216 lab=VSS}
T {degeneration: lower noise} 950 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2300 0 0 {name=R_deg_b3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1200 2270 0 0 {name=l217 lab=r_b3}
C {lab_pin.sym} 1200 2330 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1180 2300 0 0 {name=l219 lab=VSS}
T {degeneration: lower noise} 1250 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2300 0 0 {name=R_deg_b4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 1500 2270 0 0 {name=l220 lab=r_b4}
C {lab_pin.sym} 1500 2330 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1480 2300 0 0 {name=l222 lab=VSS}
T {degeneration: lower noise} 1550 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=Mp_inv_b0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l223 lab=band0_b}
C {lab_pin.sym} -20 2500 0 0 {name=l224 lab=band0}
C {lab_pin.sym} 20 2470 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 20 2500 0 0 {name=l226 lab=VDD}
T {band0 complement} 50 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2500 0 0 {name=Mn_inv_b0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2470 0 0 {name=l227 lab=band0_b}
C {lab_pin.sym} 280 2500 0 0 {name=l228 lab=band0}
C {lab_pin.sym} 320 2530 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 320 2500 0 0 {name=l230 lab=VSS}
T {band0 complement} 350 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=Mp_inv_b1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l231 lab=band1_b}
C {lab_pin.sym} 580 2500 0 0 {name=l232 lab=band1}
C {lab_pin.sym} 620 2470 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 620 2500 0 0 {name=l234 lab=VDD}
T {band1 complement} 650 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=Mn_inv_b1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2470 0 0 {name=l235 lab=band1_b}
C {lab_pin.sym} 880 2500 0 0 {name=l236 lab=band1}
C {lab_pin.sym} 920 2530 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 920 2500 0 0 {name=l238 lab=VSS}
T {band1 complement} 950 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=Mp_inv_b2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 0 {name=l239 lab=band2_b}
C {lab_pin.sym} 1180 2500 0 0 {name=l240 lab=band2}
C {lab_pin.sym} 1220 2470 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1220 2500 0 0 {name=l242 lab=VDD}
T {band2 complement} 1250 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=Mn_inv_b2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l243 lab=band2_b}
C {lab_pin.sym} 1480 2500 0 0 {name=l244 lab=band2}
C {lab_pin.sym} 1520 2530 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1520 2500 0 0 {name=l246 lab=VSS}
T {band2 complement} 1550 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2500 0 0 {name=Mp_inv_b3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 0 {name=l247 lab=band3_b}
C {lab_pin.sym} 1780 2500 0 0 {name=l248 lab=band3}
C {lab_pin.sym} 1820 2470 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1820 2500 0 0 {name=l250 lab=VDD}
T {band3 complement} 1850 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2500 0 0 {name=Mn_inv_b3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 0 {name=l251 lab=band3_b}
C {lab_pin.sym} 2080 2500 0 0 {name=l252 lab=band3}
C {lab_pin.sym} 2120 2530 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2120 2500 0 0 {name=l254 lab=VSS}
T {band3 complement} 2150 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2500 0 0 {name=Mp_inv_b4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2530 0 0 {name=l255 lab=band4_b}
C {lab_pin.sym} 2380 2500 0 0 {name=l256 lab=band4}
C {lab_pin.sym} 2420 2470 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 2420 2500 0 0 {name=l258 lab=VDD}
T {band4 complement} 2450 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2500 0 0 {name=Mn_inv_b4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2470 0 0 {name=l259 lab=band4_b}
C {lab_pin.sym} 2680 2500 0 0 {name=l260 lab=band4}
C {lab_pin.sym} 2720 2530 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 2720 2500 0 0 {name=l262 lab=VSS}
T {band4 complement} 2750 2450 0 0 0.15 0.15 {}
