v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -3000 -100 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -3000 -60 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -3000 -20 0 0 {name=p3 lab=IB}
C {devices/opin.sym} -3000 20 0 0 {name=p4 lab=VREG}
C {devices/iopin.sym} -3000 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -3000 100 0 0 {name=p6 lab=VSS}
N -2740 -500 2120 -500 {lab=VDD}
C {devices/lab_pin.sym} -2740 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -2740 500 2120 500 {lab=VSS}
C {devices/lab_pin.sym} -2740 500 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {amplifier bias} -500 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -420 0 1 {name=MB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -400 -450 -400 -500 {lab=VDD}
N -400 -450 -400 -420 {lab=VDD}
N -400 -390 -400 -340 {lab=IB}
N -400 -340 -480 -340 {lab=IB}
C {devices/lab_pin.sym} -480 -340 0 0 {name=l3 sig_type=std_logic lab=IB}
T {20 uA diode, lvt for headroom} -425 -388 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -420 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -200 -450 -200 -500 {lab=VDD}
N -200 -450 -200 -420 {lab=VDD}
N -360 -420 -300 -420 {lab=IB}
N -300 -420 -240 -420 {lab=IB}
N -300 -420 -300 -340 {lab=IB}
N -400 -340 -300 -340 {lab=IB}
N -200 -390 -200 0 {lab=NB}
N -200 0 -200 220 {lab=NB}
N -200 220 -200 270 {lab=NB}
N -200 0 -280 0 {lab=NB}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 sig_type=std_logic lab=NB}
T {1:1 mirror} -175 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 300 0 1 {name=MB3 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -200 330 -200 500 {lab=VSS}
N -200 330 -200 300 {lab=VSS}
T {long L for matching} -225 332 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MB4 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 330 360 500 {lab=VSS}
N 360 330 360 300 {lab=VSS}
N -160 300 -100 300 {lab=NB}
N -100 300 320 300 {lab=NB}
N -100 300 -100 220 {lab=NB}
N -200 220 -100 220 {lab=NB}
T {20 uA tail, wide for a low vdsat} 385 332 0 0 0.15 0.15 {}
T {error amplifier, VREG less V_OS against VCTRL} 120 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 100 0 0 {name=MA1 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 100 0 0 {name=l5 sig_type=std_logic lab=FB}
N 160 100 280 100 {lab=VSS}
C {devices/lab_pin.sym} 280 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {wide lvt pair near weak inversion,
so the tail keeps headroom at 0.45 V} 185 125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 100 0 1 {name=MA2 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 100 0 1 {name=l7 sig_type=std_logic lab=VCTRL}
N 560 100 440 100 {lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches MA1} 535 125 0 1 0.15 0.15 {}
N 160 130 160 170 {lab=TAIL}
N 160 170 360 170 {lab=TAIL}
N 360 170 560 170 {lab=TAIL}
N 560 130 560 170 {lab=TAIL}
N 360 170 360 220 {lab=TAIL}
N 360 220 360 270 {lab=TAIL}
C {devices/lab_wire.sym} 360 220 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -420 0 1 {name=MA3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 160 -450 160 -500 {lab=VDD}
N 160 -450 160 -420 {lab=VDD}
T {lvt load for 1.35 V input} 135 -388 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -420 0 0 {name=MA4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 -450 560 -500 {lab=VDD}
N 560 -450 560 -420 {lab=VDD}
T {matches MA3} 585 -388 0 0 0.15 0.15 {}
N 200 -420 360 -420 {lab=MIRROR}
N 360 -420 520 -420 {lab=MIRROR}
N 360 -420 360 -340 {lab=MIRROR}
N 160 -340 360 -340 {lab=MIRROR}
N 160 -390 160 -340 {lab=MIRROR}
N 160 -340 160 -120 {lab=MIRROR}
N 160 -120 160 70 {lab=MIRROR}
C {devices/lab_wire.sym} 160 -120 0 0 {name=l10 sig_type=std_logic lab=MIRROR}
N 560 -390 560 -200 {lab=GATE}
N 560 -200 560 70 {lab=GATE}
N 560 -200 700 -200 {lab=GATE}
N 700 -200 700 -140 {lab=GATE}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -110 0 0 {name=RZ L=1.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 680 -110 640 -110 {lab=VSS}
C {devices/lab_pin.sym} 640 -110 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {nulling, about 2.2 kohm, puts
the Miller zero in the left half} 805 -118 0 0 0.15 0.15 {}
N 700 -80 700 -50 {lab=MILLER}
C {devices/lab_wire.sym} 700 -65 0 0 {name=l38 sig_type=std_logic lab=MILLER}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -20 0 0 {name=CM W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Miller, splits the poles, so the
crossover follows the pair's gm
and not the load's conductance} 715 55 0 0 0.15 0.15 {}
N 700 10 700 40 {lab=VREG}
N 700 40 820 40 {lab=VREG}
N 820 40 820 -60 {lab=VREG}
N 820 -60 900 -60 {lab=VREG}
T {pass device and decoupling} 800 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -200 0 0 {name=MP L=0.35 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 900 -230 900 -500 {lab=VDD}
N 900 -230 900 -200 {lab=VDD}
N 700 -200 780 -200 {lab=GATE}
N 780 -200 860 -200 {lab=GATE}
N 780 -200 780 -140 {lab=GATE}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l11 sig_type=std_logic lab=GATE}
T {wide lvt for 0.15 V dropout
at 1.71 V under the ring} 925 -168 0 0 0.15 0.15 {}
N 900 -170 900 -60 {lab=VREG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 20 0 0 {name=CD W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 900 -60 1040 -60 {lab=VREG}
N 1040 -10 1040 -60 {lab=VREG}
N 1040 50 1040 500 {lab=VSS}
T {small, so the output
pole stays high} 1060 70 0 0 0.15 0.15 {}
T {offset current, the vgs of MR1 over RREF} -1620 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1280 -420 0 0 {name=MR3 L=4 W=256 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -1260 -450 -1260 -500 {lab=VDD}
N -1260 -450 -1260 -420 {lab=VDD}
T {4 um, so G1 barely follows VDD, and wide
for MR2's headroom at ss -40 C and 1.66 V} -1235 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1480 -420 0 1 {name=MR4 L=4 W=256 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -1500 -450 -1500 -500 {lab=VDD}
N -1500 -450 -1500 -420 {lab=VDD}
T {matches MR3} -1525 -388 0 1 0.15 0.15 {}
N -1460 -420 -1380 -420 {lab=C}
N -1380 -420 -1300 -420 {lab=C}
N -1380 -420 -1380 -340 {lab=C}
N -1380 -340 -1260 -340 {lab=C}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1280 -250 0 0 {name=MR2 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -1260 -390 -1260 -340 {lab=C}
N -1260 -340 -1260 -310 {lab=C}
N -1260 -310 -1260 -280 {lab=C}
N -1260 -310 -1180 -310 {lab=C}
C {devices/lab_pin.sym} -1180 -310 0 1 {name=l12 sig_type=std_logic lab=C}
N -1260 -250 -1260 -220 {lab=G1}
T {own p-well in deep n-well,
bulk on source to keep A low} -1235 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1480 -150 0 1 {name=MR1 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -1500 -120 -1500 500 {lab=VSS}
N -1500 -120 -1500 -150 {lab=VSS}
N -1500 -390 -1500 -320 {lab=A}
N -1500 -320 -1500 -250 {lab=A}
N -1500 -250 -1500 -180 {lab=A}
N -1500 -250 -1300 -250 {lab=A}
N -1500 -320 -1580 -320 {lab=A}
C {devices/lab_pin.sym} -1580 -320 0 0 {name=l13 sig_type=std_logic lab=A}
T {25 uA near the zero-
temperature-coefficient point} -1525 -118 0 1 0.15 0.15 {}
N -1260 -220 -1260 -150 {lab=G1}
N -1460 -150 -1260 -150 {lab=G1}
N -1260 -150 -1260 -120 {lab=G1}
N -1260 -120 -1180 -120 {lab=G1}
C {devices/lab_pin.sym} -1180 -120 0 1 {name=l14 sig_type=std_logic lab=G1}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 -60 0 0 {name=RR1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N -1260 -120 -1260 -90 {lab=G1}
N -1280 -60 -1320 -60 {lab=VSS}
T {six units of RO, ratio sets V_OS} -1140 -65 0 0 0.15 0.15 {}
N -1260 -30 -1260 -10 {lab=R1}
C {devices/lab_wire.sym} -1260 -10 0 0 {name=l15 sig_type=std_logic lab=R1}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 40 0 0 {name=RR2 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N -1260 -10 -1260 10 {lab=R1}
N -1280 40 -1320 40 {lab=VSS}
N -1320 -60 -1320 40 {lab=VSS}
N -1260 70 -1260 90 {lab=R2}
C {devices/lab_wire.sym} -1260 90 0 0 {name=l16 sig_type=std_logic lab=R2}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 140 0 0 {name=RR3 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N -1260 90 -1260 110 {lab=R2}
N -1280 140 -1320 140 {lab=VSS}
N -1320 40 -1320 140 {lab=VSS}
N -1260 170 -1260 190 {lab=R3}
C {devices/lab_wire.sym} -1260 190 0 0 {name=l17 sig_type=std_logic lab=R3}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 240 0 0 {name=RR4 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N -1260 190 -1260 210 {lab=R3}
N -1280 240 -1320 240 {lab=VSS}
N -1320 140 -1320 240 {lab=VSS}
N -1260 270 -1260 290 {lab=R4}
C {devices/lab_wire.sym} -1260 290 0 0 {name=l18 sig_type=std_logic lab=R4}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 340 0 0 {name=RR5 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N -1260 290 -1260 310 {lab=R4}
N -1280 340 -1320 340 {lab=VSS}
N -1320 240 -1320 340 {lab=VSS}
N -1260 370 -1260 390 {lab=R5}
C {devices/lab_wire.sym} -1260 390 0 0 {name=l19 sig_type=std_logic lab=R5}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 440 0 0 {name=RR6 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N -1260 390 -1260 410 {lab=R5}
N -1280 440 -1320 440 {lab=VSS}
N -1320 340 -1320 440 {lab=VSS}
N -1260 470 -1260 500 {lab=VSS}
N -1320 440 -1320 500 {lab=VSS}
T {start-up} -1000 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -300 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -880 -330 -880 -500 {lab=VDD}
N -880 -330 -880 -300 {lab=VDD}
C {devices/lab_pin.sym} -920 -300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {weak pull-up} -855 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 0 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -880 30 -880 500 {lab=VSS}
N -880 30 -880 0 {lab=VSS}
C {devices/lab_pin.sym} -920 0 0 0 {name=l21 sig_type=std_logic lab=G1}
T {lvt, trips well below G1} -855 32 0 0 0.15 0.15 {}
N -880 -270 -880 -210 {lab=SU}
N -880 -210 -880 -150 {lab=SU}
N -880 -150 -880 -30 {lab=SU}
N -880 -210 -960 -210 {lab=SU}
C {devices/lab_pin.sym} -960 -210 0 0 {name=l22 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} -740 -150 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -720 -120 -720 500 {lab=VSS}
N -720 -120 -720 -150 {lab=VSS}
N -880 -150 -760 -150 {lab=SU}
N -720 -180 -720 -240 {lab=C}
C {devices/lab_pin.sym} -720 -240 0 1 {name=l23 sig_type=std_logic lab=C}
T {weak kick into the mirror} -695 -118 0 0 0.15 0.15 {}
T {filtered offset current through RO} 1200 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=RF L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1800 170 1800 120 {lab=G1}
C {devices/lab_pin.sym} 1800 120 0 0 {name=l24 sig_type=std_logic lab=G1}
N 1780 200 1740 200 {lab=VSS}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {about 80 kohm with CF,
corner near 600 kHz} 1920 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 340 0 0 {name=CF W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1800 230 1800 260 {lab=GF}
N 1800 260 1800 310 {lab=GF}
N 1800 370 1800 500 {lab=VSS}
T {below the loop bandwidth,
settled in the bias wait} 1920 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 1 {name=MR5 L=2 W=20 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1280 290 1280 500 {lab=VSS}
N 1280 290 1280 260 {lab=VSS}
N 1320 260 1460 260 {lab=GF}
N 1460 260 1800 260 {lab=GF}
C {devices/lab_wire.sym} 1460 260 0 0 {name=l26 sig_type=std_logic lab=GF}
T {five times MR1, about 125 uA} 1255 292 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 40 0 1 {name=RO1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1040 -60 1280 -60 {lab=VREG}
N 1280 10 1280 -60 {lab=VREG}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 40 0 0 {name=RO2 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 -60 1440 -60 {lab=VREG}
N 1440 10 1440 -60 {lab=VREG}
N 1440 -60 1680 -60 {lab=VREG}
N 1680 -60 1760 -60 {lab=VREG}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=l27 sig_type=std_logic lab=VREG}
N 1300 40 1360 40 {lab=VSS}
N 1360 40 1420 40 {lab=VSS}
N 1360 40 1360 90 {lab=VSS}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 1280 70 1280 140 {lab=FB}
N 1440 70 1440 140 {lab=FB}
N 1280 140 1440 140 {lab=FB}
N 1440 140 1680 140 {lab=FB}
N 1680 140 1680 70 {lab=FB}
N 1680 10 1680 -60 {lab=VREG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 40 0 0 {name=CFF W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cancels the pole of RO
with the pair's gate} 1700 75 0 0 0.15 0.15 {}
N 1280 140 1280 190 {lab=FB}
N 1280 190 1280 230 {lab=FB}
N 1280 190 1200 190 {lab=FB}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l29 sig_type=std_logic lab=FB}
T {two units in parallel, 2.5 kohm} 1460 -30 0 0 0.15 0.15 {}
T {enable} -2700 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -2420 -120 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2400 -150 -2400 -500 {lab=VDD}
N -2400 -150 -2400 -120 {lab=VDD}
T {minimum, static} -2375 -88 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2420 120 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2400 150 -2400 500 {lab=VSS}
N -2400 150 -2400 120 {lab=VSS}
T {minimum, static} -2375 152 0 0 0.15 0.15 {}
N -2700 0 -2600 0 {lab=EN}
C {devices/lab_pin.sym} -2700 0 0 0 {name=l30 sig_type=std_logic lab=EN}
N -2600 0 -2440 0 {lab=EN}
N -2440 -120 -2440 0 {lab=EN}
N -2440 0 -2440 120 {lab=EN}
N -2400 -90 -2400 0 {lab=ENB}
N -2400 0 -2400 90 {lab=ENB}
N -2400 0 -2280 0 {lab=ENB}
N -2280 0 -2280 100 {lab=ENB}
C {devices/lab_wire.sym} -2280 100 0 0 {name=l31 sig_type=std_logic lab=ENB}
N -2280 100 -2280 200 {lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} -2580 -280 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2560 -310 -2560 -500 {lab=VDD}
N -2560 -310 -2560 -280 {lab=VDD}
N -2600 0 -2600 -280 {lab=EN}
N -2560 -250 -2560 -200 {lab=GATE}
C {devices/lab_pin.sym} -2560 -200 0 1 {name=l32 sig_type=std_logic lab=GATE}
T {pass off} -2535 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2200 300 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2180 330 -2180 500 {lab=VSS}
N -2180 330 -2180 300 {lab=VSS}
N -2280 200 -2220 200 {lab=ENB}
N -2220 200 -2220 300 {lab=ENB}
N -2180 270 -2180 230 {lab=VREG}
C {devices/lab_pin.sym} -2180 230 0 1 {name=l33 sig_type=std_logic lab=VREG}
T {VREG low} -2155 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2040 300 0 0 {name=ME5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2020 330 -2020 500 {lab=VSS}
N -2020 330 -2020 300 {lab=VSS}
N -2220 200 -2060 200 {lab=ENB}
N -2060 200 -2060 300 {lab=ENB}
N -2020 270 -2020 230 {lab=NB}
C {devices/lab_pin.sym} -2020 230 0 1 {name=l34 sig_type=std_logic lab=NB}
T {amplifier off} -1995 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 300 0 0 {name=ME6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1860 330 -1860 500 {lab=VSS}
N -1860 330 -1860 300 {lab=VSS}
N -2060 200 -1900 200 {lab=ENB}
N -1900 200 -1900 300 {lab=ENB}
N -1860 270 -1860 230 {lab=A}
C {devices/lab_pin.sym} -1860 230 0 1 {name=l35 sig_type=std_logic lab=A}
T {offset current off} -1835 332 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1720 300 0 0 {name=ME7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1700 330 -1700 500 {lab=VSS}
N -1700 330 -1700 300 {lab=VSS}
N -1900 200 -1740 200 {lab=ENB}
N -1740 200 -1740 300 {lab=ENB}
N -1700 270 -1700 230 {lab=SU}
C {devices/lab_pin.sym} -1700 230 0 1 {name=l36 sig_type=std_logic lab=SU}
T {start-up off} -1675 332 0 0 0.15 0.15 {}
