v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=AB}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=SON}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=SOP}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=SRN}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=SRP}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=VSS}
T {output switch, on early and off late} -60 -380 0 0 0.3 0.3 {}
N -200 -300 1500 -300 {}
N -200 60 1500 60 {}
C {devices/lab_pin.sym} -200 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up: pmos gate falls fast, rises late; 1.1 um left 0.8 fC at ss, -40 C} 45 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {23 to 36 ps overlap (tt, layout)} 45 25 0 0 0.15 0.15 {}
N 20 -270 20 -300 {}
N 20 30 20 60 {}
N 20 -240 60 -240 {}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 -210 20 -120 {}
N 20 -120 20 -30 {}
N -20 -240 -40 -240 {}
N -40 -240 -40 -120 {}
N -40 -120 -40 0 {}
N -40 0 -20 0 {}
N -120 -120 -40 -120 {}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l5 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lifts the node for the output inverter} 345 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -270 320 -300 {}
N 320 30 320 60 {}
N 320 -240 360 -240 {}
C {devices/lab_pin.sym} 360 -240 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 320 0 360 0 {}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 320 -210 320 -120 {}
N 320 -120 320 -30 {}
N 280 -240 260 -240 {}
N 260 -240 260 -120 {}
N 260 -120 260 0 {}
N 260 0 280 0 {}
N 20 -120 260 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the switch pmos} 605 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 -270 580 -300 {}
N 580 30 580 60 {}
N 580 -240 620 -240 {}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 580 0 620 0 {}
C {devices/lab_pin.sym} 620 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 580 -210 580 -120 {}
N 580 -120 580 -30 {}
N 540 -240 520 -240 {}
N 520 -240 520 -120 {}
N 520 -120 520 0 {}
N 520 0 540 0 {}
N 320 -120 520 -120 {}
N 580 -120 680 -120 {}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l10 sig_type=std_logic lab=SOP}
N -200 140 1500 140 {}
C {devices/lab_pin.sym} -200 140 0 0 {name=l11 sig_type=std_logic lab=VDD}
N -200 500 1500 500 {}
C {devices/lab_pin.sym} -200 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches the first inverter of the pmos branch} 345 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 280 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 280 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 280 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 320 280 360 280 {}
C {devices/lab_pin.sym} 360 280 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 480 280 520 280 {}
C {devices/lab_pin.sym} 520 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 320 250 320 220 {}
N 320 220 480 220 {}
N 480 220 480 250 {}
N 320 310 320 340 {}
N 320 340 480 340 {}
N 480 340 480 310 {}
N 20 -120 100 -120 {}
N 100 -120 100 220 {}
N 100 220 320 220 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the switch nmos} 805 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 440 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 170 780 140 {}
N 780 470 780 500 {}
N 780 200 820 200 {}
C {devices/lab_pin.sym} 820 200 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 780 440 820 440 {}
C {devices/lab_pin.sym} 820 440 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 780 230 780 320 {}
N 780 320 780 410 {}
N 740 200 720 200 {}
N 720 200 720 320 {}
N 720 320 720 440 {}
N 720 440 740 440 {}
N 480 340 540 340 {}
N 540 340 540 320 {}
N 540 320 720 320 {}
N 780 320 880 320 {}
C {devices/lab_pin.sym} 880 320 0 1 {name=l19 sig_type=std_logic lab=SON}
T {idle switch, the same} -60 920 0 0 0.3 0.3 {}
N -200 1000 1500 1000 {}
N -200 1360 1500 1360 {}
C {devices/lab_pin.sym} -200 1000 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 1360 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as the output channel} 45 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1030 20 1000 {}
N 20 1330 20 1360 {}
N 20 1060 60 1060 {}
C {devices/lab_pin.sym} 60 1060 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 20 1300 60 1300 {}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 20 1090 20 1180 {}
N 20 1180 20 1270 {}
N -20 1060 -40 1060 {}
N -40 1060 -40 1180 {}
N -40 1180 -40 1300 {}
N -40 1300 -20 1300 {}
N -120 1180 -40 1180 {}
C {devices/lab_pin.sym} -120 1180 0 0 {name=l24 sig_type=std_logic lab=AB}
C {sky130_fd_pr/pfet_01v8.sym} 300 1060 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lifts the node for the output inverter} 345 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M14 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 1030 320 1000 {}
N 320 1330 320 1360 {}
N 320 1060 360 1060 {}
C {devices/lab_pin.sym} 360 1060 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 320 1300 360 1300 {}
C {devices/lab_pin.sym} 360 1300 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 320 1090 320 1180 {}
N 320 1180 320 1270 {}
N 280 1060 260 1060 {}
N 260 1060 260 1180 {}
N 260 1180 260 1300 {}
N 260 1300 280 1300 {}
N 20 1180 260 1180 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1060 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the switch pmos} 605 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 1030 580 1000 {}
N 580 1330 580 1360 {}
N 580 1060 620 1060 {}
C {devices/lab_pin.sym} 620 1060 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 580 1300 620 1300 {}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 580 1090 580 1180 {}
N 580 1180 580 1270 {}
N 540 1060 520 1060 {}
N 520 1060 520 1180 {}
N 520 1180 520 1300 {}
N 520 1300 540 1300 {}
N 320 1180 520 1180 {}
N 580 1180 680 1180 {}
C {devices/lab_pin.sym} 680 1180 0 1 {name=l29 sig_type=std_logic lab=SRP}
N -200 1440 1500 1440 {}
C {devices/lab_pin.sym} -200 1440 0 0 {name=l30 sig_type=std_logic lab=VDD}
N -200 1800 1500 1800 {}
C {devices/lab_pin.sym} -200 1800 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1580 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches the first inverter of the pmos branch} 345 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1580 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1580 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1580 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 320 1580 360 1580 {}
C {devices/lab_pin.sym} 360 1580 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 480 1580 520 1580 {}
C {devices/lab_pin.sym} 520 1580 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 320 1550 320 1520 {}
N 320 1520 480 1520 {}
N 480 1520 480 1550 {}
N 320 1610 320 1640 {}
N 320 1640 480 1640 {}
N 480 1640 480 1610 {}
N 20 1180 100 1180 {}
N 100 1180 100 1520 {}
N 100 1520 320 1520 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1500 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the switch nmos} 805 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1740 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 1470 780 1440 {}
N 780 1770 780 1800 {}
N 780 1500 820 1500 {}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 780 1740 820 1740 {}
C {devices/lab_pin.sym} 820 1740 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 780 1530 780 1620 {}
N 780 1620 780 1710 {}
N 740 1500 720 1500 {}
N 720 1500 720 1620 {}
N 720 1620 720 1740 {}
N 720 1740 740 1740 {}
N 480 1640 540 1640 {}
N 540 1640 540 1620 {}
N 540 1620 720 1620 {}
N 780 1620 880 1620 {}
C {devices/lab_pin.sym} 880 1620 0 1 {name=l38 sig_type=std_logic lab=SRN}
