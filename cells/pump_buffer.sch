v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {first stage, both input pairs folded into X} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {10 uA tail} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=PSUM}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {lvt, low vsg keeps the nmos pair saturated at 1.35 V} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as M2} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {1:1 fold} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=PSUM}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=SP4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {1:1 into X} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M17 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 280 300 0 1 {name=l22 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 sig_type=std_logic lab=PSUM}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, all four mirrors see the same vds} 330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M18 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 580 300 0 1 {name=l26 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {as M17} 630 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=M19 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l29 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 880 300 0 1 {name=l30 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 920 330 0 0 {name=l31 sig_type=std_logic lab=NSUM}
C {devices/lab_pin.sym} 920 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {as M17} 930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M20 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=SP4}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l34 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {as M17} 1230 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=PSUM}
C {devices/lab_pin.sym} -20 600 0 1 {name=l38 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {standard vt, keeps the tail low at 1.35 V} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M7 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l41 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 600 0 1 {name=l42 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 320 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as M6} 330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M8 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l45 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 580 600 0 1 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 630 0 0 {name=l47 sig_type=std_logic lab=NSUM}
C {devices/lab_pin.sym} 620 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {lvt, carries the low end} 630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M9 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l49 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 880 600 0 1 {name=l50 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 920 630 0 0 {name=l51 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {as M8} 930 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M21 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l53 sig_type=std_logic lab=NSUM}
C {devices/lab_pin.sym} 280 900 0 1 {name=l54 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 320 930 0 0 {name=l55 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {cascode, all four mirrors see the same vds} 330 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M22 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l57 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 580 900 0 1 {name=l58 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 620 930 0 0 {name=l59 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as M21} 630 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M23 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l61 sig_type=std_logic lab=PSUM}
C {devices/lab_pin.sym} 880 900 0 1 {name=l62 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 920 930 0 0 {name=l63 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 920 900 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as M21} 930 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M24 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l65 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l66 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l67 sig_type=std_logic lab=SN4}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as M21} 1230 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M10 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l69 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {10 uA tail} 30 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M11 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l73 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l74 sig_type=std_logic lab=NSUM}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {diode of the sink sum} 330 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M12 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l77 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l78 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {as M11} 630 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M13 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l81 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 880 1200 0 1 {name=l82 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {1:1 fold} 930 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M14 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l85 sig_type=std_logic lab=SN4}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l86 sig_type=std_logic lab=NSUM}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {1:1 out of X} 1230 1240 0 0 0.2 0.2 {}
T {cascode bias} 0 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M25 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l90 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l91 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {2.5 uA} 30 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M26 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l93 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l94 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {weak diode, about 0.3 V across M11} 330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M27 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l97 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l98 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {2.5 uA} 630 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1600 0 0 {name=M28 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1600 0 1 {name=l102 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l103 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {weak diode, about 0.4 V across M2} 930 1640 0 0 0.2 0.2 {}
T {second stage, class A} 0 1820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M15 L=1 W=54 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 1 {name=l106 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l107 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {45 uA, above the 40 uA an idle branch can push in} 30 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M16 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 2000 0 1 {name=l110 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {common source, 5 to 85 uA} 330 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l113 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l114 sig_type=std_logic lab=Z}
T {miller, about 0.5 pF} 610 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 2000 0 0 {name=R1 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l115 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l116 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 2000 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {nulling resistor, about 1/gm of M16} 910 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l118 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {holds the idle node through switch edges} 1210 2040 0 0 0.2 0.2 {}
