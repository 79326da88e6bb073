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
T {bias} 0 -120 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {long L for matching} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 1 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {20 uA tail} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB5 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 780 0 0 1 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {100 uA bleed keeps the pass gm up} 840 40 0 0 0.2 0.2 {}
T {error amplifier} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MA1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l21 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} -20 400 0 1 {name=l22 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 20 430 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {lvt pair for 0.45 V input} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MA2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 180 400 0 1 {name=l26 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches MA1} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MA3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 400 0 1 {name=l30 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 420 430 0 0 {name=l31 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {lvt load for 1.35 V input} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MA4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 400 0 1 {name=l34 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 620 430 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {matches MA3} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 430 0 0 {name=l38 sig_type=std_logic lab=GATE}
T {dominant pole} 840 440 0 0 0.2 0.2 {}
T {pass device and decoupling} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP L=0.35 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 1 {name=l40 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l41 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 20 800 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {lvt for 0.36 V dropout at 1.71 V} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CD W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l43 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 200 830 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {small, so the output pole stays high} 240 840 0 0 0.2 0.2 {}
T {enable} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l46 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {minimum, static} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {minimum, static} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l55 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {pass off} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l57 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {VREG low} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=ME5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l61 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l62 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {tail and bleed off} 840 1240 0 0 0.2 0.2 {}
