v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=DNB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {input mirror and cascode references} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {20 uA from bias, 4 fingers of 5 uA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {holds M1 at the tail's vds} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=XC}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {copy of M1 for the sink reference} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.5 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=XC}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {as M2} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {5 uA into the VCN diode} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {weak diode, puts XP about 0.2 V below VDD} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} -20 400 0 1 {name=l26 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {sink reference, 4 fingers of 5 uA} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M8 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l29 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 280 400 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l31 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 320 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {holds M7 at the tail's vds} 330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M9 L=2 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l33 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 580 400 0 1 {name=l34 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {weak diode, puts YN about 0.2 V up} 630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 880 400 0 1 {name=l38 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 920 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {5 uA out of the VCP diode} 930 440 0 0 0.2 0.2 {}
T {source, two 20 uA half branches} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M11 L=1 W=54 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 1 {name=l42 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l43 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {45 uA, 40 out and 5 for the amplifier} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M12 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l45 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 280 800 0 1 {name=l46 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 320 830 0 0 {name=l47 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} 320 800 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {wide, may enter triode at 1.35 V} 330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M13 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l49 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 580 800 0 1 {name=l50 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 620 830 0 0 {name=l51 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {as M12} 630 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 800 0 0 {name=R1 L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l53 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} 900 830 0 0 {name=l54 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 880 800 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {ties the half branches, small drop for headroom} 910 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l56 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l57 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l58 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {the four lines see equal gates} 1230 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l60 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l61 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l62 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {half of M14, as mobility} 1530 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l64 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l65 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l66 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {idle switch, as M14} 1830 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l68 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2080 800 0 1 {name=l69 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l70 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {as M15} 2130 840 0 0 0.2 0.2 {}
T {sink, two 20 uA half branches} 0 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M18 L=1 W=18 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l72 sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l73 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {45 uA, 40 out and 5 for the amplifier} 30 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M19 L=0.5 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l76 sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l77 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l78 sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {wide for drain headroom at 0.45 V} 330 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M20 L=0.5 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l80 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l81 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l82 sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {as M19} 630 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 1200 0 0 {name=R2 L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l84 sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l85 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 880 1200 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {as R1} 910 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l87 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l88 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l89 sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {as M14} 1230 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l91 sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l92 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l93 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {as M14} 1530 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l95 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l96 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l97 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {idle switch, as M14} 1830 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l99 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 2080 1200 0 1 {name=l100 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l101 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {as M14} 2130 1240 0 0 0.2 0.2 {}
T {regulators and idle-node buffer} 0 1540 0 0 0.4 0.4 {}
C {pump_amp.sym} 200 1700 0 0 {name=x1}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l103 sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l104 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 120 1650 0 0 {name=l105 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l106 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 120 1690 0 0 {name=l107 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 120 1710 0 0 {name=l108 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l109 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l110 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1790 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {pump_buffer.sym} 800 1700 0 0 {name=x2}
C {devices/lab_pin.sym} 720 1650 0 0 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l114 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 720 1690 0 0 {name=l115 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 720 1710 0 0 {name=l116 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1750 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {half-size dummies, shorted, on the opposite phase} 1200 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l200 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l201 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l202 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {takes the charge M14 leaves on OUT} 1230 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l204 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l205 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l206 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {takes the charge M15 leaves on OUT} 1530 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l208 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1780 1000 0 1 {name=l209 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l210 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l211 sig_type=std_logic lab=VDD}
T {as M25, for M16 on REF} 1830 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l212 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2080 1000 0 1 {name=l213 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l214 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {as M26, for M17 on REF} 2130 1040 0 0 0.2 0.2 {}
T {half-size dummies, shorted, on the opposite phase} 1200 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l216 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l217 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l218 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {takes the charge M21 leaves on OUT} 1230 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l220 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 1400 0 1 {name=l221 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l222 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l223 sig_type=std_logic lab=VDD}
T {takes the charge M22 leaves on OUT} 1530 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l224 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1780 1400 0 1 {name=l225 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l226 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {as M29, for M23 on REF} 1830 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l228 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2080 1400 0 1 {name=l229 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l230 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2120 1400 0 0 {name=l231 sig_type=std_logic lab=VDD}
T {as M30, for M24 on REF} 2130 1440 0 0 0.2 0.2 {}
