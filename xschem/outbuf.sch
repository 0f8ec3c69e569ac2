v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch   ring output restorer and clock drivers
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=in}
C {opin.sym} -300 -380 0 0 {name=p4 lab=fout}
C {opin.sym} -300 -340 0 0 {name=p5 lab=fdiv}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -370 0 0 {name=l3 lab=a}
C {lab_pin.sym} 120 -400 0 0 {name=l4 lab=VDD}
T {2/1: trip 0.87 V, swing 0 to 1.5 V} 160 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -400 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -430 0 0 {name=l5 lab=a}
C {lab_pin.sym} 420 -400 0 0 {name=l6 lab=in}
C {lab_pin.sym} 460 -370 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 460 -400 0 0 {name=l8 lab=VSS}
T {2/1: trip 0.87 V, swing 0 to 1.5 V} 500 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MP2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 760 -400 0 0 {name=l10 lab=a}
C {lab_pin.sym} 800 -370 0 0 {name=l11 lab=b}
C {lab_pin.sym} 800 -400 0 0 {name=l12 lab=VDD}
T {fanout 3 toward 100 fF} 840 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -400 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1100 -400 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1140 -370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1140 -400 0 0 {name=l16 lab=VSS}
T {fanout 3 toward 100 fF} 1180 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=MP3 L=0.15 W=12.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -210 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 -180 0 0 {name=l18 lab=b}
C {lab_pin.sym} 120 -150 0 0 {name=l19 lab=fout}
C {lab_pin.sym} 120 -180 0 0 {name=l20 lab=VDD}
T {100 fF rail to rail, 1.2 GHz} 160 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -180 0 0 {name=MN3 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -210 0 0 {name=l21 lab=fout}
C {lab_pin.sym} 420 -180 0 0 {name=l22 lab=b}
C {lab_pin.sym} 460 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 460 -180 0 0 {name=l24 lab=VSS}
T {100 fF rail to rail, 1.2 GHz} 500 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -180 0 0 {name=MP4 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -210 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 760 -180 0 0 {name=l26 lab=a}
C {lab_pin.sym} 800 -150 0 0 {name=l27 lab=fdiv}
C {lab_pin.sym} 800 -180 0 0 {name=l28 lab=VDD}
T {drives first divider cell} 840 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -210 0 0 {name=l29 lab=fdiv}
C {lab_pin.sym} 1100 -180 0 0 {name=l30 lab=a}
C {lab_pin.sym} 1140 -150 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 -180 0 0 {name=l32 lab=VSS}
T {drives first divider cell} 1180 -240 0 0 0.15 0.15 {}
