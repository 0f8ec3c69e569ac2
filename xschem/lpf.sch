v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf.sch   series-RC loop filter with shunt capacitor
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -380 -230 0 0 {name=p2 lab=vc1}
C {iopin.sym} -380 -200 0 0 {name=p3 lab=VSS}
T {zero resistor} -60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=1.41 L=56.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=rmid}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {2 x 13.25k: W=1.41 for matching, folds in layout} 30 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R2 W=1.41 L=56.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -110 0 0 {name=l4 lab=rmid}
C {lab_pin.sym} 0 -50 0 0 {name=l5 lab=vc1}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=VSS}
T {same as R1, 26.5k in all} 30 -95 0 0 0.15 0.15 {}
T {integrating capacitor} 240 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 W=34.6 L=34.6 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l7 lab=vc1}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=VSS}
T {6 x 2.42p = 14.5p, bottom plate to VSS} 330 -215 0 0 0.15 0.15 {}
T {ripple capacitor} 540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 600 -170 0 0 {name=l10 lab=VSS}
T {0.21p plus 0.07p of node load is C1/50} 630 -215 0 0 0.15 0.15 {}
