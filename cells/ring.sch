v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -400 0 0 {name=p1 lab=VREG}
C {devices/ipin.sym} -560 -360 0 0 {name=p2 lab=BAND0}
C {devices/ipin.sym} -560 -320 0 0 {name=p3 lab=BAND1}
C {devices/ipin.sym} -560 -280 0 0 {name=p4 lab=BAND2}
C {devices/ipin.sym} -560 -240 0 0 {name=p5 lab=BAND3}
C {devices/opin.sym} -560 -200 0 0 {name=p6 lab=OSC}
C {devices/iopin.sym} -560 -160 0 0 {name=p7 lab=VSS}
N -80 -400 2100 -400 {lab=VREG}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l1 sig_type=std_logic lab=VREG}
N -80 0 2920 0 {lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {stage 1} -20 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -400 20 -330 {}
N 20 -330 20 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=MN1 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 -160 20 -130 {}
N 20 -130 20 0 {}
T {lvt, minimum L, pull-up sets band 0 at ss} 45 -275 0 0 0.15 0.15 {}
T {lvt for speed, 2x min L for flicker} 45 -135 0 0 0.15 0.15 {}
N -20 -300 -20 -230 {lab=OSC}
N -20 -230 -20 -160 {lab=OSC}
N 20 -270 20 -230 {lab=S1}
N 20 -230 20 -190 {lab=S1}
N 20 -230 240 -230 {lab=S1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -160 0 0 {name=C10 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 240 -230 240 -190 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 220 -60 0 0 {name=MS10 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l3 sig_type=std_logic lab=BAND0}
N 240 -130 240 -90 {lab=C10}
C {devices/lab_wire.sym} 240 -110 0 0 {name=l4 sig_type=std_logic lab=C10}
N 240 -60 240 -30 {}
N 240 -30 240 0 {}
T {1 unit, 3 x 3 um, about 20 fF,
bank ratio near 5 at VMID} 260 -125 0 0 0.15 0.15 {}
T {scaled with its cap,
small off-state load} 265 -35 0 0 0.15 0.15 {}
N 240 -230 440 -230 {lab=S1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -160 0 0 {name=C11 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 440 -230 440 -190 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 420 -60 0 0 {name=MS11 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l5 sig_type=std_logic lab=BAND1}
N 440 -130 440 -90 {lab=C11}
C {devices/lab_wire.sym} 440 -110 0 0 {name=l6 sig_type=std_logic lab=C11}
N 440 -60 440 -30 {}
N 440 -30 440 0 {}
T {2 units} 460 -125 0 0 0.15 0.15 {}
T {2 x MS10} 465 -35 0 0 0.15 0.15 {}
N 440 -230 640 -230 {lab=S1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -160 0 0 {name=C12 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 -230 640 -190 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=MS12 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l7 sig_type=std_logic lab=BAND2}
N 640 -130 640 -90 {lab=C12}
C {devices/lab_wire.sym} 640 -110 0 0 {name=l8 sig_type=std_logic lab=C12}
N 640 -60 640 -30 {}
N 640 -30 640 0 {}
T {4 units} 660 -125 0 0 0.15 0.15 {}
T {4 x MS10} 665 -35 0 0 0.15 0.15 {}
N 640 -230 840 -230 {lab=S1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -160 0 0 {name=C13 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 840 -230 840 -190 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 820 -60 0 0 {name=MS13 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l9 sig_type=std_logic lab=BAND3}
N 840 -130 840 -90 {lab=C13}
C {devices/lab_wire.sym} 840 -110 0 0 {name=l10 sig_type=std_logic lab=C13}
N 840 -60 840 -30 {}
N 840 -30 840 0 {}
T {8 units} 860 -125 0 0 0.15 0.15 {}
T {8 x MS10} 865 -35 0 0 0.15 0.15 {}
N 840 -230 1020 -230 {lab=S1}
C {devices/lab_wire.sym} 140 -230 0 0 {name=l11 sig_type=std_logic lab=S1}
T {stage 2} 1020 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -300 0 0 {name=MP2 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1060 -400 1060 -330 {}
N 1060 -330 1060 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -160 0 0 {name=MN2 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1060 -160 1060 -130 {}
N 1060 -130 1060 0 {}
T {as stage 1} 1085 -275 0 0 0.15 0.15 {}
T {as stage 1} 1085 -135 0 0 0.15 0.15 {}
N 1020 -300 1020 -230 {lab=S1}
N 1020 -230 1020 -160 {lab=S1}
N 1060 -270 1060 -230 {lab=S2}
N 1060 -230 1060 -190 {lab=S2}
N 1060 -230 1280 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -160 0 0 {name=C20 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1280 -230 1280 -190 {lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -60 0 0 {name=MS20 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l12 sig_type=std_logic lab=BAND0}
N 1280 -130 1280 -90 {lab=C20}
C {devices/lab_wire.sym} 1280 -110 0 0 {name=l13 sig_type=std_logic lab=C20}
N 1280 -60 1280 -30 {}
N 1280 -30 1280 0 {}
T {bank as stage 1} 1300 -125 0 0 0.15 0.15 {}
N 1280 -230 1480 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -160 0 0 {name=C21 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1480 -230 1480 -190 {lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=MS21 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=BAND1}
N 1480 -130 1480 -90 {lab=C21}
C {devices/lab_wire.sym} 1480 -110 0 0 {name=l15 sig_type=std_logic lab=C21}
N 1480 -60 1480 -30 {}
N 1480 -30 1480 0 {}
N 1480 -230 1680 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -160 0 0 {name=C22 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1680 -230 1680 -190 {lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -60 0 0 {name=MS22 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -60 0 0 {name=l16 sig_type=std_logic lab=BAND2}
N 1680 -130 1680 -90 {lab=C22}
C {devices/lab_wire.sym} 1680 -110 0 0 {name=l17 sig_type=std_logic lab=C22}
N 1680 -60 1680 -30 {}
N 1680 -30 1680 0 {}
N 1680 -230 1880 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -160 0 0 {name=C23 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1880 -230 1880 -190 {lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -60 0 0 {name=MS23 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -60 0 0 {name=l18 sig_type=std_logic lab=BAND3}
N 1880 -130 1880 -90 {lab=C23}
C {devices/lab_wire.sym} 1880 -110 0 0 {name=l19 sig_type=std_logic lab=C23}
N 1880 -60 1880 -30 {}
N 1880 -30 1880 0 {}
N 1880 -230 2060 -230 {lab=S2}
C {devices/lab_wire.sym} 1180 -230 0 0 {name=l20 sig_type=std_logic lab=S2}
T {stage 3} 2060 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -300 0 0 {name=MP3 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2100 -400 2100 -330 {}
N 2100 -330 2100 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -160 0 0 {name=MN3 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2100 -160 2100 -130 {}
N 2100 -130 2100 0 {}
T {as stage 1} 2125 -275 0 0 0.15 0.15 {}
T {as stage 1} 2125 -135 0 0 0.15 0.15 {}
N 2060 -300 2060 -230 {lab=S2}
N 2060 -230 2060 -160 {lab=S2}
N 2100 -270 2100 -230 {lab=OSC}
N 2100 -230 2100 -190 {lab=OSC}
N 2100 -230 2320 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -160 0 0 {name=C30 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2320 -230 2320 -190 {lab=OSC}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -60 0 0 {name=MS30 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l21 sig_type=std_logic lab=BAND0}
N 2320 -130 2320 -90 {lab=C30}
C {devices/lab_wire.sym} 2320 -110 0 0 {name=l22 sig_type=std_logic lab=C30}
N 2320 -60 2320 -30 {}
N 2320 -30 2320 0 {}
T {bank as stage 1} 2340 -125 0 0 0.15 0.15 {}
N 2320 -230 2520 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -160 0 0 {name=C31 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2520 -230 2520 -190 {lab=OSC}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -60 0 0 {name=MS31 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l23 sig_type=std_logic lab=BAND1}
N 2520 -130 2520 -90 {lab=C31}
C {devices/lab_wire.sym} 2520 -110 0 0 {name=l24 sig_type=std_logic lab=C31}
N 2520 -60 2520 -30 {}
N 2520 -30 2520 0 {}
N 2520 -230 2720 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -160 0 0 {name=C32 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2720 -230 2720 -190 {lab=OSC}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=MS32 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l25 sig_type=std_logic lab=BAND2}
N 2720 -130 2720 -90 {lab=C32}
C {devices/lab_wire.sym} 2720 -110 0 0 {name=l26 sig_type=std_logic lab=C32}
N 2720 -60 2720 -30 {}
N 2720 -30 2720 0 {}
N 2720 -230 2920 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -160 0 0 {name=C33 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2920 -230 2920 -190 {lab=OSC}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -60 0 0 {name=MS33 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -60 0 0 {name=l27 sig_type=std_logic lab=BAND3}
N 2920 -130 2920 -90 {lab=C33}
C {devices/lab_wire.sym} 2920 -110 0 0 {name=l28 sig_type=std_logic lab=C33}
N 2920 -60 2920 -30 {}
N 2920 -30 2920 0 {}
N 2920 -230 3080 -230 {lab=OSC}
N 3080 -230 3080 -480 {lab=OSC}
N 3080 -480 -200 -480 {lab=OSC}
N -200 -480 -200 -230 {lab=OSC}
N -200 -230 -20 -230 {lab=OSC}
N 3080 -230 3160 -230 {lab=OSC}
C {devices/lab_pin.sym} 3160 -230 0 1 {name=l29 sig_type=std_logic lab=OSC}
