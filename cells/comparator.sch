v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=IB}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {bias} 0 -600 0 0 0.4 0.4 {}
T {hysteresis} 600 -600 0 0 0.4 0.4 {}
T {complementary input pairs, summed into A and B} 840 -600 0 0 0.4 0.4 {}
T {output} 2240 -600 0 0 0.4 0.4 {}
N 0 -480 2840 -480 {lab=VDD}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 480 2840 480 {lab=VSS}
C {devices/lab_pin.sym} 0 480 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 -420 0 1 {name=M1 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 40 -480 40 -450 {lab=VDD}
N 40 -450 40 -420 {lab=VDD}
N 80 -420 150 -420 {lab=IB}
N 150 -420 220 -420 {lab=IB}
N 150 -420 150 -360 {lab=IB}
N 150 -360 40 -360 {lab=IB}
N 40 -390 40 -360 {lab=IB}
N 40 -360 40 -300 {lab=IB}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l3 sig_type=std_logic lab=IB}
T {20 uA diode} 15 -388 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=M2 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l4 sig_type=std_logic lab=IB}
N 1820 -480 1820 -450 {lab=VDD}
N 1820 -450 1820 -420 {lab=VDD}
N 1820 -390 1820 -240 {lab=PT}
T {10 uA tail} 1845 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -420 0 0 {name=M3 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 -480 260 -450 {lab=VDD}
N 260 -450 260 -420 {lab=VDD}
N 260 -390 260 0 {lab=NBC}
N 260 0 320 0 {lab=NBC}
C {devices/lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=NBC}
T {10 uA to nmos tail} 285 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 420 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 480 260 450 {lab=VSS}
N 260 450 260 420 {lab=VSS}
N 260 0 260 360 {lab=NBC}
N 260 360 260 390 {lab=NBC}
N 220 420 220 360 {lab=NBC}
N 220 360 260 360 {lab=NBC}
T {long L mirror} 285 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 420 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l6 sig_type=std_logic lab=NBC}
N 1160 480 1160 450 {lab=VSS}
N 1160 450 1160 420 {lab=VSS}
N 1160 390 1160 240 {lab=NT}
T {10 uA tail} 1185 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 180 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 180 0 0 {name=l7 sig_type=std_logic lab=INP}
N 1000 210 1000 240 {lab=NT}
N 1000 240 1160 240 {lab=NT}
N 1000 180 1080 180 {lab=VSS}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {upper common mode} 1025 212 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 180 0 1 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 180 0 1 {name=l9 sig_type=std_logic lab=INN}
N 1320 210 1320 240 {lab=NT}
N 1320 240 1160 240 {lab=NT}
C {devices/lab_wire.sym} 1240 240 0 0 {name=l10 sig_type=std_logic lab=NT}
N 1320 180 1240 180 {lab=VSS}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {as M10} 1295 212 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -180 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l12 sig_type=std_logic lab=INP}
N 1660 -210 1660 -240 {lab=PT}
N 1660 -240 1820 -240 {lab=PT}
N 1660 -180 1740 -180 {lab=VDD}
C {devices/lab_pin.sym} 1740 -180 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {lvt, reaches 0.45 V common mode} 1685 -148 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -180 0 1 {name=M13 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l14 sig_type=std_logic lab=INN}
N 1980 -210 1980 -240 {lab=PT}
N 1980 -240 1820 -240 {lab=PT}
C {devices/lab_wire.sym} 1900 -240 0 0 {name=l15 sig_type=std_logic lab=PT}
N 1980 -180 1900 -180 {lab=VDD}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {as M12} 1955 -148 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 420 0 0 {name=M20 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1660 480 1660 450 {lab=VSS}
N 1660 450 1660 420 {lab=VSS}
N 1660 -150 1660 360 {lab=C}
N 1660 360 1660 390 {lab=C}
N 1560 420 1560 360 {lab=C}
N 1560 360 1660 360 {lab=C}
C {devices/lab_wire.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=C}
T {long L mirror} 1685 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 1 {name=M21 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1980 480 1980 450 {lab=VSS}
N 1980 450 1980 420 {lab=VSS}
N 1980 -150 1980 360 {lab=D}
N 1980 360 1980 390 {lab=D}
N 2020 420 2020 360 {lab=D}
N 2020 360 1980 360 {lab=D}
N 2020 360 2080 360 {lab=D}
C {devices/lab_pin.sym} 2080 360 0 1 {name=l18 sig_type=std_logic lab=D}
T {long L mirror} 1955 452 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 420 0 1 {name=M22 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1460 480 1460 450 {lab=VSS}
N 1460 450 1460 420 {lab=VSS}
N 1500 420 1560 420 {lab=C}
N 1560 420 1620 420 {lab=C}
N 1460 390 1460 -300 {lab=B}
T {adds pmos pair to nmos side} 1435 452 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=M23 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l19 sig_type=std_logic lab=D}
N 860 480 860 450 {lab=VSS}
N 860 450 860 420 {lab=VSS}
N 860 390 860 -300 {lab=A}
T {adds pmos pair to nmos side} 885 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -420 0 0 {name=M24 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1000 -480 1000 -450 {lab=VDD}
N 1000 -450 1000 -420 {lab=VDD}
N 960 -420 960 -360 {lab=A}
N 960 -360 1000 -360 {lab=A}
N 1000 -390 1000 -360 {lab=A}
N 1000 -360 1000 -300 {lab=A}
N 1000 -300 1000 150 {lab=A}
N 1000 -300 860 -300 {lab=A}
N 860 -300 680 -300 {lab=A}
T {sums both pairs} 1025 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -420 0 1 {name=M25 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 -480 1320 -450 {lab=VDD}
N 1320 -450 1320 -420 {lab=VDD}
N 1360 -420 1360 -360 {lab=B}
N 1360 -360 1320 -360 {lab=B}
N 1320 -390 1320 -360 {lab=B}
N 1320 -360 1320 -300 {lab=B}
N 1320 -300 1320 150 {lab=B}
N 1320 -300 1460 -300 {lab=B}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l20 sig_type=std_logic lab=B}
T {sums both pairs} 1295 -388 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -420 0 1 {name=M30 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -420 0 1 {name=l21 sig_type=std_logic lab=A}
N 2460 -480 2460 -450 {lab=VDD}
N 2460 -450 2460 -420 {lab=VDD}
N 2460 -390 2460 0 {lab=X}
N 2460 0 2460 390 {lab=X}
T {output pull-up} 2435 -388 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -420 0 0 {name=M31 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -420 0 0 {name=l22 sig_type=std_logic lab=B}
N 2300 -480 2300 -450 {lab=VDD}
N 2300 -450 2300 -420 {lab=VDD}
N 2300 -390 2300 360 {lab=Z}
N 2300 360 2300 390 {lab=Z}
C {devices/lab_wire.sym} 2300 0 0 0 {name=l23 sig_type=std_logic lab=Z}
T {as M30} 2325 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 420 0 1 {name=M32 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 480 2300 450 {lab=VSS}
N 2300 450 2300 420 {lab=VSS}
N 2340 420 2380 420 {lab=Z}
N 2380 420 2420 420 {lab=Z}
N 2380 420 2380 360 {lab=Z}
N 2380 360 2300 360 {lab=Z}
T {long L mirror} 2275 452 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 420 0 0 {name=M33 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2460 480 2460 450 {lab=VSS}
N 2460 450 2460 420 {lab=VSS}
T {output pull-down} 2485 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -420 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2640 -480 2640 -450 {lab=VDD}
N 2640 -450 2640 -420 {lab=VDD}
N 2460 0 2600 0 {lab=X}
C {devices/lab_wire.sym} 2530 0 0 0 {name=l24 sig_type=std_logic lab=X}
N 2600 -420 2600 0 {lab=X}
N 2640 -390 2640 0 {lab=XB}
T {min inverter} 2665 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 420 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2640 480 2640 450 {lab=VSS}
N 2640 450 2640 420 {lab=VSS}
N 2600 0 2600 420 {lab=X}
N 2640 0 2640 390 {lab=XB}
T {min inverter} 2665 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -420 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2840 -480 2840 -450 {lab=VDD}
N 2840 -450 2840 -420 {lab=VDD}
N 2640 0 2800 0 {lab=XB}
C {devices/lab_wire.sym} 2720 0 0 0 {name=l25 sig_type=std_logic lab=XB}
N 2800 -420 2800 0 {lab=XB}
N 2840 -390 2840 0 {lab=OUT}
T {drives logic input} 2865 -388 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 420 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 480 2840 450 {lab=VSS}
N 2840 450 2840 420 {lab=VSS}
N 2800 0 2800 420 {lab=XB}
N 2840 0 2840 390 {lab=OUT}
N 2840 0 2920 0 {lab=OUT}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l26 sig_type=std_logic lab=OUT}
T {drives logic input} 2865 452 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 180 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 180 0 0 {name=l27 sig_type=std_logic lab=OUT}
N 680 150 680 -300 {lab=A}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l28 sig_type=std_logic lab=A}
N 680 210 680 390 {lab=H}
C {devices/lab_wire.sym} 680 300 0 0 {name=l29 sig_type=std_logic lab=H}
N 680 180 740 180 {lab=VSS}
C {devices/lab_pin.sym} 740 180 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {min switch} 705 212 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 420 0 0 {name=M41 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 420 0 0 {name=l31 sig_type=std_logic lab=NBC}
N 680 480 680 450 {lab=VSS}
N 680 450 680 420 {lab=VSS}
T {about 0.5 uA, sets hysteresis} 705 452 0 0 0.15 0.15 {}
