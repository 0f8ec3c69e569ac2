v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch   duty-correcting ring output buffer
------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -720 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -680 0 0 {name=p4 lab=in}
C {opin.sym} -300 -640 0 0 {name=p5 lab=fout}
C {opin.sym} -300 -600 0 0 {name=p6 lab=fdiv}
T {----------------------------------------
INPUT RAMP AND TRIP REFERENCE
----------------------------------------} 0 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C_in W=3.6 L=3.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=u}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=in}
T {27 fF, 1 ns with R_bias: blocks the ring's DC level} 50 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R_ramp W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=u}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=x}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=VSS}
T {10 kOhm with C_ramp: edges become ramps} 350 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C_ramp W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l6 lab=x}
C {lab_pin.sym} 600 -370 0 0 {name=l7 lab=VSS}
T {19 fF: swamps the MN1 gate} 650 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=R_bias W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -430 0 0 {name=l8 lab=r}
C {lab_pin.sym} 900 -370 0 0 {name=l9 lab=u}
C {lab_pin.sym} 880 -400 0 0 {name=l10 lab=VSS}
T {38 kOhm: in sits at the replica trip} 950 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP_rep L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l12 lab=r}
C {lab_pin.sym} 1220 -370 0 0 {name=l13 lab=r}
C {lab_pin.sym} 1220 -400 0 0 {name=l14 lab=VDD}
T {copy of MP1: trip reference} 1250 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -400 0 0 {name=MN_rep L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l15 lab=r}
C {lab_pin.sym} 1480 -400 0 0 {name=l16 lab=r}
C {lab_pin.sym} 1520 -370 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 1520 -400 0 0 {name=l18 lab=VSS}
T {1.5 x MN1: trip set below the slicers for even duty of the drawn cco} 1550 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C_rep W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l19 lab=r}
C {lab_pin.sym} 1800 -370 0 0 {name=l20 lab=VSS}
T {212 fF: holds r against R_bias ripple} 1850 -460 0 0 0.15 0.15 {}
T {----------------------------------------
SLICERS
----------------------------------------} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=x}
C {lab_pin.sym} 20 130 0 0 {name=l23 lab=a}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=VDD}
T {3/1 with LVT MN1: gain at ss, -40 C, 1.8 GHz} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=a}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=x}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=VSS}
T {LVT: gain at ss, -40 C, 1.8 GHz} 350 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C_mid W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 600 130 0 0 {name=l30 lab=a}
T {43 fF: recentres a for the second slicer} 650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R_mid W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l31 lab=r}
C {lab_pin.sym} 900 130 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 880 100 0 0 {name=l33 lab=VSS}
T {38 kOhm: x2 sits at the replica trip} 950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MP2 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 1220 130 0 0 {name=l36 lab=c}
C {lab_pin.sym} 1220 100 0 0 {name=l37 lab=VDD}
T {copy of MP1} 1250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l38 lab=c}
C {lab_pin.sym} 1480 100 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 1520 130 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l41 lab=VSS}
T {copy of MN1} 1550 40 0 0 0.15 0.15 {}
T {----------------------------------------
DRIVERS
----------------------------------------} 0 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=c}
C {lab_pin.sym} 20 630 0 0 {name=l44 lab=d}
C {lab_pin.sym} 20 600 0 0 {name=l45 lab=VDD}
T {fanout 2} 50 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN3 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l46 lab=d}
C {lab_pin.sym} 280 600 0 0 {name=l47 lab=c}
C {lab_pin.sym} 320 630 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l49 lab=VSS}
T {fanout 2} 350 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP4 L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l51 lab=d}
C {lab_pin.sym} 620 630 0 0 {name=l52 lab=b}
C {lab_pin.sym} 620 600 0 0 {name=l53 lab=VDD}
T {fanout 2.5 toward the driver} 650 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN4 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l54 lab=b}
C {lab_pin.sym} 880 600 0 0 {name=l55 lab=d}
C {lab_pin.sym} 920 630 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l57 lab=VSS}
T {fanout 2.5 toward the driver} 950 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP5 L=0.15 W=22.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l59 lab=b}
C {lab_pin.sym} 1220 630 0 0 {name=l60 lab=fout}
C {lab_pin.sym} 1220 600 0 0 {name=l61 lab=VDD}
T {wide: centres fout duty into 100 fF} 1250 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN5 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l62 lab=fout}
C {lab_pin.sym} 1480 600 0 0 {name=l63 lab=b}
C {lab_pin.sym} 1520 630 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l65 lab=VSS}
T {100 fF rail to rail, 1.6 GHz} 1550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MP6 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l67 lab=d}
C {lab_pin.sym} 1820 630 0 0 {name=l68 lab=fdiv}
C {lab_pin.sym} 1820 600 0 0 {name=l69 lab=VDD}
T {drives first divider cell} 1850 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MN6 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l70 lab=fdiv}
C {lab_pin.sym} 2080 600 0 0 {name=l71 lab=d}
C {lab_pin.sym} 2120 630 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l73 lab=VSS}
T {drives first divider cell} 2150 540 0 0 0.15 0.15 {}
T {----------------------------------------
STANDBY AND WAKE
----------------------------------------} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN_en L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l80a lab=rs}
C {lab_pin.sym} -20 1100 0 0 {name=l80b lab=en}
C {lab_pin.sym} 20 1130 0 0 {name=l80c lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l80d lab=VSS}
T {cuts the replica current in standby} 50 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MP_off L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l81a lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l81b lab=en}
C {lab_pin.sym} 320 1130 0 0 {name=l81c lab=r}
C {lab_pin.sym} 320 1100 0 0 {name=l81d lab=VDD}
T {r, u, x and x2 rest at VDD in standby} 350 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MP_hold L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l82a lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l82b lab=en}
C {lab_pin.sym} 620 1130 0 0 {name=l82c lab=hold}
C {lab_pin.sym} 620 1100 0 0 {name=l82d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MN_hold L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l83a lab=hold}
C {lab_pin.sym} 880 1100 0 0 {name=l83b lab=en}
C {lab_pin.sym} 920 1130 0 0 {name=l83c lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=l83d lab=VSS}
T {weak: hold falls 1 to 3 ns after en} 950 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=C_hold W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l84a lab=hold}
C {lab_pin.sym} 1200 1130 0 0 {name=l84b lab=VSS}
T {13 fF} 1250 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=MP_holdb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l85a lab=VDD}
C {lab_pin.sym} 1480 1100 0 0 {name=l85b lab=hold}
C {lab_pin.sym} 1520 1130 0 0 {name=l85c lab=hold_b}
C {lab_pin.sym} 1520 1100 0 0 {name=l85d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MN_holdb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l86a lab=hold_b}
C {lab_pin.sym} 1780 1100 0 0 {name=l86b lab=hold}
C {lab_pin.sym} 1820 1130 0 0 {name=l86c lab=VSS}
C {lab_pin.sym} 1820 1100 0 0 {name=l86d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1100 0 0 {name=MP_clamp_u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l87a lab=r}
C {lab_pin.sym} 2080 1100 0 0 {name=l87b lab=hold_b}
C {lab_pin.sym} 2120 1130 0 0 {name=l87c lab=u}
C {lab_pin.sym} 2120 1100 0 0 {name=l87d lab=VDD}
T {pulls u down to r until hold falls} 2150 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1100 0 0 {name=MP_clamp_x2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l88a lab=r}
C {lab_pin.sym} 2380 1100 0 0 {name=l88b lab=hold_b}
C {lab_pin.sym} 2420 1130 0 0 {name=l88c lab=x2}
C {lab_pin.sym} 2420 1100 0 0 {name=l88d lab=VDD}
T {pulls x2 down to r until hold falls} 2450 1040 0 0 0.15 0.15 {}
