v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -200 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -1300 -160 0 0 {name=p2 lab=PRESET}
C {devices/iopin.sym} -1300 -120 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} -1300 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -1300 -40 0 0 {name=p5 lab=VSS}
T {preset inverter} -980 -520 0 0 0.4 0.4 {}
T {preset divider} -620 -520 0 0 0.4 0.4 {}
T {preset gates} -200 -520 0 0 0.4 0.4 {}
T {loop filter} 960 -520 0 0 0.4 0.4 {}
N -1000 -400 1350 -400 {lab=VDD}
C {devices/lab_pin.sym} -1000 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -1000 400 1350 400 {lab=VSS}
C {devices/lab_pin.sym} -1000 400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -220 0 0 {name=R1 L=4.46 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 1100 -250 1100 -300 {lab=VCTRL}
N 1080 -220 1020 -220 {}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 1100 -190 1100 -120 {lab=NC}
N 1100 -120 1100 -30 {lab=NC}
C {devices/lab_wire.sym} 1100 -70 0 0 {name=l4 sig_type=std_logic lab=NC}
T {R1 5.4 kohm, zero at fc / 6} 1115 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C1 W=30 L=30 MF=26 model=cap_mim_m3_1 spiceprefix=X}
N 1100 30 1100 400 {}
T {C1 47 pF} 1125 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=C2 W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1350 -30 1350 -300 {lab=VCTRL}
N 1350 30 1350 400 {}
T {C2 1.1 pF with wiring, pole at 7 fc} 1375 45 0 0 0.15 0.15 {}
N 50 -300 1100 -300 {lab=VCTRL}
N 1100 -300 1350 -300 {lab=VCTRL}
N 1350 -300 1450 -300 {lab=VCTRL}
C {devices/lab_pin.sym} 1450 -300 0 1 {name=l5 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/pfet_01v8.sym} -920 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -900 -130 -900 -100 {}
N -900 -130 -900 -400 {}
T {min inverter} -875 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -920 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -900 130 -900 100 {}
N -900 130 -900 400 {}
T {min inverter} -875 125 0 0 0.15 0.15 {}
N -900 -70 -900 0 {lab=PRESETB}
N -900 0 -900 70 {lab=PRESETB}
N -900 0 -820 0 {lab=PRESETB}
C {devices/lab_pin.sym} -820 0 0 1 {name=l6 sig_type=std_logic lab=PRESETB}
N -940 -100 -940 0 {lab=PRESET}
N -940 0 -940 100 {lab=PRESET}
N -1020 0 -940 0 {lab=PRESET}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l7 sig_type=std_logic lab=PRESET}
C {sky130_fd_pr/nfet_01v8.sym} -120 -50 0 0 {name=M3 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -50 0 0 {name=l8 sig_type=std_logic lab=PRESET}
N -100 -50 -20 -50 {}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -50 2 1 {name=M4 L=0.3 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l10 sig_type=std_logic lab=PRESETB}
N 200 -50 280 -50 {}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -100 -80 -100 -120 {lab=VCTRL}
N -100 -120 50 -120 {lab=VCTRL}
N 50 -120 200 -120 {lab=VCTRL}
N 200 -120 200 -80 {lab=VCTRL}
N -100 -20 -100 20 {lab=VMID}
N -100 20 50 20 {lab=VMID}
N 50 20 200 20 {lab=VMID}
N 200 20 200 -20 {lab=VMID}
N 50 20 50 150 {lab=VMID}
T {long L for hot leakage} -75 -25 0 0 0.15 0.15 {}
T {as M3, 2x for hole mobility} 225 -25 0 0 0.15 0.15 {}
N 50 -120 50 -300 {lab=VCTRL}
C {sky130_fd_pr/nfet_01v8.sym} 480 -50 0 0 {name=M5 L=0.3 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l12 sig_type=std_logic lab=PRESET}
N 500 -50 580 -50 {}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 -50 2 1 {name=M6 L=0.3 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l14 sig_type=std_logic lab=PRESETB}
N 800 -50 880 -50 {}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 500 -80 500 -120 {lab=NC}
N 500 -120 650 -120 {lab=NC}
N 650 -120 800 -120 {lab=NC}
N 800 -120 800 -80 {lab=NC}
N 500 -20 500 20 {lab=VMID}
N 500 20 650 20 {lab=VMID}
N 650 20 800 20 {lab=VMID}
N 800 20 800 -20 {lab=VMID}
N 650 20 650 150 {lab=VMID}
T {low on-resistance for C1} 525 -25 0 0 0.15 0.15 {}
T {as M5, 2x for hole mobility} 825 -25 0 0 0.15 0.15 {}
N 800 -120 1100 -120 {lab=NC}
C {sky130_fd_pr/pfet_01v8.sym} -520 -300 0 0 {name=M10 L=0.15 W=160 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 -300 0 0 {name=l16 sig_type=std_logic lab=PRESETB}
N -500 -330 -500 -300 {}
N -500 -330 -500 -400 {}
T {switch, 4x nmos for equal drop} -475 -275 0 0 0.15 0.15 {}
N -500 -270 -500 -180 {lab=DT}
C {devices/lab_wire.sym} -500 -225 0 0 {name=l17 sig_type=std_logic lab=DT}
C {sky130_fd_pr/res_high_po_1p41.sym} -500 -150 0 0 {name=R10 L=1.5 mult=1 model=res_high_po_1p41 spiceprefix=X}
N -520 -150 -580 -150 {}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {stiffens vmid in preset} -485 -115 0 0 0.15 0.15 {}
N -500 -120 -500 150 {lab=VMID}
N -500 150 -500 200 {lab=VMID}
N -500 150 650 150 {lab=VMID}
C {devices/lab_wire.sym} -500 0 0 0 {name=l19 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/res_high_po_1p41.sym} -500 230 0 0 {name=R11 L=1.5 mult=1 model=res_high_po_1p41 spiceprefix=X}
N -520 230 -580 230 {}
C {devices/lab_pin.sym} -580 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches R10} -485 265 0 0 0.15 0.15 {}
N -500 260 -500 310 {lab=DB}
C {devices/lab_wire.sym} -500 285 0 0 {name=l21 sig_type=std_logic lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} -520 340 0 0 {name=M11 L=0.15 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 340 0 0 {name=l22 sig_type=std_logic lab=PRESET}
N -500 370 -500 340 {}
N -500 370 -500 400 {}
T {matches M10 on-resistance} -475 365 0 0 0.15 0.15 {}
