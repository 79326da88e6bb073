v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1000 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} 40 -960 0 0 {name=p2 lab=MODIN_B}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=P}
C {devices/opin.sym} 240 -1000 0 0 {name=p4 lab=MODOUT_B}
C {devices/opin.sym} 240 -960 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 440 -1000 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 440 -960 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=MA1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {three-high stack} 145 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -580 0 0 {name=MA2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l5 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l6 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l7 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 120 -580 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -580 0 0 {name=MA3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -550 0 1 {name=l9 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 240 -580 0 0 {name=l10 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 280 -610 0 1 {name=l11 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 -580 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -460 0 0 {name=MA4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l14 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 -490 0 1 {name=l15 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 120 -460 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 145 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -340 0 0 {name=MA5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l18 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -340 0 0 {name=MA6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 240 -340 0 0 {name=l22 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l23 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -220 0 0 {name=MA7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l25 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l26 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 280 -190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -220 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -580 0 0 {name=MA8 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l29 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge} 545 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -460 0 0 {name=MA9 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l33 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l34 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l35 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {fast evaluate} 545 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=MA10 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l37 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l38 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 -580 0 0 {name=MA11 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -550 0 1 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 -580 0 0 {name=l42 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 760 -610 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -580 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 -460 0 0 {name=MA12 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -490 0 1 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l46 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l47 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 760 -460 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -340 0 0 {name=MA13 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l49 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l50 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 760 -310 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -340 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MB1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l53 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l54 sig_type=std_logic lab=MODIN_B}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {three-high stack, the active-low modulus enters here with no inverter} 145 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MB2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 1 {name=l57 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 80 120 0 0 {name=l58 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 120 90 0 1 {name=l59 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 120 120 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MB3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l61 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 80 240 0 0 {name=l62 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 210 0 1 {name=l63 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 120 240 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 145 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MB4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l65 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 80 360 0 0 {name=l66 sig_type=std_logic lab=MODIN_B}
C {devices/lab_pin.sym} 120 390 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MB5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 330 0 1 {name=l69 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 240 360 0 0 {name=l70 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 280 390 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 360 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MB6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 150 0 1 {name=l73 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 480 120 0 0 {name=l74 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 90 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 120 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {precharge} 545 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MB7 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 210 0 1 {name=l77 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 480 240 0 0 {name=l78 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 520 270 0 1 {name=l79 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 520 240 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {fast evaluate} 545 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MB8 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l81 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 480 360 0 0 {name=l82 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 390 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 360 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=MB9 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 150 0 1 {name=l85 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 720 120 0 0 {name=l86 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 760 90 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 120 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 240 0 0 {name=MB10 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 210 0 1 {name=l89 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 720 240 0 0 {name=l90 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 760 270 0 1 {name=l91 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 760 240 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MB11 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 330 0 1 {name=l93 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 720 360 0 0 {name=l94 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 760 390 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 360 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -520 0 0 {name=MC3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -490 0 1 {name=l105 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l106 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1260 -550 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -520 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {minimum, light load on q} 1285 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=MC4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l109 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l110 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -520 0 0 {name=MC5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -490 0 1 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1460 -520 0 0 {name=l114 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500 -550 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -520 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {next cell clocks on the fall of q, so its modulus has two input periods to return} 1525 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -400 0 0 {name=MC6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l118 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -520 0 0 {name=MC7 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -490 0 1 {name=l121 sig_type=std_logic lab=MODOUT_B}
C {devices/lab_pin.sym} 1700 -520 0 0 {name=l122 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1740 -550 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -520 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {drives the previous cell's modulus input, active low, so no buffer sits in the modulus loop} 1765 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -400 0 0 {name=MC8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -430 0 1 {name=l125 sig_type=std_logic lab=MODOUT_B}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l126 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1740 -370 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -400 0 1 {name=l128 sig_type=std_logic lab=VSS}
