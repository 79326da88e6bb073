v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VREG}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=BAND0}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=BAND1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BAND2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=BAND3}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OSC}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {stage 1} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VREG}
T {lvt, minimum L, pull-up sets band 0 at ss} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {lvt for speed, 2x min L for flicker} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C10 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=C10}
T {1 unit, about 20 fF, ratio near 5 at VMID, 4.2 at ff -40 C} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS10 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l11 sig_type=std_logic lab=C10}
C {devices/lab_pin.sym} 180 200 0 1 {name=l12 sig_type=std_logic lab=BAND0}
C {devices/lab_pin.sym} 220 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {switch scaled with its cap, off-state load kept small} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C11 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l15 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l16 sig_type=std_logic lab=C11}
T {2 units} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MS11 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=C11}
C {devices/lab_pin.sym} 580 200 0 1 {name=l18 sig_type=std_logic lab=BAND1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C12 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l21 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l22 sig_type=std_logic lab=C12}
T {4 units} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MS12 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l23 sig_type=std_logic lab=C12}
C {devices/lab_pin.sym} 980 200 0 1 {name=l24 sig_type=std_logic lab=BAND2}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C13 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l27 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l28 sig_type=std_logic lab=C13}
T {8 units} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MS13 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l29 sig_type=std_logic lab=C13}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l30 sig_type=std_logic lab=BAND3}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {stage 2} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP2 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -20 500 0 1 {name=l34 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VREG}
T {as stage 1} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MN2 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l37 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 180 500 0 1 {name=l38 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 530 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as stage 1} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C20 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l41 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 0 730 0 0 {name=l42 sig_type=std_logic lab=C20}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MS20 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l43 sig_type=std_logic lab=C20}
C {devices/lab_pin.sym} 180 700 0 1 {name=l44 sig_type=std_logic lab=BAND0}
C {devices/lab_pin.sym} 220 730 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C21 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l47 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 400 730 0 0 {name=l48 sig_type=std_logic lab=C21}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MS21 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l49 sig_type=std_logic lab=C21}
C {devices/lab_pin.sym} 580 700 0 1 {name=l50 sig_type=std_logic lab=BAND1}
C {devices/lab_pin.sym} 620 730 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 700 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C22 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l53 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 800 730 0 0 {name=l54 sig_type=std_logic lab=C22}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MS22 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l55 sig_type=std_logic lab=C22}
C {devices/lab_pin.sym} 980 700 0 1 {name=l56 sig_type=std_logic lab=BAND2}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C23 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l59 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l60 sig_type=std_logic lab=C23}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MS23 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l61 sig_type=std_logic lab=C23}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l62 sig_type=std_logic lab=BAND3}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {stage 3} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MP3 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l66 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l67 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 sig_type=std_logic lab=VREG}
T {as stage 1} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MN3 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l69 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 180 1000 0 1 {name=l70 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as stage 1} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C30 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l73 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l74 sig_type=std_logic lab=C30}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MS30 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l75 sig_type=std_logic lab=C30}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l76 sig_type=std_logic lab=BAND0}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C31 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l79 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l80 sig_type=std_logic lab=C31}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MS31 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l81 sig_type=std_logic lab=C31}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l82 sig_type=std_logic lab=BAND1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C32 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l85 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l86 sig_type=std_logic lab=C32}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MS32 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l87 sig_type=std_logic lab=C32}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l88 sig_type=std_logic lab=BAND2}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C33 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l91 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l92 sig_type=std_logic lab=C33}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MS33 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l93 sig_type=std_logic lab=C33}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l94 sig_type=std_logic lab=BAND3}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l96 sig_type=std_logic lab=VSS}
