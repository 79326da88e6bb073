v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=IBPUMP}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=IBLDO}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=IBHI}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=IBLO}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
T {enable} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {min inverter} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {min inverter} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {holds core off} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {holds core off} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {holds gate high} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {holds mirror off} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=DV}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {divider off} 1590 40 0 0 0.2 0.2 {}
T {constant-gm core} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l29 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 420 0 1 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit} 30 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=M11 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 390 0 0 {name=l33 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 240 420 0 1 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 450 0 0 {name=l35 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 280 420 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {4x unit} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 500 420 0 1 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 390 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 420 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {long L for mirror match} 550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 420 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l41 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 760 420 0 1 {name=l42 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 800 390 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 420 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {long L for mirror match} 810 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 420 0 0 {name=R10 L=8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1040 390 0 0 {name=l45 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {sets core current} 1070 460 0 0 0.2 0.2 {}
T {start-up} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l48 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} -20 840 0 1 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 810 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 840 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {weak pull-up, long L} 30 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 0 {name=l52 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 240 840 0 1 {name=l53 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 870 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 840 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {trips below core gate voltage} 290 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 0 {name=l56 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 500 840 0 1 {name=l57 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 870 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 840 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {holds start-up off} 550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 0 {name=l60 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 760 840 0 1 {name=l61 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 800 870 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 840 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {kicks core} 810 880 0 0 0.2 0.2 {}
T {error amplifier} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M30 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l64 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 1260 0 1 {name=l65 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {tail, 1x core} 30 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1260 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l68 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 240 1260 0 1 {name=l69 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l70 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {L 0.5 for offset} 290 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1260 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l72 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 500 1260 0 1 {name=l73 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l74 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 1260 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {L 0.5 for offset} 550 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1260 0 0 {name=M33 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l76 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 760 1260 0 1 {name=l77 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1260 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {long L load} 810 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1260 0 0 {name=M34 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l80 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l81 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1260 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {long L load} 1070 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1260 0 0 {name=C30 W=20 L=20 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l84 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1300 1290 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {dominant pole} 1330 1300 0 0 0.2 0.2 {}
T {reference divider} 0 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1680 0 0 {name=R30 L=150 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l87 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {half vdd, about 5 uA} 30 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1680 0 0 {name=R31 L=150 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 260 1650 0 0 {name=l89 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 260 1710 0 0 {name=l90 sig_type=std_logic lab=DV}
C {devices/lab_pin.sym} 240 1680 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {matches R30} 290 1720 0 0 0.2 0.2 {}
T {v/r current} 0 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M40 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l92 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l93 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {wide for headroom, long L} 30 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2100 0 0 {name=R40 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 260 2070 0 0 {name=l96 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 260 2130 0 0 {name=l97 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 240 2100 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {same unit as R1} 290 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2100 0 0 {name=R41 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l99 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l100 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {same unit as R1} 550 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2100 0 0 {name=R42 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 780 2070 0 0 {name=l102 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 780 2130 0 0 {name=l103 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 760 2100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {same unit as R1} 810 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2100 0 0 {name=R43 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2070 0 0 {name=l105 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1040 2130 0 0 {name=l106 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {same unit as R1} 1070 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2100 0 0 {name=R44 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=l108 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 1300 2130 0 0 {name=l109 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1280 2100 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {same unit as R1} 1330 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2100 0 0 {name=R45 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2070 0 0 {name=l111 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1560 2130 0 0 {name=l112 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1540 2100 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {same unit as R1} 1590 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 2100 0 0 {name=R46 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l114 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l115 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 1800 2100 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {same unit as R1} 1850 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2320 0 0 {name=R47 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 2290 0 0 {name=l117 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 0 2350 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2320 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {same unit as R1} 30 2360 0 0 0.2 0.2 {}
T {outputs} 0 2620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=M50 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l120 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} -20 2740 0 1 {name=l121 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2740 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {copy of M40} 30 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2740 0 0 {name=M51 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2710 0 0 {name=l124 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 240 2740 0 1 {name=l125 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 280 2770 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2740 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {long L, low vdsat} 290 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2740 0 0 {name=M52 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2710 0 0 {name=l128 sig_type=std_logic lab=IBPUMP}
C {devices/lab_pin.sym} 500 2740 0 1 {name=l129 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 540 2770 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2740 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {as M51} 550 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2740 0 0 {name=M53 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2710 0 0 {name=l132 sig_type=std_logic lab=IBLDO}
C {devices/lab_pin.sym} 760 2740 0 1 {name=l133 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 800 2770 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2740 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {as M51} 810 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2740 0 0 {name=M54 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2710 0 0 {name=l136 sig_type=std_logic lab=IBHI}
C {devices/lab_pin.sym} 1020 2740 0 1 {name=l137 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1060 2770 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2740 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {as M51} 1070 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2740 0 0 {name=M55 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2710 0 0 {name=l140 sig_type=std_logic lab=IBLO}
C {devices/lab_pin.sym} 1280 2740 0 1 {name=l141 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1320 2770 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2740 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {as M51} 1330 2780 0 0 0.2 0.2 {}
