v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1600 -300 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -1600 -260 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -1600 -220 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -1600 -180 0 0 {name=p4 lab=DNB}
C {devices/iopin.sym} -1600 -140 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -1600 -100 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -1600 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -1600 -20 0 0 {name=p8 lab=VSS}
T {input mirror and cascode references} -1160 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -300 0 0 {name=M1 L=1 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -300 0 0 {name=l1 sig_type=std_logic lab=IB}
N -1100 -330 -1100 -300 {}
N -1100 -330 -1100 -400 {}
T {20 uA from bias, 4 fingers of 5 uA} -1095 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -160 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -160 0 0 {name=l2 sig_type=std_logic lab=VCP}
N -1100 -160 -1020 -160 {}
C {devices/lab_pin.sym} -1020 -160 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {holds M1 at the tail's vds} -1095 -128 0 0 0.15 0.15 {}
N -1100 -270 -1100 -190 {}
C {devices/lab_wire.sym} -1100 -230 0 0 {name=l4 sig_type=std_logic lab=XP}
N -1100 -130 -1100 -60 {}
C {devices/lab_pin.sym} -1100 -60 0 0 {name=l5 sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} -820 -300 0 0 {name=M3 L=2 W=139.5 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 -300 0 0 {name=l6 sig_type=std_logic lab=IB}
N -800 -330 -800 -300 {}
N -800 -330 -800 -400 {}
T {45 uA sink reference, as M11} -795 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -820 -160 0 0 {name=M4 L=0.5 W=54 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 -160 0 0 {name=l7 sig_type=std_logic lab=VCP}
N -800 -160 -720 -160 {}
C {devices/lab_pin.sym} -720 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as M2} -795 -128 0 0 0.15 0.15 {}
N -800 -270 -800 -190 {}
C {devices/lab_wire.sym} -800 -230 0 0 {name=l9 sig_type=std_logic lab=XC}
C {sky130_fd_pr/pfet_01v8.sym} -520 -300 0 0 {name=M5 L=1 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 -300 0 0 {name=l10 sig_type=std_logic lab=IB}
N -500 -330 -500 -300 {}
N -500 -330 -500 -400 {}
T {5 uA into the VCN diode} -495 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 -300 0 0 {name=M6 L=2 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -200 -330 -200 -300 {}
N -200 -330 -200 -400 {}
T {6 um: CMP and XP 0.2 V below VDD at ss, 125 C, where 3 um left 0.3 V} -195 -268 0 0 0.15 0.15 {}
N -240 -300 -240 -220 {}
N -240 -220 -200 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 600 0 0 {name=M7 L=4 W=42.75 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 600 0 0 {name=l11 sig_type=std_logic lab=VGN}
N -800 630 -800 600 {}
N -800 630 -800 700 {}
T {sink reference, as M18} -795 632 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 460 0 0 {name=M8 L=0.5 W=18 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 460 0 0 {name=l12 sig_type=std_logic lab=VCN}
N -800 460 -720 460 {}
C {devices/lab_pin.sym} -720 460 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {holds M7 at the tail's vds} -795 492 0 0 0.15 0.15 {}
N -800 490 -800 570 {}
C {devices/lab_wire.sym} -800 530 0 0 {name=l14 sig_type=std_logic lab=YN}
N -800 -130 -800 150 {}
N -800 150 -800 430 {}
N -800 150 -740 150 {}
C {devices/lab_pin.sym} -740 150 0 1 {name=l15 sig_type=std_logic lab=VGN}
C {sky130_fd_pr/nfet_01v8.sym} -520 600 0 0 {name=M9 L=2 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -500 630 -500 600 {}
N -500 630 -500 700 {}
T {weak diode, puts YN about 0.2 V up} -495 632 0 0 0.15 0.15 {}
N -540 600 -540 520 {}
N -540 520 -500 520 {}
N -500 -270 -500 150 {}
N -500 150 -500 520 {}
N -500 520 -500 570 {}
N -500 150 -440 150 {}
C {devices/lab_pin.sym} -440 150 0 1 {name=l16 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} -220 600 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 600 0 0 {name=l17 sig_type=std_logic lab=VGN}
N -200 630 -200 600 {}
N -200 630 -200 700 {}
T {5 uA out of the VCP diode} -195 632 0 0 0.15 0.15 {}
N -200 -270 -200 -220 {}
N -200 -220 -200 150 {}
N -200 150 -200 570 {}
N -200 150 -140 150 {}
C {devices/lab_pin.sym} -140 150 0 1 {name=l18 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 80 600 0 0 {name=M33 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 630 100 600 {}
N 100 630 100 700 {}
N 60 600 60 520 {}
N 60 520 100 520 {}
N 100 520 100 570 {}
N -200 520 60 520 {}
T {start-up, pulls VCP down so the cascodes never sit off} 105 632 0 0 0.15 0.15 {}
T {source, two 20 uA half branches} 1400 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M11 L=2 W=139.5 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l19 sig_type=std_logic lab=IB}
N 1820 -330 1820 -300 {}
N 1820 -330 1820 -400 {}
T {45 uA, 40 out and 5 for the amplifier} 1825 -268 0 0 0.15 0.15 {}
T {L = 2 for matching, width trimmed to M1's gate voltage} 1825 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -160 0 1 {name=M12 L=0.5 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -160 1540 -160 {}
C {devices/lab_pin.sym} 1540 -160 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {wide, 0.1 V vdsat keeps it saturated at 1.35 V and 54 uA} 1440 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -160 0 0 {name=M13 L=0.5 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 -160 2100 -160 {}
C {devices/lab_pin.sym} 2100 -160 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {as M12} 2025 -128 0 0 0.15 0.15 {}
N 1820 -270 1820 -230 {}
N 1620 -230 1820 -230 {}
N 1820 -230 2020 -230 {}
N 2020 -230 2120 -230 {}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l22 sig_type=std_logic lab=CMP}
N 1620 -190 1620 -230 {}
N 2020 -190 2020 -230 {}
N 1660 -160 1820 -160 {}
N 1820 -160 1980 -160 {}
N 1820 -160 1820 -190 {}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l23 sig_type=std_logic lab=GP}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 -60 3 0 {name=R1 L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1820 -40 1820 -20 {}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {ties the half branches, small drop for headroom} 1660 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 40 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 40 0 0 {name=l25 sig_type=std_logic lab=USOP}
N 1620 40 1700 40 {}
C {devices/lab_pin.sym} 1700 40 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {lvt, 0.35 its shortest L: conducts with the node near mid-rail at ss, -40 C} 1625 72 0 0 0.15 0.15 {}
T {4 um for its drop at 1.35 V, 2 and 3 um bring the dead band back} 1625 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 40 2 1 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l27 sig_type=std_logic lab=USON}
N 1320 40 1400 40 {}
C {devices/lab_pin.sym} 1400 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {lvt: carries the low end, and the sink keeps its gain at 0.45 V, ss, 125 C} 1325 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 40 0 0 {name=M16 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l29 sig_type=std_logic lab=USRP}
N 2020 40 2100 40 {}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {idle switch, as M14} 2025 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 40 2 1 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l31 sig_type=std_logic lab=USRN}
N 2320 40 2400 40 {}
C {devices/lab_pin.sym} 2400 40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as M15} 2325 72 0 0 0.15 0.15 {}
N 1620 -130 1620 -60 {}
N 1620 -60 1620 -20 {}
N 1620 -20 1620 10 {}
N 1620 -60 1790 -60 {}
N 2020 -130 2020 -60 {}
N 2020 -60 2020 -20 {}
N 2020 -20 2020 10 {}
N 1850 -60 2020 -60 {}
N 1320 10 1320 -20 {}
N 1320 -20 1620 -20 {}
N 2320 10 2320 -20 {}
N 2320 -20 2020 -20 {}
C {devices/lab_wire.sym} 1620 -100 0 0 {name=l33 sig_type=std_logic lab=UP1}
C {devices/lab_wire.sym} 2020 -100 0 0 {name=l34 sig_type=std_logic lab=UP2}
N 1320 70 1320 100 {}
N 1320 100 1620 100 {}
N 2320 70 2320 100 {}
N 2320 100 2020 100 {}
T {sink, two 20 uA half branches} 1400 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M18 L=4 W=42.75 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l35 sig_type=std_logic lab=VGN}
N 1820 630 1820 600 {}
N 1820 630 1820 700 {}
T {45 uA, 40 out and 5 for the amplifier} 1825 632 0 0 0.15 0.15 {}
T {L = 4 for matching, width keeps VGN for the L = 1 copies} 1825 652 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 1 {name=M19 L=0.5 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 460 1540 460 {}
C {devices/lab_pin.sym} 1540 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {wide for drain headroom at 0.45 V and 54 uA} 1440 492 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=M20 L=0.5 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 460 2100 460 {}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {as M19} 2025 492 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 360 3 0 {name=R2 L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1820 380 1820 400 {}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {as R1} 1835 392 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l39 sig_type=std_logic lab=DSON}
N 1620 260 1700 260 {}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as M15} 1625 292 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 2 1 {name=M22 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l41 sig_type=std_logic lab=DSOP}
N 1320 260 1400 260 {}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {as M14} 1325 292 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l43 sig_type=std_logic lab=DSRN}
N 2020 260 2100 260 {}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {idle switch, as M15} 2025 292 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 260 2 1 {name=M24 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l45 sig_type=std_logic lab=DSRP}
N 2320 260 2400 260 {}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {as M14} 2325 292 0 0 0.15 0.15 {}
N 1820 570 1820 530 {}
N 1620 530 1820 530 {}
N 1820 530 2020 530 {}
N 2020 530 2120 530 {}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l47 sig_type=std_logic lab=CMN}
N 1620 490 1620 530 {}
N 2020 490 2020 530 {}
N 1660 460 1820 460 {}
N 1820 460 1980 460 {}
N 1820 460 1820 495 {}
C {devices/lab_pin.sym} 1820 495 0 1 {name=l48 sig_type=std_logic lab=GN}
N 1620 290 1620 320 {}
N 1620 320 1620 360 {}
N 1620 360 1620 430 {}
N 1790 360 1620 360 {}
N 2020 290 2020 320 {}
N 2020 320 2020 360 {}
N 2020 360 2020 430 {}
N 1850 360 2020 360 {}
N 1320 290 1320 320 {}
N 1320 320 1620 320 {}
N 2320 290 2320 320 {}
N 2320 320 2020 320 {}
C {devices/lab_wire.sym} 1620 400 0 0 {name=l49 sig_type=std_logic lab=DN1}
C {devices/lab_wire.sym} 2020 400 0 0 {name=l50 sig_type=std_logic lab=DN2}
N 1320 230 1320 200 {}
N 1320 200 1620 200 {}
N 2320 230 2320 200 {}
N 2320 200 2020 200 {}
N 1620 70 1620 100 {}
N 1620 100 1620 150 {}
N 1620 150 1620 200 {}
N 1620 200 1620 230 {}
N 2020 70 2020 100 {}
N 2020 100 2020 150 {}
N 2020 150 2020 200 {}
N 2020 200 2020 230 {}
N 1620 150 1500 150 {}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l67 sig_type=std_logic lab=OUT}
N 2020 150 2140 150 {}
C {devices/lab_pin.sym} 2140 150 0 1 {name=l84 sig_type=std_logic lab=REF}
T {switch drivers, make before break} 300 -120 0 0 0.4 0.4 {}
C {pump_drive.sym} 500 120 0 0 {name=x3}
C {devices/lab_pin.sym} 420 50 0 0 {name=l90 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 420 70 0 0 {name=l91 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 420 90 0 0 {name=l92 sig_type=std_logic lab=USON}
C {devices/lab_pin.sym} 420 110 0 0 {name=l93 sig_type=std_logic lab=USOP}
C {devices/lab_pin.sym} 420 130 0 0 {name=l94 sig_type=std_logic lab=USRN}
C {devices/lab_pin.sym} 420 150 0 0 {name=l95 sig_type=std_logic lab=USRP}
C {devices/lab_pin.sym} 420 170 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 190 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {pump_drive.sym} 900 120 0 0 {name=x4}
C {devices/lab_pin.sym} 820 50 0 0 {name=l100 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 70 0 0 {name=l101 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 820 90 0 0 {name=l102 sig_type=std_logic lab=DSON}
C {devices/lab_pin.sym} 820 110 0 0 {name=l103 sig_type=std_logic lab=DSOP}
C {devices/lab_pin.sym} 820 130 0 0 {name=l104 sig_type=std_logic lab=DSRN}
C {devices/lab_pin.sym} 820 150 0 0 {name=l105 sig_type=std_logic lab=DSRP}
C {devices/lab_pin.sym} 820 170 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 190 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {the four inputs see one gate each} 300 220 0 0 0.15 0.15 {}
T {regulators and idle-node buffer} -1160 900 0 0 0.4 0.4 {}
C {pump_amp.sym} -800 1100 0 0 {name=x1}
C {devices/lab_pin.sym} -880 1010 0 0 {name=l51 sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} -880 1030 0 0 {name=l52 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -880 1050 0 0 {name=l53 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -880 1070 0 0 {name=l54 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} -880 1090 0 0 {name=l55 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -880 1110 0 0 {name=l56 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -880 1130 0 0 {name=l57 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -880 1150 0 0 {name=l58 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -880 1170 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -880 1190 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {pump_buffer.sym} -300 1100 0 0 {name=x2}
C {devices/lab_pin.sym} -380 1050 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -380 1070 0 0 {name=l62 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} -380 1090 0 0 {name=l63 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -380 1110 0 0 {name=l64 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -380 1130 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 1150 0 0 {name=l66 sig_type=std_logic lab=VSS}
N -1160 -400 2400 -400 {}
C {devices/lab_pin.sym} -1160 -400 0 0 {name=l85 sig_type=std_logic lab=VDD}
N -1160 700 2400 700 {}
C {devices/lab_pin.sym} -1160 700 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {dummy switches on OUT} 2380 -340 0 0 0.4 0.4 {}
T {each turns off as its output switch turns on: without them a pulse pair dips OUT by 2.5 to 3.5 mV} 2380 -290 0 0 0.15 0.15 {}
T {while UP1, UP2, DN1 and DN2 follow it, and those 0.1 pF keep the dip as 0.3 fC a pulse pair} 2380 -270 0 0 0.15 0.15 {}
T {two inverters from the idle gate: one small load on SRN, which sets the switches' overlap} 2380 -250 0 0 0.15 0.15 {}
N 2500 50 2540 50 {}
C {devices/lab_pin.sym} 2500 50 0 0 {name=ld0 sig_type=std_logic lab=USRN}
T {1 um: a small load on USRN} 2640 180 0 0 0.15 0.15 {}
T {smallest} 2900 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -10 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2620 -40 2620 -70 {}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=ld1a sig_type=std_logic lab=VDD}
N 2620 -10 2660 -10 {}
C {devices/lab_pin.sym} 2660 -10 0 1 {name=ld1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 110 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 140 2620 170 {}
C {devices/lab_pin.sym} 2620 170 0 1 {name=ld1c sig_type=std_logic lab=VSS}
N 2620 110 2660 110 {}
C {devices/lab_pin.sym} 2660 110 0 1 {name=ld1d sig_type=std_logic lab=VSS}
N 2620 20 2620 50 {}
N 2620 50 2620 80 {}
N 2580 -10 2540 -10 {}
N 2540 -10 2540 50 {}
N 2540 50 2540 110 {}
N 2540 110 2580 110 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -10 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2900 -40 2900 -70 {}
C {devices/lab_pin.sym} 2900 -70 0 1 {name=ld3a sig_type=std_logic lab=VDD}
N 2900 -10 2940 -10 {}
C {devices/lab_pin.sym} 2940 -10 0 1 {name=ld3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 110 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2900 140 2900 170 {}
C {devices/lab_pin.sym} 2900 170 0 1 {name=ld3c sig_type=std_logic lab=VSS}
N 2900 110 2940 110 {}
C {devices/lab_pin.sym} 2940 110 0 1 {name=ld3d sig_type=std_logic lab=VSS}
N 2900 20 2900 50 {}
N 2900 50 2900 80 {}
N 2860 -10 2820 -10 {}
N 2820 -10 2820 50 {}
N 2820 50 2820 110 {}
N 2820 110 2860 110 {}
N 2620 50 2760 50 {}
N 2760 50 2820 50 {}
N 2760 50 2760 -150 {}
N 2760 -150 3180 -150 {}
C {devices/lab_wire.sym} 2960 -150 0 0 {name=ld2 sig_type=std_logic lab=UDM}
N 2900 50 3180 50 {}
C {devices/lab_wire.sym} 3040 50 0 0 {name=ld5 sig_type=std_logic lab=UDN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -150 0 0 {name=M34 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3220 -180 3220 -200 {}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=ld4g sig_type=std_logic lab=OUT}
N 3220 -120 3220 -100 {}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=ld4h sig_type=std_logic lab=OUT}
N 3220 -150 3260 -150 {}
C {devices/lab_pin.sym} 3260 -150 0 1 {name=ld4i sig_type=std_logic lab=VDD}
T {1.5 um: 2 um, half of M14, left -0.2 fC at ff's lock} 3310 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 50 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3220 20 3220 0 {}
C {devices/lab_pin.sym} 3220 0 0 1 {name=ld6g sig_type=std_logic lab=OUT}
N 3220 80 3220 100 {}
C {devices/lab_pin.sym} 3220 100 0 1 {name=ld6h sig_type=std_logic lab=OUT}
N 3220 50 3260 50 {}
C {devices/lab_pin.sym} 3260 50 0 1 {name=ld6i sig_type=std_logic lab=VSS}
T {half of M15} 3310 75 0 0 0.15 0.15 {}
N 2500 500 2540 500 {}
C {devices/lab_pin.sym} 2500 500 0 0 {name=le0 sig_type=std_logic lab=DSRN}
T {1 um: a small load on DSRN} 2640 630 0 0 0.15 0.15 {}
T {smallest} 2900 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 440 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2620 410 2620 380 {}
C {devices/lab_pin.sym} 2620 380 0 1 {name=le1a sig_type=std_logic lab=VDD}
N 2620 440 2660 440 {}
C {devices/lab_pin.sym} 2660 440 0 1 {name=le1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 560 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 590 2620 620 {}
C {devices/lab_pin.sym} 2620 620 0 1 {name=le1c sig_type=std_logic lab=VSS}
N 2620 560 2660 560 {}
C {devices/lab_pin.sym} 2660 560 0 1 {name=le1d sig_type=std_logic lab=VSS}
N 2620 470 2620 500 {}
N 2620 500 2620 530 {}
N 2580 440 2540 440 {}
N 2540 440 2540 500 {}
N 2540 500 2540 560 {}
N 2540 560 2580 560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 440 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2900 410 2900 380 {}
C {devices/lab_pin.sym} 2900 380 0 1 {name=le3a sig_type=std_logic lab=VDD}
N 2900 440 2940 440 {}
C {devices/lab_pin.sym} 2940 440 0 1 {name=le3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 560 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2900 590 2900 620 {}
C {devices/lab_pin.sym} 2900 620 0 1 {name=le3c sig_type=std_logic lab=VSS}
N 2900 560 2940 560 {}
C {devices/lab_pin.sym} 2940 560 0 1 {name=le3d sig_type=std_logic lab=VSS}
N 2900 470 2900 500 {}
N 2900 500 2900 530 {}
N 2860 440 2820 440 {}
N 2820 440 2820 500 {}
N 2820 500 2820 560 {}
N 2820 560 2860 560 {}
N 2620 500 2760 500 {}
N 2760 500 2820 500 {}
N 2760 500 2760 300 {}
N 2760 300 3180 300 {}
C {devices/lab_wire.sym} 2960 300 0 0 {name=le2 sig_type=std_logic lab=DDM}
N 2900 500 3180 500 {}
C {devices/lab_wire.sym} 3040 500 0 0 {name=le5 sig_type=std_logic lab=DDN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 300 0 0 {name=M35 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3220 270 3220 250 {}
C {devices/lab_pin.sym} 3220 250 0 1 {name=le4g sig_type=std_logic lab=OUT}
N 3220 330 3220 350 {}
C {devices/lab_pin.sym} 3220 350 0 1 {name=le4h sig_type=std_logic lab=OUT}
N 3220 300 3260 300 {}
C {devices/lab_pin.sym} 3260 300 0 1 {name=le4i sig_type=std_logic lab=VDD}
T {as M34, for M22} 3310 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 500 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3220 470 3220 450 {}
C {devices/lab_pin.sym} 3220 450 0 1 {name=le6g sig_type=std_logic lab=OUT}
N 3220 530 3220 550 {}
C {devices/lab_pin.sym} 3220 550 0 1 {name=le6h sig_type=std_logic lab=OUT}
N 3220 500 3260 500 {}
C {devices/lab_pin.sym} 3260 500 0 1 {name=le6i sig_type=std_logic lab=VSS}
T {half of M21, as M36} 3310 525 0 0 0.15 0.15 {}
