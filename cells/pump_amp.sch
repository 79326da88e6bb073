v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=CMN}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=VCN}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=CMP}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=VCP}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=GP}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=VBN}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=VSS}
T {sink regulator} -20 -360 0 0 0.4 0.4 {}
T {source regulator} 680 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=VCN}
N 20 100 100 100 {}
C {devices/lab_pin.sym} 100 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 130 20 170 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=CMN}
T {common gate, density of the reference cascode} 45 125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M2 L=2 W=15.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l4 sig_type=std_logic lab=VBP}
N 20 -210 20 -180 {}
N 20 -210 20 -280 {}
T {5 uA, two fingers of the source tail's unit} 45 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M3 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l5 sig_type=std_logic lab=VCP}
N 20 -40 100 -40 {}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 -150 20 -70 {}
C {devices/lab_wire.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=XA}
T {cascode keeps the load at reference vds} 45 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 130 500 100 {}
N 500 130 500 260 {}
T {common source} 525 125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -180 0 0 {name=M5 L=2 W=15.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l8 sig_type=std_logic lab=VBP}
N 500 -210 500 -180 {}
N 500 -210 500 -280 {}
T {5 uA load, as M2} 525 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 2 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {miller, about 0.6 pF, for the wide half-branch gates} 190 50 0 0 0.15 0.15 {}
N 20 -10 20 30 {lab=A1N}
N 20 30 20 70 {lab=A1N}
C {devices/lab_wire.sym} 20 50 0 0 {name=l9 sig_type=std_logic lab=A1N}
N 20 30 330 30 {lab=A1N}
N 330 30 460 30 {lab=A1N}
N 460 30 460 100 {lab=A1N}
N 250 -30 250 -60 {}
N 250 -60 340 -60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 370 -60 1 0 {name=R1 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 400 -60 420 -60 {}
C {devices/lab_pin.sym} 370 -80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -60 1 0 {name=R2 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 480 -60 500 -60 {lab=GN}
C {devices/lab_pin.sym} 450 -80 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {nulling, 2 x 7.5 um, about 16 k or 1.5 / gm of M4,} 265 -135 0 0 0.15 0.15 {}
T {puts the zero in the left half plane} 265 -120 0 0 0.15 0.15 {}
N 500 -150 500 -30 {lab=GN}
N 500 -30 500 70 {lab=GN}
N 500 0 580 0 {lab=GN}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=M6 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l11 sig_type=std_logic lab=VCP}
N 720 -180 800 -180 {}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 720 -210 720 -250 {}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l13 sig_type=std_logic lab=CMP}
T {common gate, density of the reference cascode} 745 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=M7 L=4 W=4.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 180 0 0 {name=l14 sig_type=std_logic lab=VBN}
N 720 210 720 180 {}
N 720 210 720 260 {}
T {5 uA, one finger of the sink tail's unit} 745 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 0 {name=l15 sig_type=std_logic lab=VCN}
N 720 40 800 40 {}
C {devices/lab_pin.sym} 800 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 720 70 720 150 {}
C {devices/lab_wire.sym} 720 120 0 0 {name=l17 sig_type=std_logic lab=YA}
T {cascode keeps the load at reference vds} 745 65 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -180 0 0 {name=M9 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1040 -210 1040 -180 {}
N 1040 -210 1040 -280 {}
T {common source} 1065 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 180 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 1040 210 1040 180 {}
N 1040 210 1040 260 {}
T {5 uA load} 1065 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -40 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {miller, about 0.6 pF, for the wide half-branch gates} 820 -110 0 0 0.15 0.15 {}
N 720 -150 720 -70 {lab=A1P}
N 720 -70 720 10 {lab=A1P}
C {devices/lab_wire.sym} 720 -100 0 0 {name=l19 sig_type=std_logic lab=A1P}
N 720 -70 880 -70 {lab=A1P}
N 880 -70 1000 -70 {lab=A1P}
N 1000 -70 1000 -180 {lab=A1P}
N 880 -10 880 20 {}
N 880 20 890 20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 20 1 0 {name=R3 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 950 20 970 20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 20 1 0 {name=R4 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1030 20 1040 20 {lab=GP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {nulling, as R1 and R2} 1050 -5 0 0 0.15 0.15 {}
N 1040 -150 1040 -10 {lab=GP}
N 1040 -10 1040 150 {lab=GP}
N 1040 40 1120 40 {lab=GP}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l20 sig_type=std_logic lab=GP}
N -60 -280 1100 -280 {lab=VDD}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l21 sig_type=std_logic lab=VDD}
N -60 260 1100 260 {lab=VSS}
C {devices/lab_pin.sym} -60 260 0 0 {name=l22 sig_type=std_logic lab=VSS}
