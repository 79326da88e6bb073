v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=CMN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VCN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=CMP}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=GP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBN}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {sink regulator} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {common gate, density of the reference cascode} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=1 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {5 uA, one reference finger} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {cascode keeps the load at reference vds} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {common source} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {5 uA load} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=GN}
T {miller, about 0.3 pF} 1510 40 0 0 0.2 0.2 {}
T {source regulator} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M6 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} -20 400 0 1 {name=l24 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=A1P}
C {devices/lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {common gate, density of the reference cascode} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l27 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 280 400 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {5 uA, one reference finger} 330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l31 sig_type=std_logic lab=A1P}
C {devices/lab_pin.sym} 580 400 0 1 {name=l32 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l33 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 620 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {cascode keeps the load at reference vds} 630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M9 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 400 0 1 {name=l36 sig_type=std_logic lab=A1P}
C {devices/lab_pin.sym} 920 430 0 0 {name=l37 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 920 400 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {common source} 930 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l39 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l40 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {5 uA load} 1230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l43 sig_type=std_logic lab=A1P}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l44 sig_type=std_logic lab=GP}
T {miller, about 0.3 pF} 1510 440 0 0 0.2 0.2 {}
