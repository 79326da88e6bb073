v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=CLKDIV}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {level restore} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A}
T {about 10x the inverter input} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1 L=400 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {about 500 kohm, passes the ring down to a few MHz} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {small input load} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {half the pmos, trip near mid-rail} 640 40 0 0 0.2 0.2 {}
T {drivers} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 1 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 430 0 0 {name=l16 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 400 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {fanout 2} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l18 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 180 400 0 1 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {half the pmos} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP3 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 400 0 1 {name=l23 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 430 0 0 {name=l24 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 400 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {fanout 3} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN3 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l26 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 580 400 0 1 {name=l27 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 620 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {half the pmos} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP4 L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 400 0 1 {name=l31 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 430 0 0 {name=l32 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 400 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {fanout 4 into 200 fF} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN4 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 980 400 0 1 {name=l35 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {half the pmos} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP5 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l39 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l40 sig_type=std_logic lab=CLKDIV}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {divider tap, own inverter} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l42 sig_type=std_logic lab=CLKDIV}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l43 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {half the pmos} 1440 440 0 0 0.2 0.2 {}
