v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=IB}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
T {bias} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {20 uA diode} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {10 uA tail} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {10 uA to nmos tail} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {long L mirror} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {10 uA tail} 1070 40 0 0 0.2 0.2 {}
T {complementary input pairs} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 420 0 1 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 450 0 0 {name=l23 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 20 420 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {upper common mode} 30 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 390 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 240 420 0 1 {name=l26 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 450 0 0 {name=l27 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 280 420 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as M10} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 420 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l29 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 500 420 0 1 {name=l30 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 390 0 0 {name=l31 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 540 420 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {lvt, reaches 0.45 V common mode} 550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 420 0 0 {name=M13 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l33 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 760 420 0 1 {name=l34 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 390 0 0 {name=l35 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 800 420 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {as M12} 810 460 0 0 0.2 0.2 {}
T {current summing} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M20 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l37 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -20 840 0 1 {name=l38 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 870 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {long L mirror} 30 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=M21 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 0 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 240 840 0 1 {name=l42 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 280 870 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 840 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {long L mirror} 290 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M22 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 0 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 840 0 1 {name=l46 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 540 870 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 840 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {adds pmos pair to nmos side} 550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=M23 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 0 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 760 840 0 1 {name=l50 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 800 870 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 840 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {adds pmos pair to nmos side} 810 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=M24 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l53 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l54 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {sums both pairs} 1070 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 840 0 0 {name=M25 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l57 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1280 840 0 1 {name=l58 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1320 810 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 840 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {sums both pairs} 1330 880 0 0 0.2 0.2 {}
T {output} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M30 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l61 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 1260 0 1 {name=l62 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {output pull-up} 30 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1260 0 0 {name=M31 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l65 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 240 1260 0 1 {name=l66 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {as M30} 290 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1260 0 0 {name=M32 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l69 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 500 1260 0 1 {name=l70 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1260 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {long L mirror} 550 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1260 0 0 {name=M33 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l73 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 1260 0 1 {name=l74 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1260 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {output pull-down} 810 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1260 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l77 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l78 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1260 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {min inverter} 1070 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1260 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l81 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1280 1260 0 1 {name=l82 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1260 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {min inverter} 1330 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1260 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1290 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1540 1260 0 1 {name=l86 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1260 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {drives logic input} 1590 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1260 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1800 1260 0 1 {name=l90 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1840 1290 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1260 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {drives logic input} 1850 1300 0 0 0.2 0.2 {}
T {hysteresis} 0 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l93 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l94 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l95 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {min switch} 30 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1680 0 0 {name=M41 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l97 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 240 1680 0 1 {name=l98 sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 280 1710 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {about 0.5 uA, sets hysteresis} 290 1720 0 0 0.2 0.2 {}
