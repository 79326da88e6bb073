v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1950 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -1950 -260 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -1950 -220 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -1950 -180 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -1950 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -1950 -100 0 0 {name=p6 lab=VSS}
T {cascode bias} -1610 -520 0 0 0.4 0.4 {}
T {first stage, both input pairs folded into X} -910 -520 0 0 0.4 0.4 {}
T {second stage, class A} 1960 -520 0 0 0.4 0.4 {}
N -1650 -400 2440 -400 {lab=VDD}
C {devices/lab_pin.sym} -1650 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -1650 400 2640 400 {lab=VSS}
C {devices/lab_pin.sym} -1650 400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -670 -300 0 0 {name=M1 L=1 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -690 -300 0 0 {name=l3 sig_type=std_logic lab=VBP}
N -650 -400 -650 -330 {}
N -650 -330 -650 -300 {}
N -650 -270 -650 -220 {lab=TP}
N -850 -220 -450 -220 {lab=TP}
C {devices/lab_wire.sym} -750 -220 0 0 {name=l4 sig_type=std_logic lab=TP}
T {10 uA tail} -625 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -300 0 0 {name=M2 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1200 -400 1200 -330 {}
N 1200 -330 1200 -300 {}
N 1200 -270 1200 -190 {lab=SP1}
C {devices/lab_wire.sym} 1200 -230 0 0 {name=l5 sig_type=std_logic lab=SP1}
T {lvt, low vsg keeps the nmos pair saturated at 1.35 V} 1225 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -300 0 1 {name=M3 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 0 -400 0 -330 {}
N 0 -330 0 -300 {}
N 0 -270 0 -190 {lab=SP2}
C {devices/lab_wire.sym} 0 -230 0 0 {name=l6 sig_type=std_logic lab=SP2}
T {as M2} -25 -268 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -300 0 0 {name=M4 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 400 -400 400 -330 {}
N 400 -330 400 -300 {}
N 400 -270 400 -190 {lab=SP3}
C {devices/lab_wire.sym} 400 -230 0 0 {name=l7 sig_type=std_logic lab=SP3}
T {1:1 fold} 425 -268 0 0 0.15 0.15 {}
N 40 -300 200 -300 {lab=PB}
N 200 -300 360 -300 {lab=PB}
N 200 -300 200 -100 {lab=PB}
N 0 -100 200 -100 {lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -300 0 1 {name=M5 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 800 -400 800 -330 {}
N 800 -330 800 -300 {}
N 800 -270 800 -190 {lab=SP4}
C {devices/lab_wire.sym} 800 -230 0 0 {name=l8 sig_type=std_logic lab=SP4}
T {1:1 into X} 775 -268 0 1 0.15 0.15 {}
N 840 -300 1000 -300 {lab=PSUM}
N 1000 -300 1160 -300 {lab=PSUM}
N 1000 -300 1000 -100 {lab=PSUM}
N 1000 -100 1200 -100 {lab=PSUM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -160 0 0 {name=M17 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l9 sig_type=std_logic lab=VCASP}
N 1200 -160 1280 -160 {}
C {devices/lab_pin.sym} 1280 -160 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 1200 -130 1200 -100 {lab=PSUM}
N 1200 -100 1200 0 {lab=PSUM}
N 1200 0 1200 130 {lab=PSUM}
N 1200 0 1260 0 {lab=PSUM}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l11 sig_type=std_logic lab=PSUM}
T {cascode, all four mirrors see the same vds} 1225 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -160 0 1 {name=M18 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 40 -160 0 1 {name=l12 sig_type=std_logic lab=VCASP}
N 0 -160 -80 -160 {}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 0 -130 0 -100 {lab=PB}
N 0 -100 0 0 {lab=PB}
C {devices/lab_pin.sym} 0 0 0 0 {name=l14 sig_type=std_logic lab=PB}
T {as M17} -25 -128 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -160 0 0 {name=M19 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l15 sig_type=std_logic lab=VCASP}
N 400 -160 480 -160 {}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 400 -130 400 0 {lab=NSUM}
N 400 0 400 100 {lab=NSUM}
N 400 100 400 130 {lab=NSUM}
N 400 0 460 0 {lab=NSUM}
C {devices/lab_pin.sym} 460 0 0 1 {name=l17 sig_type=std_logic lab=NSUM}
T {as M17} 425 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -160 0 1 {name=M20 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l18 sig_type=std_logic lab=VCASP}
N 800 -160 720 -160 {}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 800 -130 800 0 {lab=X}
N 800 0 800 130 {lab=X}
N 800 0 860 0 {lab=X}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=X}
T {as M17} 775 -128 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -430 190 0 1 {name=M6 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N -450 190 -510 190 {}
C {devices/lab_pin.sym} -510 190 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -450 160 -450 100 {lab=PSUM}
C {devices/lab_pin.sym} -450 100 0 0 {name=l22 sig_type=std_logic lab=PSUM}
T {standard vt, keeps the tail low at 1.35 V} -395 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -870 190 0 0 {name=M7 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N -850 190 -790 190 {}
C {devices/lab_pin.sym} -790 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
N -850 160 -850 100 {lab=PB}
C {devices/lab_pin.sym} -850 100 0 1 {name=l24 sig_type=std_logic lab=PB}
T {as M6} -915 210 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -430 -190 0 1 {name=M8 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -450 -190 -510 -190 {}
C {devices/lab_pin.sym} -510 -190 0 0 {name=l25 sig_type=std_logic lab=VDD}
N -450 -160 -450 -100 {lab=NSUM}
C {devices/lab_pin.sym} -450 -100 0 0 {name=l26 sig_type=std_logic lab=NSUM}
T {lvt, carries the low end} -395 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -870 -190 0 0 {name=M9 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -850 -190 -790 -190 {}
C {devices/lab_pin.sym} -790 -190 0 1 {name=l27 sig_type=std_logic lab=VDD}
N -850 -160 -850 -100 {lab=NB}
C {devices/lab_pin.sym} -850 -100 0 1 {name=l28 sig_type=std_logic lab=NB}
T {as M8} -915 -230 0 1 0.15 0.15 {}
N -890 -190 -890 0 {lab=IN}
N -890 0 -890 190 {lab=IN}
N -970 0 -890 0 {lab=IN}
C {devices/lab_pin.sym} -970 0 0 0 {name=l29 sig_type=std_logic lab=IN}
N -410 -190 -410 0 {lab=OUT}
N -410 0 -410 190 {lab=OUT}
N -410 0 -330 0 {lab=OUT}
C {devices/lab_pin.sym} -330 0 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 1 {name=M21 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 160 0 1 {name=l31 sig_type=std_logic lab=VCASN}
N 400 160 320 160 {}
C {devices/lab_pin.sym} 320 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 400 190 400 270 {lab=SN1}
C {devices/lab_wire.sym} 400 230 0 0 {name=l33 sig_type=std_logic lab=SN1}
T {cascode, all four mirrors see the same vds} 375 192 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 160 0 0 {name=M22 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l34 sig_type=std_logic lab=VCASN}
N 1600 160 1680 160 {}
C {devices/lab_pin.sym} 1680 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1600 0 1600 100 {lab=NB}
N 1600 100 1600 130 {lab=NB}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l36 sig_type=std_logic lab=NB}
N 1600 190 1600 270 {lab=SN2}
C {devices/lab_wire.sym} 1600 230 0 0 {name=l37 sig_type=std_logic lab=SN2}
T {as M21} 1625 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 160 0 1 {name=M23 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 160 0 1 {name=l38 sig_type=std_logic lab=VCASN}
N 1200 160 1120 160 {}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 1200 190 1200 270 {lab=SN3}
C {devices/lab_wire.sym} 1200 230 0 0 {name=l40 sig_type=std_logic lab=SN3}
T {as M21} 1175 192 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=M24 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 160 0 0 {name=l41 sig_type=std_logic lab=VCASN}
N 800 160 880 160 {}
C {devices/lab_pin.sym} 880 160 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 800 190 800 270 {lab=SN4}
C {devices/lab_wire.sym} 800 230 0 0 {name=l43 sig_type=std_logic lab=SN4}
T {as M21} 825 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -670 300 0 0 {name=M10 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -690 300 0 0 {name=l44 sig_type=std_logic lab=VBN}
N -650 330 -650 400 {}
N -650 300 -650 330 {}
N -650 270 -650 220 {lab=TN}
N -850 220 -450 220 {lab=TN}
C {devices/lab_wire.sym} -750 220 0 0 {name=l45 sig_type=std_logic lab=TN}
T {10 uA tail} -625 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 1 {name=M11 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 400 330 400 400 {}
N 400 300 400 330 {}
T {diode of the sink sum} 375 332 0 1 0.15 0.15 {}
N 440 300 600 300 {lab=NSUM}
N 600 300 760 300 {lab=NSUM}
N 600 300 600 100 {lab=NSUM}
N 400 100 600 100 {lab=NSUM}
C {sky130_fd_pr/nfet_01v8.sym} 1580 300 0 0 {name=M12 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1600 330 1600 400 {}
N 1600 300 1600 330 {}
T {as M11} 1625 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 300 0 1 {name=M13 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 330 1200 400 {}
N 1200 300 1200 330 {}
T {1:1 fold} 1175 332 0 1 0.15 0.15 {}
N 1240 300 1400 300 {lab=NB}
N 1400 300 1560 300 {lab=NB}
N 1400 300 1400 100 {lab=NB}
N 1400 100 1600 100 {lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=M14 L=1 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 800 330 800 400 {}
N 800 300 800 330 {}
T {1:1 out of X} 825 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1570 -300 0 0 {name=M25 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1590 -300 0 0 {name=l46 sig_type=std_logic lab=VBP}
N -1550 -400 -1550 -330 {}
N -1550 -330 -1550 -300 {}
T {2.5 uA} -1525 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1570 300 0 0 {name=M26 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1550 330 -1550 400 {}
N -1550 300 -1550 330 {}
N -1590 300 -1590 220 {lab=VCASN}
N -1590 220 -1550 220 {lab=VCASN}
N -1550 -270 -1550 0 {lab=VCASN}
N -1550 0 -1550 220 {lab=VCASN}
N -1550 220 -1550 270 {lab=VCASN}
N -1550 0 -1490 0 {lab=VCASN}
C {devices/lab_pin.sym} -1490 0 0 1 {name=l47 sig_type=std_logic lab=VCASN}
T {weak diode, about 0.3 V across M11} -1525 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1270 300 0 0 {name=M27 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1290 300 0 0 {name=l48 sig_type=std_logic lab=VBN}
N -1250 330 -1250 400 {}
N -1250 300 -1250 330 {}
T {2.5 uA} -1225 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1270 -300 0 0 {name=M28 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -1250 -400 -1250 -330 {}
N -1250 -330 -1250 -300 {}
N -1290 -300 -1290 -220 {lab=VCASP}
N -1290 -220 -1250 -220 {lab=VCASP}
N -1250 -270 -1250 -220 {lab=VCASP}
N -1250 -220 -1250 0 {lab=VCASP}
N -1250 0 -1250 270 {lab=VCASP}
N -1250 0 -1190 0 {lab=VCASP}
C {devices/lab_pin.sym} -1190 0 0 1 {name=l49 sig_type=std_logic lab=VCASP}
T {weak diode, about 0.4 V across M2} -1225 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -300 0 0 {name=M15 L=1 W=108 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -300 0 0 {name=l50 sig_type=std_logic lab=VBP}
N 2400 -400 2400 -330 {}
N 2400 -330 2400 -300 {}
N 2400 -270 2400 0 {lab=OUT}
N 2400 0 2400 150 {lab=OUT}
N 2400 150 2400 270 {lab=OUT}
T {90 uA, so M16 keeps 40 uA or more while the sink draws its 54 uA from REF} 2425 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 300 0 0 {name=M16 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 330 2400 400 {}
N 2400 300 2400 330 {}
N 1900 300 2150 300 {lab=X}
N 2150 300 2360 300 {lab=X}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l51 sig_type=std_logic lab=X}
T {common source, 5 to 85 uA} 2425 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 220 2 0 {name=C1 model=cap_mim_m3_1 W=16 L=18 MF=1 spiceprefix=X}
N 2150 300 2150 250 {lab=X}
N 2150 190 2150 140 {lab=Z}
C {devices/lab_wire.sym} 2150 165 0 0 {name=l52 sig_type=std_logic lab=Z}
T {miller, about 0.6 pF, 18 um tall for phase margin at ff, 125 C} 2175 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 110 2 0 {name=R1 L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2150 80 2150 0 {lab=OUT}
N 2150 0 2400 0 {lab=OUT}
N 2170 110 2220 110 {}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {nulling resistor, 3 um, past 1/gm of M16, for phase margin at ff, 125 C} 2175 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 100 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 2400 0 2600 0 {lab=OUT}
N 2600 0 2600 70 {lab=OUT}
N 2600 130 2600 400 {lab=VSS}
N 2600 0 2720 0 {lab=OUT}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l54 sig_type=std_logic lab=OUT}
T {holds the idle node through switch edges} 2615 160 0 0 0.15 0.15 {}
