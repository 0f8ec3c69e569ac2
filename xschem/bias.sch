v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   beta multiplier with corrected oscillator reference
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ib_cco}
C {opin.sym} -600 -310 0 0 {name=p4 lab=ib_gm}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ib_buf}
T {----------------------------------------
BETA MULTIPLIER
----------------------------------------} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=Mp_b1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {L=2: supply rejection} 50 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=Mp_b2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=VDD}
T {L=2: supply rejection} 350 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mn_b1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=ng}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=VSS}
T {W/L=4 sets 20 uA with R_beta} 50 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mn_b2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VSS}
T {4x Mn_b1} 350 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=R_beta W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 300 -120 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 280 -150 0 0 {name=l19 lab=VSS}
T {sets 20 uA} 350 -200 0 0 0.15 0.15 {}
T {----------------------------------------
START-UP
----------------------------------------} 800 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=Mp_st_pull L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 820 -470 0 0 {name=l22 lab=st}
C {lab_pin.sym} 820 -500 0 0 {name=l23 lab=VDD}
T {long L: about 1 uA pull-up} 850 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mn_st_sense L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l24 lab=st}
C {lab_pin.sym} 780 -300 0 0 {name=l25 lab=ng}
C {lab_pin.sym} 820 -270 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l27 lab=VSS}
T {pulls st low once running} 850 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=Mn_st_kick L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 1080 -300 0 0 {name=l29 lab=st}
C {lab_pin.sym} 1120 -270 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l31 lab=VSS}
T {pulls pg low to start} 1150 -350 0 0 0.15 0.15 {}
T {----------------------------------------
VGS OVER R BRANCH
----------------------------------------} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Mp_c_feed L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=cy}
C {lab_pin.sym} 20 200 0 0 {name=l35 lab=VDD}
T {copy of the beta current} 50 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mn_c_vgs L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l36 lab=cy}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=cx}
C {lab_pin.sym} 20 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l39 lab=VSS}
T {wide: Vgs near Vth, falls with T} 50 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mn_c_fol L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l40 lab=pc}
C {lab_pin.sym} 280 400 0 0 {name=l41 lab=cy}
C {lab_pin.sym} 320 430 0 0 {name=l42 lab=cx}
C {lab_pin.sym} 320 400 0 0 {name=l43 lab=VSS}
T {feedback follower} 350 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R_ctat W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l44 lab=cx}
C {lab_pin.sym} 300 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=VSS}
T {Vgs over R: about 20 uA} 350 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=Mp_c_diode L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l48 lab=pc}
C {lab_pin.sym} 320 230 0 0 {name=l49 lab=pc}
C {lab_pin.sym} 320 200 0 0 {name=l50 lab=VDD}
T {L=2: supply rejection} 350 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C_comp W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l51 lab=cy}
C {lab_pin.sym} 600 430 0 0 {name=l52 lab=VSS}
T {about 0.5 pF: loop stability} 650 350 0 0 0.15 0.15 {}
T {----------------------------------------
OUTPUTS
----------------------------------------} 1000 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=Mp_o_gm L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=ib_gm}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VDD}
T {20 uA, beta copy} 1050 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=Mp_o_buf L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1320 230 0 0 {name=l59 lab=ib_buf}
C {lab_pin.sym} 1320 200 0 0 {name=l60 lab=VDD}
T {20 uA, beta copy} 1350 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=Mp_o_cco_beta L=2 W=2.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=ib_cco}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=VDD}
T {rising share of ib_cco} 1650 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=Mp_o_cco_vgs L=2 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l66 lab=pc}
C {lab_pin.sym} 1920 230 0 0 {name=l67 lab=ib_cco}
C {lab_pin.sym} 1920 200 0 0 {name=l68 lab=VDD}
T {falling share of ib_cco} 1950 150 0 0 0.15 0.15 {}
C {capa.sym} 1000 450 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 420 0 0 {name=l69 lab=ib_cco}
C {lab_pin.sym} 1000 480 0 0 {name=l70 lab=VSS}
T {estimated wire load} 1050 400 0 0 0.15 0.15 {}
C {capa.sym} 1300 450 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 420 0 0 {name=l71 lab=ib_gm}
C {lab_pin.sym} 1300 480 0 0 {name=l72 lab=VSS}
T {estimated wire load} 1350 400 0 0 0.15 0.15 {}
C {capa.sym} 1600 450 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 420 0 0 {name=l73 lab=ib_buf}
C {lab_pin.sym} 1600 480 0 0 {name=l74 lab=VSS}
T {estimated wire load} 1650 400 0 0 0.15 0.15 {}
