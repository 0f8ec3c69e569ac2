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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=Mp_sum L=1 W=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=ifine}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=ifine}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {LVT: keeps ifine high for the gm} 50 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=Mp_src1 L=1 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=ifine}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=vs1}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=VDD}
T {ratio 0.5 to Mp_sum} 350 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=Mp_inv1 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l9 lab=vs1}
C {lab_pin.sym} 280 -350 0 0 {name=l10 lab=n3}
C {lab_pin.sym} 320 -320 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 320 -350 0 0 {name=l12 lab=VDD}
T {min L: band 31 speed at ss_cold} 350 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=Mn_inv1 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=tail1}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=VSS}
T {LVT, min L: ss_cold speed} 350 -250 0 0 0.15 0.15 {}
C {capa.sym} 500 -200 0 0 {name=Cw1 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -230 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 500 -170 0 0 {name=l18 lab=VSS}
T {estimated wire load} 550 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=Mp_src2 L=1 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l20 lab=ifine}
C {lab_pin.sym} 720 -470 0 0 {name=l21 lab=vs2}
C {lab_pin.sym} 720 -500 0 0 {name=l22 lab=VDD}
T {ratio 0.5 to Mp_sum} 750 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=Mp_inv2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l23 lab=vs2}
C {lab_pin.sym} 680 -350 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 720 -320 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 720 -350 0 0 {name=l26 lab=VDD}
T {min L: band 31 speed at ss_cold} 750 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=Mn_inv2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 680 -200 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 720 -170 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l30 lab=VSS}
T {LVT, min L: ss_cold speed} 750 -250 0 0 0.15 0.15 {}
C {capa.sym} 900 -200 0 0 {name=Cw2 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -230 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 900 -170 0 0 {name=l32 lab=VSS}
T {estimated wire load} 950 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -500 0 0 {name=Mp_src3 L=1 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1080 -500 0 0 {name=l34 lab=ifine}
C {lab_pin.sym} 1120 -470 0 0 {name=l35 lab=vs3}
C {lab_pin.sym} 1120 -500 0 0 {name=l36 lab=VDD}
T {ratio 0.5 to Mp_sum} 1150 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -350 0 0 {name=Mp_inv3 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 0 {name=l37 lab=vs3}
C {lab_pin.sym} 1080 -350 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 1120 -320 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 1120 -350 0 0 {name=l40 lab=VDD}
T {min L: band 31 speed at ss_cold} 1150 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=Mn_inv3 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 1120 -170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 -200 0 0 {name=l44 lab=VSS}
T {LVT, min L: ss_cold speed} 1150 -250 0 0 0.15 0.15 {}
C {capa.sym} 1300 -200 0 0 {name=Cw3 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -230 0 0 {name=l45 lab=n3}
C {lab_pin.sym} 1300 -170 0 0 {name=l46 lab=VSS}
T {estimated wire load} 1350 -250 0 0 0.15 0.15 {}
T {----------------------------------------
ENABLE AND OUTPUT
----------------------------------------} 1600 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=Mp_off L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1620 -470 0 0 {name=l49 lab=ifine}
C {lab_pin.sym} 1620 -500 0 0 {name=l50 lab=VDD}
T {cuts the ring sources when en is low} 1650 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=Mp_hold L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1580 -350 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1620 -320 0 0 {name=l53 lab=n1}
C {lab_pin.sym} 1620 -350 0 0 {name=l54 lab=VDD}
T {holds n1 high when en is low} 1650 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Mn_en L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l55 lab=tail1}
C {lab_pin.sym} 1580 -200 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1620 -170 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1620 -200 0 0 {name=l58 lab=VSS}
T {wide: adds little to stage 1 fall} 1650 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -350 0 0 {name=Mp_buf1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -380 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1880 -350 0 0 {name=l60 lab=n1}
C {lab_pin.sym} 1920 -320 0 0 {name=l61 lab=ob}
C {lab_pin.sym} 1920 -350 0 0 {name=l62 lab=VDD}
T {weak: low trip for the starved swing} 1950 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mn_buf1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l63 lab=ob}
C {lab_pin.sym} 1880 -200 0 0 {name=l64 lab=n1}
C {lab_pin.sym} 1920 -170 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1920 -200 0 0 {name=l66 lab=VSS}
T {strong: low trip for the starved swing} 1950 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -350 0 0 {name=Mp_buf2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -380 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2180 -350 0 0 {name=l68 lab=ob}
C {lab_pin.sym} 2220 -320 0 0 {name=l69 lab=out}
C {lab_pin.sym} 2220 -350 0 0 {name=l70 lab=VDD}
T {drives outbuf input and 5 fF} 2250 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=Mn_buf2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l71 lab=out}
C {lab_pin.sym} 2180 -200 0 0 {name=l72 lab=ob}
C {lab_pin.sym} 2220 -170 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2220 -200 0 0 {name=l74 lab=VSS}
T {half of Mp_buf2} 2250 -250 0 0 0.15 0.15 {}
C {capa.sym} 2100 -500 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 -530 0 0 {name=l75 lab=ifine}
C {lab_pin.sym} 2100 -470 0 0 {name=l76 lab=VSS}
T {estimated wire load} 2150 -550 0 0 0.15 0.15 {}
T {----------------------------------------
BAND DAC AND REFERENCE FILTER
----------------------------------------} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mn_ref L=4 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l77 lab=ib_cco}
C {lab_pin.sym} -20 200 0 0 {name=l78 lab=ib_cco}
C {lab_pin.sym} 20 230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l80 lab=VSS}
T {4 units: 20 uA in, 5 uA a unit} 50 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R_filt W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l81 lab=ib_cco}
C {lab_pin.sym} 300 230 0 0 {name=l82 lab=ngate}
C {lab_pin.sym} 280 200 0 0 {name=l83 lab=VSS}
T {about 200 kOhm with C_filt: 20 kHz} 350 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mn_charge L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l84 lab=ib_cco}
C {lab_pin.sym} 280 450 0 0 {name=l85 lab=charge}
C {lab_pin.sym} 320 480 0 0 {name=l86 lab=ngate}
C {lab_pin.sym} 320 450 0 0 {name=l87 lab=VSS}
T {shorts R_filt during bias start} 350 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C_filt W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l88 lab=ngate}
C {lab_pin.sym} 600 230 0 0 {name=l89 lab=VSS}
T {about 40 pF} 650 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mn_dacen L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l90 lab=ifine}
C {lab_pin.sym} 880 200 0 0 {name=l91 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l92 lab=dsum}
C {lab_pin.sym} 920 200 0 0 {name=l93 lab=VSS}
T {carries 215 uA with small drop} 950 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mn_sw_f L=0.15 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l94 lab=dsum}
C {lab_pin.sym} 1180 200 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l96 lab=x_f}
C {lab_pin.sym} 1220 200 0 0 {name=l97 lab=VSS}
T {always on, matches switch drop} 1250 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mn_unit_f L=4 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l98 lab=x_f}
C {lab_pin.sym} 1180 400 0 0 {name=l99 lab=ngate}
C {lab_pin.sym} 1220 430 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l101 lab=VSS}
T {10 units: band 0 at Vmid under 0.8 GHz at ff} 1250 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mn_sw_b0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l102 lab=dsum}
C {lab_pin.sym} 1480 200 0 0 {name=l103 lab=band0}
C {lab_pin.sym} 1520 230 0 0 {name=l104 lab=x_b0}
C {lab_pin.sym} 1520 200 0 0 {name=l105 lab=VSS}
T {on switch, W scales with units} 1550 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mn_unit_b0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l106 lab=x_b0}
C {lab_pin.sym} 1480 400 0 0 {name=l107 lab=ngate}
C {lab_pin.sym} 1520 430 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l109 lab=VSS}
T {1 units, long L for output resistance} 1550 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mn_sw_b1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l110 lab=dsum}
C {lab_pin.sym} 1780 200 0 0 {name=l111 lab=band1}
C {lab_pin.sym} 1820 230 0 0 {name=l112 lab=x_b1}
C {lab_pin.sym} 1820 200 0 0 {name=l113 lab=VSS}
T {on switch, W scales with units} 1850 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=Mn_unit_b1 L=4 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l114 lab=x_b1}
C {lab_pin.sym} 1780 400 0 0 {name=l115 lab=ngate}
C {lab_pin.sym} 1820 430 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l117 lab=VSS}
T {2 units, long L for output resistance} 1850 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mn_sw_b2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l118 lab=dsum}
C {lab_pin.sym} 2080 200 0 0 {name=l119 lab=band2}
C {lab_pin.sym} 2120 230 0 0 {name=l120 lab=x_b2}
C {lab_pin.sym} 2120 200 0 0 {name=l121 lab=VSS}
T {on switch, W scales with units} 2150 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=Mn_unit_b2 L=4 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l122 lab=x_b2}
C {lab_pin.sym} 2080 400 0 0 {name=l123 lab=ngate}
C {lab_pin.sym} 2120 430 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l125 lab=VSS}
T {4 units, long L for output resistance} 2150 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mn_sw_b3 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l126 lab=dsum}
C {lab_pin.sym} 2380 200 0 0 {name=l127 lab=band3}
C {lab_pin.sym} 2420 230 0 0 {name=l128 lab=x_b3}
C {lab_pin.sym} 2420 200 0 0 {name=l129 lab=VSS}
T {on switch, W scales with units} 2450 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=Mn_unit_b3 L=4 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l130 lab=x_b3}
C {lab_pin.sym} 2380 400 0 0 {name=l131 lab=ngate}
C {lab_pin.sym} 2420 430 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=l133 lab=VSS}
T {8 units, long L for output resistance} 2450 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=Mn_sw_b4 L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l134 lab=dsum}
C {lab_pin.sym} 2680 200 0 0 {name=l135 lab=band4}
C {lab_pin.sym} 2720 230 0 0 {name=l136 lab=x_b4}
C {lab_pin.sym} 2720 200 0 0 {name=l137 lab=VSS}
T {on switch, W scales with units} 2750 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=Mn_unit_b4 L=4 W=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l138 lab=x_b4}
C {lab_pin.sym} 2680 400 0 0 {name=l139 lab=ngate}
C {lab_pin.sym} 2720 430 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2720 400 0 0 {name=l141 lab=VSS}
T {16 units, long L for output resistance} 2750 350 0 0 0.15 0.15 {}
