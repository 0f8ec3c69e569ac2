v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch   reset flip-flop phase-frequency detector
------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -580 0 0 {name=p4 lab=ref}
C {ipin.sym} -300 -540 0 0 {name=p5 lab=div}
C {opin.sym} -300 -500 0 0 {name=p6 lab=up}
C {opin.sym} -300 -460 0 0 {name=p7 lab=upb}
C {opin.sym} -300 -420 0 0 {name=p8 lab=dn}
C {opin.sym} -300 -380 0 0 {name=p9 lab=dnb}
T {------------------------------------------------------------
wire loads
------------------------------------------------------------} 0 -760 0 0 0.3 0.3 {}
C {capa.sym} 0 -640 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -670 0 0 {name=lw1a lab=ref}
C {lab_pin.sym} 0 -610 0 0 {name=lw1b lab=VSS}
T {estimated wire load} 30 -660 0 0 0.15 0.15 {}
C {capa.sym} 260 -640 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 -670 0 0 {name=lw2a lab=div}
C {lab_pin.sym} 260 -610 0 0 {name=lw2b lab=VSS}
T {estimated wire load} 290 -660 0 0 0.15 0.15 {}
C {capa.sym} 520 -640 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 -670 0 0 {name=lw3a lab=rstn}
C {lab_pin.sym} 520 -610 0 0 {name=lw3b lab=VSS}
T {estimated wire load} 550 -660 0 0 0.15 0.15 {}
C {capa.sym} 780 -640 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 -670 0 0 {name=lw4a lab=rst}
C {lab_pin.sym} 780 -610 0 0 {name=lw4b lab=VSS}
T {estimated wire load} 810 -660 0 0 0.15 0.15 {}
T {------------------------------------------------------------
ref receiver and reset flip-flop
------------------------------------------------------------} -400 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MP_ref1 L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=ref}
C {lab_pin.sym} -180 -270 0 1 {name=l3 lab=ref_ckb}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
T {LVT, wide: fast on slow edges} -110 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -300 0 0 {name=MN_ref1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l5 lab=ref_ckb}
C {lab_pin.sym} 200 -300 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 240 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 -300 0 1 {name=l8 lab=VSS}
T {LVT, half width: trip near mid-supply} 310 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MP_ref2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l10 lab=ref_ckb}
C {lab_pin.sym} 660 -270 0 1 {name=l11 lab=ref_ck}
C {lab_pin.sym} 660 -300 0 1 {name=l12 lab=VDD}
T {light load on the first stage} 730 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -300 0 0 {name=MN_ref2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=l13 lab=ref_ck}
C {lab_pin.sym} 1040 -300 0 0 {name=l14 lab=ref_ckb}
C {lab_pin.sym} 1080 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1080 -300 0 1 {name=l16 lab=VSS}
T {light load on the first stage} 1150 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=MP_ref3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 -300 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1500 -270 0 1 {name=l19 lab=ref_xa}
C {lab_pin.sym} 1500 -300 0 1 {name=l20 lab=VDD}
T {three-high arm stack, not timed} 1570 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MP_ref13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l21 lab=ref_xa}
C {lab_pin.sym} 1880 -300 0 0 {name=l22 lab=ref_ck}
C {lab_pin.sym} 1920 -270 0 1 {name=l23 lab=ref_xb}
C {lab_pin.sym} 1920 -300 0 1 {name=l24 lab=VDD}
T {three-high arm stack, not timed} 1990 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=MP_ref4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l25 lab=ref_xb}
C {lab_pin.sym} -220 -80 0 0 {name=l26 lab=rst}
C {lab_pin.sym} -180 -50 0 1 {name=l27 lab=ref_x}
C {lab_pin.sym} -180 -80 0 1 {name=l28 lab=VDD}
T {three-high arm stack, not timed} -110 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -80 0 0 {name=MN_ref3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -110 0 1 {name=l29 lab=ref_x}
C {lab_pin.sym} 200 -80 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 240 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 240 -80 0 1 {name=l32 lab=VSS}
T {clears x inside reset pulse} 310 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=MN_ref12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l33 lab=ref_x}
C {lab_pin.sym} 620 -80 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 660 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 -80 0 1 {name=l36 lab=VSS}
T {holds x low while disabled} 730 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -80 0 0 {name=MP_ref5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -110 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1040 -80 0 0 {name=l38 lab=ref_ck}
C {lab_pin.sym} 1080 -50 0 1 {name=l39 lab=ref_yp}
C {lab_pin.sym} 1080 -80 0 1 {name=l40 lab=VDD}
T {keeps y high while clear, min size} 1150 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -80 0 0 {name=MP_ref6 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -110 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1460 -80 0 0 {name=l42 lab=ref_x}
C {lab_pin.sym} 1500 -50 0 1 {name=l43 lab=ref_y}
C {lab_pin.sym} 1500 -80 0 1 {name=l44 lab=VDD}
T {holds y high after x clears} 1570 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -80 0 0 {name=MP_ref15 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1880 -80 0 0 {name=l46 lab=rstn}
C {lab_pin.sym} 1920 -50 0 1 {name=l47 lab=ref_y}
C {lab_pin.sym} 1920 -80 0 1 {name=l48 lab=VDD}
T {y reset edge into fixed load} 1990 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=MN_ref4 L=0.15 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 110 0 1 {name=l49 lab=ref_y}
C {lab_pin.sym} -220 140 0 0 {name=l50 lab=ref_ck}
C {lab_pin.sym} -180 170 0 1 {name=l51 lab=ref_ya}
C {lab_pin.sym} -180 140 0 1 {name=l52 lab=VSS}
T {set stack, tunes pulse width} -110 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 140 0 0 {name=MN_ref5 L=0.15 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 110 0 1 {name=l53 lab=ref_ya}
C {lab_pin.sym} 200 140 0 0 {name=l54 lab=ref_x}
C {lab_pin.sym} 240 170 0 1 {name=l55 lab=ref_yb}
C {lab_pin.sym} 240 140 0 1 {name=l56 lab=VSS}
T {set stack, tunes pulse width} 310 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MN_ref14 L=0.15 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l57 lab=ref_yb}
C {lab_pin.sym} 620 140 0 0 {name=l58 lab=rstn}
C {lab_pin.sym} 660 170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 660 140 0 1 {name=l60 lab=VSS}
T {set stack, tunes pulse width} 730 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 140 0 0 {name=MP_ref17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 110 0 0 {name=l281 lab=ref_yp}
C {lab_pin.sym} 1040 140 0 1 {name=l282 lab=ref_u}
C {lab_pin.sym} 1080 170 0 0 {name=l283 lab=ref_y}
C {lab_pin.sym} 1080 140 0 0 {name=l284 lab=VDD}
T {blocks the precharge while set} 1150 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 140 0 0 {name=MN_ref16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 110 0 0 {name=l285 lab=ref_y}
C {lab_pin.sym} 1460 140 0 1 {name=l286 lab=ref_u}
C {lab_pin.sym} 1500 170 0 0 {name=l287 lab=ref_ya}
C {lab_pin.sym} 1500 140 0 0 {name=l288 lab=VSS}
T {holds y low until reset} 1570 90 0 0 0.15 0.15 {}
T {------------------------------------------------------------
ref complementary outputs
------------------------------------------------------------} -400 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 610 0 0 {name=MP_ref14 L=0.15 W=4.11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 580 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -220 610 0 0 {name=l62 lab=ref_y}
C {lab_pin.sym} -180 640 0 1 {name=l63 lab=ref_u}
C {lab_pin.sym} -180 610 0 1 {name=l64 lab=VDD}
T {drives v, pass gate and keepers} -110 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 610 0 0 {name=MN_ref13 L=0.15 W=2.87 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 580 0 1 {name=l65 lab=ref_u}
C {lab_pin.sym} 200 610 0 0 {name=l66 lab=ref_y}
C {lab_pin.sym} 240 640 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 240 610 0 1 {name=l68 lab=VSS}
T {strong: u rises late on falling y} 310 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 610 0 0 {name=MP_ref16 L=0.15 W=1.98 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 580 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 620 610 0 0 {name=l70 lab=ref_y}
C {lab_pin.sym} 660 640 0 1 {name=l71 lab=ref_r}
C {lab_pin.sym} 660 610 0 1 {name=l72 lab=VDD}
T {reset tap, full swing} 730 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 610 0 0 {name=MN_ref15 L=0.15 W=1.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 580 0 1 {name=l73 lab=ref_r}
C {lab_pin.sym} 1040 610 0 0 {name=l74 lab=ref_y}
C {lab_pin.sym} 1080 640 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1080 610 0 1 {name=l76 lab=VSS}
T {reset tap, releases reset} 1150 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 610 0 0 {name=MN_ref6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 580 0 1 {name=l77 lab=ref_t}
C {lab_pin.sym} 1460 610 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1500 640 0 1 {name=l79 lab=ref_u}
C {lab_pin.sym} 1500 610 0 1 {name=l80 lab=VSS}
T {pass gate, aligns upb with up} 1570 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 610 0 0 {name=MP_ref7 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 580 0 1 {name=l81 lab=ref_u}
C {lab_pin.sym} 1880 610 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1920 640 0 1 {name=l83 lab=ref_t}
C {lab_pin.sym} 1920 610 0 1 {name=l84 lab=VDD}
T {pass gate, aligns upb with up} 1990 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 830 0 0 {name=MP_ref8 L=0.15 W=6.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 800 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -220 830 0 0 {name=l86 lab=ref_t}
C {lab_pin.sym} -180 860 0 1 {name=l87 lab=upb}
C {lab_pin.sym} -180 830 0 1 {name=l88 lab=VDD}
T {pump gate load, steady over vctrl} -110 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 830 0 0 {name=MN_ref7 L=0.15 W=5.71 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 800 0 1 {name=l89 lab=upb}
C {lab_pin.sym} 200 830 0 0 {name=l90 lab=ref_t}
C {lab_pin.sym} 240 860 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 240 830 0 1 {name=l92 lab=VSS}
T {fast fall, meets the up rise} 310 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 830 0 0 {name=MP_ref9 L=0.15 W=3.66 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 800 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l94 lab=ref_u}
C {lab_pin.sym} 660 860 0 1 {name=l95 lab=ref_v}
C {lab_pin.sym} 660 830 0 1 {name=l96 lab=VDD}
T {drives the wide output stage} 730 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 830 0 0 {name=MN_ref8 L=0.35 W=2.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 800 0 1 {name=l97 lab=ref_v}
C {lab_pin.sym} 1040 830 0 0 {name=l98 lab=ref_u}
C {lab_pin.sym} 1080 860 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1080 830 0 1 {name=l100 lab=VSS}
T {long channel: set edge races reset} 1150 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 830 0 0 {name=MP_ref10 L=0.15 W=11.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 800 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1460 830 0 0 {name=l102 lab=ref_v}
C {lab_pin.sym} 1500 860 0 1 {name=l103 lab=up}
C {lab_pin.sym} 1500 830 0 1 {name=l104 lab=VDD}
T {strong: up rise steady over vctrl} 1570 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 830 0 0 {name=MN_ref9 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 800 0 1 {name=l105 lab=up}
C {lab_pin.sym} 1880 830 0 0 {name=l106 lab=ref_v}
C {lab_pin.sym} 1920 860 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1920 830 0 1 {name=l108 lab=VSS}
T {pump gate load, steady over vctrl} 1990 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1050 0 0 {name=MP_ref11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1020 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -220 1050 0 0 {name=l110 lab=upb}
C {lab_pin.sym} -180 1080 0 1 {name=l111 lab=up}
C {lab_pin.sym} -180 1050 0 1 {name=l112 lab=VDD}
T {weak cross-couple aligns edges} -110 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1050 0 0 {name=MN_ref10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1020 0 1 {name=l113 lab=up}
C {lab_pin.sym} 200 1050 0 0 {name=l114 lab=upb}
C {lab_pin.sym} 240 1080 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 240 1050 0 1 {name=l116 lab=VSS}
T {weak cross-couple aligns edges} 310 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1050 0 0 {name=MP_ref12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1020 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 620 1050 0 0 {name=l118 lab=up}
C {lab_pin.sym} 660 1080 0 1 {name=l119 lab=upb}
C {lab_pin.sym} 660 1050 0 1 {name=l120 lab=VDD}
T {weak cross-couple aligns edges} 730 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1050 0 0 {name=MN_ref11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1020 0 1 {name=l121 lab=upb}
C {lab_pin.sym} 1040 1050 0 0 {name=l122 lab=up}
C {lab_pin.sym} 1080 1080 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1080 1050 0 1 {name=l124 lab=VSS}
T {weak cross-couple aligns edges} 1150 1000 0 0 0.15 0.15 {}
T {------------------------------------------------------------
div replica receiver and reset flip-flop
------------------------------------------------------------} -400 1370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 1520 0 0 {name=MP_div1 L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 1490 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -220 1520 0 0 {name=l126 lab=div}
C {lab_pin.sym} -180 1550 0 1 {name=l127 lab=div_ckb}
C {lab_pin.sym} -180 1520 0 1 {name=l128 lab=VDD}
T {LVT, wide: fast on slow edges} -110 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1520 0 0 {name=MN_div1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1490 0 1 {name=l129 lab=div_ckb}
C {lab_pin.sym} 200 1520 0 0 {name=l130 lab=div}
C {lab_pin.sym} 240 1550 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 240 1520 0 1 {name=l132 lab=VSS}
T {LVT, half width: trip near mid-supply} 310 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1520 0 0 {name=MP_div2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1490 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 620 1520 0 0 {name=l134 lab=div_ckb}
C {lab_pin.sym} 660 1550 0 1 {name=l135 lab=div_ck}
C {lab_pin.sym} 660 1520 0 1 {name=l136 lab=VDD}
T {light load on the first stage} 730 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1520 0 0 {name=MN_div2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1490 0 1 {name=l137 lab=div_ck}
C {lab_pin.sym} 1040 1520 0 0 {name=l138 lab=div_ckb}
C {lab_pin.sym} 1080 1550 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1080 1520 0 1 {name=l140 lab=VSS}
T {light load on the first stage} 1150 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1520 0 0 {name=MP_div3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1490 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1460 1520 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 1500 1550 0 1 {name=l143 lab=div_xa}
C {lab_pin.sym} 1500 1520 0 1 {name=l144 lab=VDD}
T {three-high arm stack, not timed} 1570 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1520 0 0 {name=MP_div13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1490 0 1 {name=l145 lab=div_xa}
C {lab_pin.sym} 1880 1520 0 0 {name=l146 lab=div_ck}
C {lab_pin.sym} 1920 1550 0 1 {name=l147 lab=div_xb}
C {lab_pin.sym} 1920 1520 0 1 {name=l148 lab=VDD}
T {three-high arm stack, not timed} 1990 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1740 0 0 {name=MP_div4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1710 0 1 {name=l149 lab=div_xb}
C {lab_pin.sym} -220 1740 0 0 {name=l150 lab=rst}
C {lab_pin.sym} -180 1770 0 1 {name=l151 lab=div_x}
C {lab_pin.sym} -180 1740 0 1 {name=l152 lab=VDD}
T {three-high arm stack, not timed} -110 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1740 0 0 {name=MN_div3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1710 0 1 {name=l153 lab=div_x}
C {lab_pin.sym} 200 1740 0 0 {name=l154 lab=rst}
C {lab_pin.sym} 240 1770 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 240 1740 0 1 {name=l156 lab=VSS}
T {clears x inside reset pulse} 310 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1740 0 0 {name=MN_div12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1710 0 1 {name=l157 lab=div_x}
C {lab_pin.sym} 620 1740 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 660 1770 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 660 1740 0 1 {name=l160 lab=VSS}
T {holds x low while disabled} 730 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1740 0 0 {name=MP_div5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1710 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1040 1740 0 0 {name=l162 lab=div_ck}
C {lab_pin.sym} 1080 1770 0 1 {name=l163 lab=div_yp}
C {lab_pin.sym} 1080 1740 0 1 {name=l164 lab=VDD}
T {keeps y high while clear, min size} 1150 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1740 0 0 {name=MP_div6 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1710 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1460 1740 0 0 {name=l166 lab=div_x}
C {lab_pin.sym} 1500 1770 0 1 {name=l167 lab=div_y}
C {lab_pin.sym} 1500 1740 0 1 {name=l168 lab=VDD}
T {holds y high after x clears} 1570 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1740 0 0 {name=MP_div15 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1710 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1880 1740 0 0 {name=l170 lab=rstn}
C {lab_pin.sym} 1920 1770 0 1 {name=l171 lab=div_y}
C {lab_pin.sym} 1920 1740 0 1 {name=l172 lab=VDD}
T {y reset edge into fixed load} 1990 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1960 0 0 {name=MN_div4 L=0.15 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1930 0 1 {name=l173 lab=div_y}
C {lab_pin.sym} -220 1960 0 0 {name=l174 lab=div_ck}
C {lab_pin.sym} -180 1990 0 1 {name=l175 lab=div_ya}
C {lab_pin.sym} -180 1960 0 1 {name=l176 lab=VSS}
T {set stack, tunes pulse width} -110 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1960 0 0 {name=MN_div5 L=0.15 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1930 0 1 {name=l177 lab=div_ya}
C {lab_pin.sym} 200 1960 0 0 {name=l178 lab=div_x}
C {lab_pin.sym} 240 1990 0 1 {name=l179 lab=div_yb}
C {lab_pin.sym} 240 1960 0 1 {name=l180 lab=VSS}
T {set stack, tunes pulse width} 310 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1960 0 0 {name=MN_div14 L=0.15 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1930 0 1 {name=l181 lab=div_yb}
C {lab_pin.sym} 620 1960 0 0 {name=l182 lab=rstn}
C {lab_pin.sym} 660 1990 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 660 1960 0 1 {name=l184 lab=VSS}
T {set stack, tunes pulse width} 730 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1960 0 0 {name=MP_div17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1930 0 0 {name=l289 lab=div_yp}
C {lab_pin.sym} 1040 1960 0 1 {name=l290 lab=div_u}
C {lab_pin.sym} 1080 1990 0 0 {name=l291 lab=div_y}
C {lab_pin.sym} 1080 1960 0 0 {name=l292 lab=VDD}
T {blocks the precharge while set} 1150 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1960 0 0 {name=MN_div16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1930 0 0 {name=l293 lab=div_y}
C {lab_pin.sym} 1460 1960 0 1 {name=l294 lab=div_u}
C {lab_pin.sym} 1500 1990 0 0 {name=l295 lab=div_ya}
C {lab_pin.sym} 1500 1960 0 0 {name=l296 lab=VSS}
T {holds y low until reset} 1570 1910 0 0 0.15 0.15 {}
T {------------------------------------------------------------
div complementary outputs
------------------------------------------------------------} -400 2280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2430 0 0 {name=MP_div14 L=0.15 W=4.11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2400 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} -220 2430 0 0 {name=l186 lab=div_y}
C {lab_pin.sym} -180 2460 0 1 {name=l187 lab=div_u}
C {lab_pin.sym} -180 2430 0 1 {name=l188 lab=VDD}
T {drives v, pass gate and keepers} -110 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2430 0 0 {name=MN_div13 L=0.15 W=2.87 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2400 0 1 {name=l189 lab=div_u}
C {lab_pin.sym} 200 2430 0 0 {name=l190 lab=div_y}
C {lab_pin.sym} 240 2460 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 240 2430 0 1 {name=l192 lab=VSS}
T {strong: u rises late on falling y} 310 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2430 0 0 {name=MP_div16 L=0.15 W=1.98 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2400 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 620 2430 0 0 {name=l194 lab=div_y}
C {lab_pin.sym} 660 2460 0 1 {name=l195 lab=div_r}
C {lab_pin.sym} 660 2430 0 1 {name=l196 lab=VDD}
T {reset tap, full swing} 730 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2430 0 0 {name=MN_div15 L=0.15 W=1.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2400 0 1 {name=l197 lab=div_r}
C {lab_pin.sym} 1040 2430 0 0 {name=l198 lab=div_y}
C {lab_pin.sym} 1080 2460 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1080 2430 0 1 {name=l200 lab=VSS}
T {reset tap, releases reset} 1150 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2430 0 0 {name=MN_div6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2400 0 1 {name=l201 lab=div_t}
C {lab_pin.sym} 1460 2430 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1500 2460 0 1 {name=l203 lab=div_u}
C {lab_pin.sym} 1500 2430 0 1 {name=l204 lab=VSS}
T {pass gate, aligns upb with up} 1570 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2430 0 0 {name=MP_div7 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2400 0 1 {name=l205 lab=div_u}
C {lab_pin.sym} 1880 2430 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1920 2460 0 1 {name=l207 lab=div_t}
C {lab_pin.sym} 1920 2430 0 1 {name=l208 lab=VDD}
T {pass gate, aligns upb with up} 1990 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2650 0 0 {name=MP_div8 L=0.15 W=6.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2620 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} -220 2650 0 0 {name=l210 lab=div_t}
C {lab_pin.sym} -180 2680 0 1 {name=l211 lab=dnb}
C {lab_pin.sym} -180 2650 0 1 {name=l212 lab=VDD}
T {pump gate load, steady over vctrl} -110 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2650 0 0 {name=MN_div7 L=0.15 W=5.71 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2620 0 1 {name=l213 lab=dnb}
C {lab_pin.sym} 200 2650 0 0 {name=l214 lab=div_t}
C {lab_pin.sym} 240 2680 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 240 2650 0 1 {name=l216 lab=VSS}
T {fast fall, meets the dn rise} 310 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2650 0 0 {name=MP_div9 L=0.15 W=3.66 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2620 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 620 2650 0 0 {name=l218 lab=div_u}
C {lab_pin.sym} 660 2680 0 1 {name=l219 lab=div_v}
C {lab_pin.sym} 660 2650 0 1 {name=l220 lab=VDD}
T {drives the wide output stage} 730 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2650 0 0 {name=MN_div8 L=0.35 W=2.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2620 0 1 {name=l221 lab=div_v}
C {lab_pin.sym} 1040 2650 0 0 {name=l222 lab=div_u}
C {lab_pin.sym} 1080 2680 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1080 2650 0 1 {name=l224 lab=VSS}
T {long channel: set edge races reset} 1150 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2650 0 0 {name=MP_div10 L=0.15 W=12.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2620 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1460 2650 0 0 {name=l226 lab=div_v}
C {lab_pin.sym} 1500 2680 0 1 {name=l227 lab=dn}
C {lab_pin.sym} 1500 2650 0 1 {name=l228 lab=VDD}
T {13% over up: NMOS switch load} 1570 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2650 0 0 {name=MN_div9 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2620 0 1 {name=l229 lab=dn}
C {lab_pin.sym} 1880 2650 0 0 {name=l230 lab=div_v}
C {lab_pin.sym} 1920 2680 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1920 2650 0 1 {name=l232 lab=VSS}
T {pump gate load, steady over vctrl} 1990 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2870 0 0 {name=MP_div11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2840 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} -220 2870 0 0 {name=l234 lab=dnb}
C {lab_pin.sym} -180 2900 0 1 {name=l235 lab=dn}
C {lab_pin.sym} -180 2870 0 1 {name=l236 lab=VDD}
T {weak cross-couple aligns edges} -110 2820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2870 0 0 {name=MN_div10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2840 0 1 {name=l237 lab=dn}
C {lab_pin.sym} 200 2870 0 0 {name=l238 lab=dnb}
C {lab_pin.sym} 240 2900 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 240 2870 0 1 {name=l240 lab=VSS}
T {weak cross-couple aligns edges} 310 2820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2870 0 0 {name=MP_div12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2840 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 620 2870 0 0 {name=l242 lab=dn}
C {lab_pin.sym} 660 2900 0 1 {name=l243 lab=dnb}
C {lab_pin.sym} 660 2870 0 1 {name=l244 lab=VDD}
T {weak cross-couple aligns edges} 730 2820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2870 0 0 {name=MN_div11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2840 0 1 {name=l245 lab=dnb}
C {lab_pin.sym} 1040 2870 0 0 {name=l246 lab=dn}
C {lab_pin.sym} 1080 2900 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1080 2870 0 1 {name=l248 lab=VSS}
T {weak cross-couple aligns edges} 1150 2820 0 0 0.15 0.15 {}
T {------------------------------------------------------------
reset AND and enable
------------------------------------------------------------} -400 3190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 3340 0 0 {name=MP_r1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 3310 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} -220 3340 0 0 {name=l250 lab=ref_r}
C {lab_pin.sym} -180 3370 0 1 {name=l251 lab=rstn}
C {lab_pin.sym} -180 3340 0 1 {name=l252 lab=VDD}
T {reset AND, fast fall} -110 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 3340 0 0 {name=MP_r2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 3310 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 200 3340 0 0 {name=l254 lab=div_r}
C {lab_pin.sym} 240 3370 0 1 {name=l255 lab=rstn}
C {lab_pin.sym} 240 3340 0 1 {name=l256 lab=VDD}
T {reset AND, fast fall} 310 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3340 0 0 {name=MN_r1 L=0.15 W=3.39 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3310 0 1 {name=l257 lab=rstn}
C {lab_pin.sym} 620 3340 0 0 {name=l258 lab=ref_r}
C {lab_pin.sym} 660 3370 0 1 {name=l259 lab=and_m}
C {lab_pin.sym} 660 3340 0 1 {name=l260 lab=VSS}
T {reset NAND, fast fall} 730 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 3340 0 0 {name=MN_r2 L=0.15 W=3.39 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 3310 0 1 {name=l261 lab=and_m}
C {lab_pin.sym} 1040 3340 0 0 {name=l262 lab=div_r}
C {lab_pin.sym} 1080 3370 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1080 3340 0 1 {name=l264 lab=VSS}
T {reset NAND, fast fall} 1150 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3340 0 0 {name=MP_r3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 3310 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1460 3340 0 0 {name=l266 lab=rstn}
C {lab_pin.sym} 1500 3370 0 1 {name=l267 lab=rst}
C {lab_pin.sym} 1500 3340 0 1 {name=l268 lab=VDD}
T {weak on purpose, trims corner spread} 1570 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3340 0 0 {name=MN_r3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3310 0 1 {name=l269 lab=rst}
C {lab_pin.sym} 1880 3340 0 0 {name=l270 lab=rstn}
C {lab_pin.sym} 1920 3370 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1920 3340 0 1 {name=l272 lab=VSS}
T {weak on purpose, trims corner spread} 1990 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 3560 0 0 {name=MP_e1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 3530 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} -220 3560 0 0 {name=l274 lab=en}
C {lab_pin.sym} -180 3590 0 1 {name=l275 lab=enb}
C {lab_pin.sym} -180 3560 0 1 {name=l276 lab=VDD}
T {enable inverter, not timed} -110 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3560 0 0 {name=MN_e1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 3530 0 1 {name=l277 lab=enb}
C {lab_pin.sym} 200 3560 0 0 {name=l278 lab=en}
C {lab_pin.sym} 240 3590 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 240 3560 0 1 {name=l280 lab=VSS}
T {enable inverter, not timed} 310 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3560 0 0 {name=MN_r4 L=0.15 W=3.39 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3530 0 0 {name=l297 lab=rstn}
C {lab_pin.sym} 620 3560 0 1 {name=l298 lab=div_r}
C {lab_pin.sym} 660 3590 0 0 {name=l299 lab=and_n}
C {lab_pin.sym} 660 3560 0 0 {name=l300 lab=VSS}
T {mirror stack, div on top} 730 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 3560 0 0 {name=MN_r5 L=0.15 W=3.39 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 3530 0 0 {name=l301 lab=and_n}
C {lab_pin.sym} 1040 3560 0 1 {name=l302 lab=ref_r}
C {lab_pin.sym} 1080 3590 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1080 3560 0 0 {name=l304 lab=VSS}
T {mirror stack, ref at bottom} 1150 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1050 0 0 {name=MN_refc L=0.5 W=1.58 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1020 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 1460 1050 0 0 {name=l351 lab=ref_y}
C {lab_pin.sym} 1500 1080 0 1 {name=l352 lab=VSS}
C {lab_pin.sym} 1500 1050 0 1 {name=l353 lab=VSS}
T {fixed y load, sets the reset edge} 1570 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2870 0 0 {name=MN_divc L=0.5 W=1.58 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2840 0 1 {name=l360 lab=VSS}
C {lab_pin.sym} 1460 2870 0 0 {name=l361 lab=div_y}
C {lab_pin.sym} 1500 2900 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 1500 2870 0 1 {name=l363 lab=VSS}
T {fixed y load, sets the reset edge} 1570 2820 0 0 0.15 0.15 {}
T {The reset pulse runs through full-swing gates only. u switches late on the falling y,
so the set path to up is slower than the reset path, and that NMOS-heavy delay is taken
off a PMOS-heavy loop. This holds the ss to ff ratio near 1.35.
Resize the tap, reset NAND and y stage together. The pulse is the difference of two long
paths and collapses to a runt at ss when the loop gets faster than the set path.
x must fall before rstn rises again, or y is set a second time.
ref and div enter through identical receivers that trip near mid-supply. A 1 ns reference
edge still fires the flip-flop up to 30 ps later than a sharp one, because the first stage
is slew-limited.} -200 3750 0 0 0.2 0.2 {}
