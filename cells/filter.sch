v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=PRESET}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
T {loop filter} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=4.46 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {R1 5.4 kohm, zero at fc / 6} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 W=30 L=30 MF=26 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {C1 47 pF} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l6 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {C2 1.1 pF with wiring, pole at 7 fc} 550 40 0 0 0.2 0.2 {}
T {preset gates} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l8 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} -20 420 0 1 {name=l9 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 20 390 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {min inverter} 30 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 390 0 0 {name=l12 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 240 420 0 1 {name=l13 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 280 450 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 420 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {min inverter} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=M3 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 0 {name=l16 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 500 420 0 1 {name=l17 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 540 450 0 0 {name=l18 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 540 420 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {long L for hot leakage} 550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 420 0 0 {name=M4 L=0.3 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l20 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 760 420 0 1 {name=l21 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 800 390 0 0 {name=l22 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 800 420 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {as M3, 2x for hole mobility} 810 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=M5 L=0.3 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l24 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l25 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l26 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {low on-resistance for C1} 1070 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=M6 L=0.3 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l28 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l29 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l30 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {as M5, 2x for hole mobility} 1330 460 0 0 0.2 0.2 {}
T {preset divider} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M10 L=0.15 W=160 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l32 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} -20 840 0 1 {name=l33 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 20 810 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 840 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {switch, 4x nmos for equal drop} 30 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 840 0 0 {name=R10 L=1.5 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 260 810 0 0 {name=l36 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 260 870 0 0 {name=l37 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 240 840 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {stiffens vmid in preset} 290 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 840 0 0 {name=R11 L=1.5 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 0 {name=l39 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 520 870 0 0 {name=l40 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 500 840 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {matches R10} 550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=M11 L=0.15 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 0 {name=l42 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 760 840 0 1 {name=l43 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 800 870 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 840 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {matches M10 on-resistance} 810 880 0 0 0.2 0.2 {}
