v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2600 -300 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -2600 -260 0 0 {name=p2 lab=IBPUMP}
C {devices/opin.sym} -2600 -220 0 0 {name=p3 lab=IBLDO}
C {devices/opin.sym} -2600 -180 0 0 {name=p4 lab=IBHI}
C {devices/opin.sym} -2600 -140 0 0 {name=p5 lab=IBLO}
C {devices/opin.sym} -2600 -100 0 0 {name=p6 lab=IBPFD}
C {devices/iopin.sym} -2600 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -2600 -20 0 0 {name=p8 lab=VSS}
T {enable} -2200 -620 0 0 0.4 0.4 {}
T {start-up} -1760 -620 0 0 0.4 0.4 {}
T {constant-gm core} -760 -620 0 0 0.4 0.4 {}
T {reference divider} 380 -620 0 0 0.4 0.4 {}
T {error amplifier} 640 -620 0 0 0.4 0.4 {}
T {v/r current} 1780 -620 0 0 0.4 0.4 {}
T {outputs} 2240 -620 0 0 0.4 0.4 {}
N -2260 -500 2600 -500 {lab=VDD}
C {devices/lab_pin.sym} -2260 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -2260 500 4100 500 {lab=VSS}
C {devices/lab_pin.sym} -2260 500 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -2120 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2100 -130 -2100 -100 {}
N -2100 -130 -2100 -500 {}
T {min inverter} -2075 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2120 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2100 130 -2100 100 {}
N -2100 130 -2100 500 {}
T {min inverter} -2075 125 0 0 0.15 0.15 {}
N -2100 -70 -2100 0 {lab=ENB}
N -2100 0 -2100 70 {lab=ENB}
N -2100 0 -2020 0 {lab=ENB}
C {devices/lab_pin.sym} -2020 0 0 1 {name=l3 sig_type=std_logic lab=ENB}
N -2140 -100 -2140 0 {lab=EN}
N -2140 0 -2140 100 {lab=EN}
N -2220 0 -2140 0 {lab=EN}
C {devices/lab_pin.sym} -2220 0 0 0 {name=l4 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 130 -400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 150 -430 150 -400 {}
N 150 -430 150 -500 {}
C {devices/lab_pin.sym} 110 -400 0 0 {name=l5 sig_type=std_logic lab=EN}
N 150 -370 150 -300 {lab=PB}
N 150 -300 -100 -300 {lab=PB}
T {holds core off} 175 -375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -700 230 -700 200 {}
N -700 230 -700 500 {}
C {devices/lab_pin.sym} -740 200 0 0 {name=l6 sig_type=std_logic lab=ENB}
N -700 170 -700 100 {lab=NB}
N -700 100 -500 100 {lab=NB}
T {holds core off} -675 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 700 -430 700 -400 {}
N 700 -430 700 -500 {}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l7 sig_type=std_logic lab=EN}
N 700 -370 700 -200 {lab=PG}
N 700 -200 900 -200 {lab=PG}
T {holds gate high} 725 -375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 430 2300 400 {}
N 2300 430 2300 500 {}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l8 sig_type=std_logic lab=ENB}
N 2300 370 2300 300 {lab=NO}
N 2300 300 2600 300 {lab=NO}
T {holds mirror off} 2325 425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 450 430 450 400 {}
N 450 430 450 500 {}
C {devices/lab_pin.sym} 410 400 0 0 {name=l9 sig_type=std_logic lab=EN}
T {divider off} 475 425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 200 0 1 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -500 230 -500 200 {}
N -500 230 -500 500 {}
T {unit} -525 225 0 1 0.15 0.15 {}
N -460 200 -300 200 {lab=NB}
N -300 200 -140 200 {lab=NB}
N -300 200 -300 100 {lab=NB}
N -300 100 -500 100 {lab=NB}
N -500 -370 -500 -100 {lab=NB}
N -500 -100 -500 100 {lab=NB}
N -500 100 -500 170 {lab=NB}
C {devices/lab_wire.sym} -500 -100 0 0 {name=l10 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=M11 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N -100 200 -20 200 {}
C {devices/lab_pin.sym} -20 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -100 230 -100 320 {lab=RS}
C {devices/lab_wire.sym} -100 275 0 0 {name=l12 sig_type=std_logic lab=RS}
T {4x unit} -75 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -400 0 1 {name=M12 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -500 -430 -500 -400 {}
N -500 -430 -500 -500 {}
T {long L for mirror match} -525 -375 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -400 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -100 -430 -100 -400 {}
N -100 -430 -100 -500 {}
T {long L for mirror match} -75 -375 0 0 0.15 0.15 {}
N -460 -400 -300 -400 {lab=PB}
N -300 -400 -140 -400 {lab=PB}
N -300 -400 -300 -300 {lab=PB}
N -300 -300 -100 -300 {lab=PB}
N -100 -370 -100 -300 {lab=PB}
N -100 -300 -100 -100 {lab=PB}
N -100 -100 -100 170 {lab=PB}
C {devices/lab_wire.sym} -100 -100 0 0 {name=l13 sig_type=std_logic lab=PB}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 350 0 0 {name=R10 L=8 mult=1 model=res_high_po_0p35 spiceprefix=X}
N -100 380 -100 500 {}
N -120 350 -180 350 {}
C {devices/lab_pin.sym} -180 350 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {sets core current} -65 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1720 -400 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1700 -430 -1700 -400 {}
N -1700 -430 -1700 -500 {}
C {devices/lab_pin.sym} -1740 -400 0 0 {name=l15 sig_type=std_logic lab=ENB}
T {weak pull-up, long L} -1675 -375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1720 400 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1700 430 -1700 400 {}
N -1700 430 -1700 500 {}
C {devices/lab_pin.sym} -1740 400 0 0 {name=l16 sig_type=std_logic lab=NB}
T {trips below core gate voltage} -1675 425 0 0 0.15 0.15 {}
N -1700 -370 -1700 0 {lab=SX}
N -1700 0 -1700 250 {lab=SX}
N -1700 250 -1700 370 {lab=SX}
C {devices/lab_wire.sym} -1700 0 0 0 {name=l17 sig_type=std_logic lab=SX}
C {sky130_fd_pr/nfet_01v8.sym} -1420 400 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1400 430 -1400 400 {}
N -1400 430 -1400 500 {}
C {devices/lab_pin.sym} -1440 400 0 0 {name=l18 sig_type=std_logic lab=ENB}
T {holds start-up off} -1375 425 0 0 0.15 0.15 {}
N -1700 250 -1400 250 {lab=SX}
N -1400 250 -1400 370 {lab=SX}
N -1400 250 -1140 250 {lab=SX}
N -1140 250 -1140 400 {lab=SX}
C {sky130_fd_pr/nfet_01v8.sym} -1120 400 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1100 430 -1100 400 {}
N -1100 430 -1100 500 {}
N -1100 370 -1100 310 {lab=PB}
C {devices/lab_pin.sym} -1100 310 0 1 {name=l19 sig_type=std_logic lab=PB}
T {kicks core} -1075 425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=M30 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1300 430 1300 400 {}
N 1300 430 1300 500 {}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l20 sig_type=std_logic lab=NB}
T {tail, 1x core} 1325 425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 100 0 1 {name=M31 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 100 1420 100 {}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {L 0.5 for offset} 1475 125 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 100 1180 100 {}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {L 0.5 for offset} 1125 125 0 0 0.15 0.15 {}
N 1100 130 1100 250 {lab=TAIL}
N 1100 250 1300 250 {lab=TAIL}
N 1300 250 1500 250 {lab=TAIL}
N 1500 130 1500 250 {lab=TAIL}
N 1300 250 1300 370 {lab=TAIL}
C {devices/lab_wire.sym} 1300 310 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=M33 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1500 -430 1500 -400 {}
N 1500 -430 1500 -500 {}
T {long L load} 1525 -375 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -400 0 1 {name=M34 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1100 -430 1100 -400 {}
N 1100 -430 1100 -500 {}
T {long L load} 1075 -375 0 1 0.15 0.15 {}
N 1140 -400 1300 -400 {lab=OD}
N 1300 -400 1460 -400 {lab=OD}
N 1300 -400 1300 -300 {lab=OD}
N 1300 -300 1500 -300 {lab=OD}
N 1500 -370 1500 -300 {lab=OD}
N 1500 -300 1500 -100 {lab=OD}
N 1500 -100 1500 70 {lab=OD}
C {devices/lab_wire.sym} 1500 -100 0 0 {name=l24 sig_type=std_logic lab=OD}
N 1100 -370 1100 -200 {lab=PG}
N 1100 -200 1100 70 {lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 2 1 {name=C30 W=20 L=20 MF=4 model=cap_mim_m3_1 spiceprefix=X}
N 900 -330 900 -500 {}
N 900 -270 900 -200 {lab=PG}
N 900 -200 1100 -200 {lab=PG}
C {devices/lab_wire.sym} 1000 -200 0 0 {name=l25 sig_type=std_logic lab=PG}
T {dominant pole, 4 units for gain margin} 925 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -400 0 0 {name=R30 L=150 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 450 -430 450 -500 {}
N 430 -400 370 -400 {}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {half vdd, about 5 uA} 485 -375 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 200 0 0 {name=R31 L=150 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 430 200 370 200 {}
C {devices/lab_pin.sym} 370 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {matches R30} 485 225 0 0 0.15 0.15 {}
N 450 -370 450 -100 {lab=VREF}
N 450 -100 450 100 {lab=VREF}
N 450 100 450 170 {lab=VREF}
C {devices/lab_wire.sym} 450 -100 0 0 {name=l28 sig_type=std_logic lab=VREF}
N 450 100 1060 100 {lab=VREF}
N 450 230 450 370 {lab=DV}
C {devices/lab_wire.sym} 450 300 0 0 {name=l29 sig_type=std_logic lab=DV}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -400 0 0 {name=M40 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 -430 1900 -400 {}
N 1900 -430 1900 -500 {}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l30 sig_type=std_logic lab=PG}
T {wide for headroom, long L} 1925 -375 0 0 0.15 0.15 {}
N 1900 -370 1900 -340 {lab=VR}
N 1900 -340 1900 -310 {lab=VR}
N 1900 -340 1540 -340 {lab=VR}
N 1540 -340 1540 100 {lab=VR}
C {devices/lab_wire.sym} 1540 -100 0 1 {name=l31 sig_type=std_logic lab=VR}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -280 0 0 {name=R40 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {same unit as filter R1} 1935 -255 0 0 0.15 0.15 {}
N 1900 -250 1900 -210 {lab=R1}
C {devices/lab_wire.sym} 1900 -230 0 1 {name=l32 sig_type=std_logic lab=R1}
N 1880 -280 1880 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -180 0 0 {name=R41 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 -155 0 0 0.15 0.15 {}
N 1900 -150 1900 -110 {lab=R2}
C {devices/lab_wire.sym} 1900 -130 0 1 {name=l33 sig_type=std_logic lab=R2}
N 1880 -180 1880 -80 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -80 0 0 {name=R42 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 -55 0 0 0.15 0.15 {}
N 1900 -50 1900 -10 {lab=R3}
C {devices/lab_wire.sym} 1900 -30 0 1 {name=l34 sig_type=std_logic lab=R3}
N 1880 -80 1880 20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 20 0 0 {name=R43 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 45 0 0 0.15 0.15 {}
N 1900 50 1900 90 {lab=R4}
C {devices/lab_wire.sym} 1900 70 0 1 {name=l35 sig_type=std_logic lab=R4}
N 1880 20 1880 120 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 120 0 0 {name=R44 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 145 0 0 0.15 0.15 {}
N 1900 150 1900 190 {lab=R5}
C {devices/lab_wire.sym} 1900 170 0 1 {name=l36 sig_type=std_logic lab=R5}
N 1880 120 1880 220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 220 0 0 {name=R45 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 245 0 0 0.15 0.15 {}
N 1900 250 1900 290 {lab=R6}
C {devices/lab_wire.sym} 1900 270 0 1 {name=l37 sig_type=std_logic lab=R6}
N 1880 220 1880 320 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 320 0 0 {name=R46 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 345 0 0 0.15 0.15 {}
N 1900 350 1900 390 {lab=R7}
C {devices/lab_wire.sym} 1900 370 0 1 {name=l38 sig_type=std_logic lab=R7}
N 1880 320 1880 420 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 420 0 0 {name=R47 L=4.56 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {as R40} 1935 445 0 0 0.15 0.15 {}
N 1900 450 1900 500 {}
N 1880 420 1880 500 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -400 0 0 {name=M50 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 2600 -430 2600 -400 {}
N 2600 -430 2600 -500 {}
C {devices/lab_pin.sym} 2560 -400 0 0 {name=l39 sig_type=std_logic lab=PG}
T {copy of M40} 2625 -375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 400 0 1 {name=M51 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 2600 430 2600 400 {}
N 2600 430 2600 500 {}
T {long L, low vdsat} 2575 425 0 1 0.15 0.15 {}
N 2600 -370 2600 0 {lab=NO}
N 2600 0 2600 300 {lab=NO}
N 2600 300 2600 370 {lab=NO}
C {devices/lab_wire.sym} 2600 0 0 0 {name=l40 sig_type=std_logic lab=NO}
N 2600 300 2640 300 {lab=NO}
N 2640 300 2640 400 {lab=NO}
C {sky130_fd_pr/nfet_01v8.sym} 2880 400 0 0 {name=M52 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 2900 430 2900 400 {}
N 2900 430 2900 500 {}
T {as M51} 2925 425 0 0 0.15 0.15 {}
N 2640 300 2860 300 {lab=NO}
N 2860 300 2860 400 {lab=NO}
N 2900 370 2900 330 {lab=IBPUMP}
C {devices/lab_pin.sym} 2900 330 0 1 {name=l41 sig_type=std_logic lab=IBPUMP}
C {sky130_fd_pr/nfet_01v8.sym} 3180 400 0 0 {name=M53 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 3200 430 3200 400 {}
N 3200 430 3200 500 {}
T {as M51} 3225 425 0 0 0.15 0.15 {}
N 2860 300 3160 300 {lab=NO}
N 3160 300 3160 400 {lab=NO}
N 3200 370 3200 330 {lab=IBLDO}
C {devices/lab_pin.sym} 3200 330 0 1 {name=l42 sig_type=std_logic lab=IBLDO}
C {sky130_fd_pr/nfet_01v8.sym} 3480 400 0 0 {name=M54 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 3500 430 3500 400 {}
N 3500 430 3500 500 {}
T {as M51} 3525 425 0 0 0.15 0.15 {}
N 3160 300 3460 300 {lab=NO}
N 3460 300 3460 400 {lab=NO}
N 3500 370 3500 330 {lab=IBHI}
C {devices/lab_pin.sym} 3500 330 0 1 {name=l43 sig_type=std_logic lab=IBHI}
C {sky130_fd_pr/nfet_01v8.sym} 3780 400 0 0 {name=M55 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 3800 430 3800 400 {}
N 3800 430 3800 500 {}
T {as M51} 3825 425 0 0 0.15 0.15 {}
N 3460 300 3760 300 {lab=NO}
N 3760 300 3760 400 {lab=NO}
N 3800 370 3800 330 {lab=IBLO}
C {devices/lab_pin.sym} 3800 330 0 1 {name=l44 sig_type=std_logic lab=IBLO}
C {sky130_fd_pr/nfet_01v8.sym} 4080 400 0 0 {name=M56 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 4100 430 4100 400 {}
N 4100 430 4100 500 {}
T {as M51, the pfd's reset and window ramps} 4125 425 0 0 0.15 0.15 {}
N 3760 300 4060 300 {lab=NO}
N 4060 300 4060 400 {lab=NO}
N 4100 370 4100 330 {lab=IBPFD}
C {devices/lab_pin.sym} 4100 330 0 1 {name=l45 sig_type=std_logic lab=IBPFD}
