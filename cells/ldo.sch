v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VREG}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {amplifier bias} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {20 uA diode, lvt for headroom} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1:1 mirror} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB3 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {long L for matching} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB4 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 1 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {20 uA tail, wide for a low vdsat} 640 40 0 0 0.2 0.2 {}
T {error amplifier, VREG less V_OS against VCTRL} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MA1 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} -20 400 0 1 {name=l18 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {wide lvt pair near weak inversion, so the tail keeps headroom at 0.45 V} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MA2 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 180 400 0 1 {name=l22 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 220 430 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matches MA1} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MA3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 400 0 1 {name=l26 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 420 430 0 0 {name=l27 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {lvt load for 1.35 V input} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MA4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 400 0 1 {name=l30 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 620 430 0 0 {name=l31 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {matches MA3} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 430 0 0 {name=l34 sig_type=std_logic lab=GATE}
T {dominant pole, sets the 100-300 MHz closed-loop pole} 840 440 0 0 0.2 0.2 {}
T {pass device and decoupling} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP L=0.35 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 1 {name=l36 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l37 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 20 800 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {wide lvt for 0.15 V dropout at 1.71 V under the ring} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CD W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l39 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 200 830 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {small, so the output pole stays high} 240 840 0 0 0.2 0.2 {}
T {offset current, the vgs of MR1 over RREF} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MR3 L=4 W=256 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l42 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l43 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {4 um, so G1 barely follows VDD, and wide for MR2's headroom at ss -40 C and 1.66 V} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MR4 L=4 W=256 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l46 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l47 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {matches MR3} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MR2 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l49 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l50 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l51 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l52 sig_type=std_logic lab=G1}
T {own p-well in deep n-well, bulk on source to keep A low} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MR1 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l53 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l54 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {25 uA near the zero-temperature-coefficient point} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1200 0 0 {name=RR1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l57 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l58 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {six units of RO, ratio sets V_OS} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 1200 0 0 {name=RR2 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l60 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l61 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1200 0 0 {name=RR3 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l63 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l64 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 1200 0 0 {name=RR4 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1170 0 0 {name=l66 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1160 1230 0 0 {name=l67 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 1200 0 0 {name=RR5 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l69 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l70 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1200 0 0 {name=RR6 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l72 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {start-up} 0 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l77 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {weak pull-up} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l79 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l80 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {lvt, trips well below G1} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l83 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l84 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {weak kick into the mirror} 440 1640 0 0 0.2 0.2 {}
T {filtered offset current through RO} 0 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=RF L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l87 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l88 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} -20 2000 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {about 80 kohm with CF, corner near 600 kHz} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=CF W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l90 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {below the loop bandwidth, settled in the bias wait} 240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MR5 L=2 W=20 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l92 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 380 2000 0 1 {name=l93 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {five times MR1, about 125 uA} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2000 0 0 {name=RO1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l96 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l97 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 580 2000 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {two units in parallel, 2.5 kohm} 640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 2000 0 0 {name=RO2 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l99 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l100 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 700 2000 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {enable} 0 2280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {minimum, static} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l106 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 2400 0 1 {name=l107 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {minimum, static} 240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l111 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l112 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l113 sig_type=std_logic lab=VDD}
T {pass off} 440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l114 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 580 2400 0 1 {name=l115 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {VREG low} 640 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=ME5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l118 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 780 2400 0 1 {name=l119 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {amplifier off} 840 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=ME6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l122 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l123 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {offset current off} 1040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=ME7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l126 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1180 2400 0 1 {name=l127 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {start-up off} 1240 2440 0 0 0.2 0.2 {}
