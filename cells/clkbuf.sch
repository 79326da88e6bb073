v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -640 -80 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -640 -40 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -640 0 0 0 {name=p3 lab=CLKDIV}
C {devices/iopin.sym} -640 40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -640 80 0 0 {name=p5 lab=VSS}
N -320 -400 1260 -400 {lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -320 400 1260 400 {lab=VSS}
C {devices/lab_pin.sym} -320 400 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {level restore} -300 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 3 0 {name=C1 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -300 0 -230 0 {lab=IN}
C {devices/lab_pin.sym} -300 0 0 0 {name=l3 sig_type=std_logic lab=IN}
T {about 10x the
inverter input} -290 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 310 1 1 {name=R1 L=400 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 60 330 60 400 {lab=VSS}
T {about 500 kohm, passes the ring
down to a few MHz} 160 295 0 0 0.15 0.15 {}
N -170 0 -130 0 {lab=A}
C {devices/lab_wire.sym} -130 0 0 0 {name=l4 sig_type=std_logic lab=A}
N -130 0 -80 0 {lab=A}
N -80 0 0 0 {lab=A}
N -80 0 -80 310 {lab=A}
N -80 310 30 310 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 20 -120 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 40 -150 40 -400 {lab=VDD}
N 40 -150 40 -120 {lab=VDD}
T {small input load} 65 -88 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 120 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pmos,
trip near mid-rail} 65 152 0 0 0.15 0.15 {}
N 0 -120 0 0 {lab=A}
N 0 0 0 120 {lab=A}
N 40 -90 40 0 {lab=B}
N 40 0 40 90 {lab=B}
N 40 150 40 120 {lab=VSS}
N 40 150 40 190 {lab=VSS}
C {devices/lab_pin.sym} 40 190 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 90 310 140 310 {lab=B}
N 140 310 140 0 {lab=B}
N 40 0 140 0 {lab=B}
N 140 0 200 0 {lab=B}
C {devices/lab_wire.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=B}
N 200 0 260 0 {lab=B}
T {drivers} 240 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -120 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -150 300 -400 {lab=VDD}
N 300 -150 300 -120 {lab=VDD}
T {fanout 2} 325 -88 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 120 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 150 300 400 {lab=VSS}
N 300 150 300 120 {lab=VSS}
T {half the pmos} 325 152 0 0 0.15 0.15 {}
N 260 -120 260 0 {lab=B}
N 260 0 260 120 {lab=B}
N 300 -90 300 0 {lab=C}
N 300 0 300 90 {lab=C}
N 300 0 400 0 {lab=C}
N 400 0 400 60 {lab=C}
C {devices/lab_pin.sym} 400 60 0 0 {name=l7 sig_type=std_logic lab=C}
N 400 0 500 0 {lab=C}
C {sky130_fd_pr/pfet_01v8.sym} 520 -120 0 0 {name=MP3 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 540 -150 540 -400 {lab=VDD}
N 540 -150 540 -120 {lab=VDD}
T {fanout 3} 565 -88 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=MN3 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 150 540 400 {lab=VSS}
N 540 150 540 120 {lab=VSS}
T {half the pmos} 565 152 0 0 0.15 0.15 {}
N 500 -120 500 0 {lab=C}
N 500 0 500 120 {lab=C}
N 540 -90 540 0 {lab=D}
N 540 0 540 90 {lab=D}
N 540 0 640 0 {lab=D}
C {devices/lab_wire.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=D}
N 640 0 740 0 {lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 760 -120 0 0 {name=MP4 L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 780 -150 780 -400 {lab=VDD}
N 780 -150 780 -120 {lab=VDD}
T {fanout 4 into 200 fF} 805 -88 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MN4 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 150 780 400 {lab=VSS}
N 780 150 780 120 {lab=VSS}
T {half the pmos} 805 152 0 0 0.15 0.15 {}
N 740 -120 740 0 {lab=D}
N 740 0 740 120 {lab=D}
N 780 -90 780 0 {lab=CLK}
N 780 0 780 90 {lab=CLK}
N 780 0 880 0 {lab=CLK}
C {devices/lab_pin.sym} 880 0 0 1 {name=l9 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=MP5 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1120 -150 1120 -400 {lab=VDD}
N 1120 -150 1120 -120 {lab=VDD}
T {divider tap, own inverter} 1145 -88 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 150 1120 400 {lab=VSS}
N 1120 150 1120 120 {lab=VSS}
T {half the pmos} 1145 152 0 0 0.15 0.15 {}
N 1080 -120 1080 0 {lab=C}
N 1080 0 1080 120 {lab=C}
N 1120 -90 1120 0 {lab=CLKDIV}
N 1120 0 1120 90 {lab=CLKDIV}
N 1000 0 1080 0 {lab=C}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 sig_type=std_logic lab=C}
N 1120 0 1220 0 {lab=CLKDIV}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=CLKDIV}
