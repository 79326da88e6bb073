v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -520 -700 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -520 -660 0 0 {name=p2 lab=MODIN_B}
C {devices/ipin.sym} -520 -620 0 0 {name=p3 lab=P}
C {devices/opin.sym} -520 -580 0 0 {name=p4 lab=MODOUT_B}
C {devices/opin.sym} -520 -540 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -520 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -520 -460 0 0 {name=p7 lab=VSS}
T {end-of-cycle flip-flop} -40 -880 0 0 0.4 0.4 {}
T {modulus output} 1060 -880 0 0 0.4 0.4 {}
T {state flip-flop} 1400 -880 0 0 0.4 0.4 {}
T {outputs} 2480 -880 0 0 0.4 0.4 {}
N -200 -760 2580 -760 {lab=VDD}
C {devices/lab_pin.sym} -200 -760 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -200 -80 2580 -80 {lab=VSS}
C {devices/lab_pin.sym} -200 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -660 0 0 {name=MA1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -660 0 0 {name=l3 sig_type=std_logic lab=q}
N 1460 -760 1460 -690 {}
N 1460 -690 1460 -660 {}
T {three-high stack} 1485 -635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -540 0 0 {name=MA2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -540 0 0 {name=l4 sig_type=std_logic lab=m}
N 1460 -540 1540 -540 {}
C {devices/lab_pin.sym} 1540 -540 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {as MA1} 1485 -515 0 0 0.15 0.15 {}
N 1460 -630 1460 -600 {lab=a1}
N 1460 -600 1460 -570 {lab=a1}
C {devices/lab_wire.sym} 1460 -615 0 0 {name=l6 sig_type=std_logic lab=a1}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -540 0 0 {name=MA3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -540 0 0 {name=l7 sig_type=std_logic lab=P}
N 1700 -540 1780 -540 {}
C {devices/lab_pin.sym} 1780 -540 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as MA1} 1725 -515 0 0 0.15 0.15 {}
N 1460 -600 1700 -600 {lab=a1}
N 1700 -600 1700 -570 {lab=a1}
N 1460 -510 1460 -480 {lab=a2}
N 1700 -510 1700 -480 {lab=a2}
N 1700 -480 1460 -480 {lab=a2}
C {devices/lab_wire.sym} 1580 -480 0 0 {name=l9 sig_type=std_logic lab=a2}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -420 0 0 {name=MA4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l10 sig_type=std_logic lab=CK}
N 1460 -420 1540 -420 {}
C {devices/lab_pin.sym} 1540 -420 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 1485 -395 0 0 0.15 0.15 {}
N 1460 -480 1460 -450 {lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -280 0 0 {name=MA5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l12 sig_type=std_logic lab=q}
N 1460 -280 1460 -250 {}
N 1460 -250 1460 -80 {}
T {as MB4} 1485 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -280 0 0 {name=MA6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -280 0 0 {name=l13 sig_type=std_logic lab=m}
N 1700 -280 1780 -280 {}
C {devices/lab_pin.sym} 1780 -280 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {as MB4} 1725 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -160 0 0 {name=MA7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l15 sig_type=std_logic lab=P}
N 1700 -160 1700 -130 {}
N 1700 -130 1700 -80 {}
T {as MB4} 1725 -135 0 0 0.15 0.15 {}
N 1700 -250 1700 -190 {lab=a3}
C {devices/lab_wire.sym} 1700 -220 0 0 {name=l16 sig_type=std_logic lab=a3}
N 1460 -390 1460 -360 {lab=xa}
N 1460 -360 1460 -310 {lab=xa}
N 1460 -360 1700 -360 {lab=xa}
N 1700 -360 1700 -310 {lab=xa}
C {devices/lab_wire.sym} 1580 -360 0 0 {name=l17 sig_type=std_logic lab=xa}
N 1700 -360 1900 -360 {lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -420 0 0 {name=MA8 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -420 0 0 {name=l18 sig_type=std_logic lab=CK}
N 1980 -760 1980 -450 {}
N 1980 -450 1980 -420 {}
T {as MB6} 2005 -395 0 0 0.15 0.15 {}
N 1900 -360 1900 -280 {lab=xa}
N 1900 -280 1940 -280 {lab=xa}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -280 0 0 {name=MA9 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1980 -280 2060 -280 {}
C {devices/lab_pin.sym} 2060 -280 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {as MB7} 2005 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -160 0 0 {name=MA10 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -160 0 0 {name=l20 sig_type=std_logic lab=CK}
N 1980 -160 1980 -130 {}
N 1980 -130 1980 -80 {}
T {as MB7} 2005 -135 0 0 0.15 0.15 {}
N 1980 -250 1980 -190 {lab=a4}
C {devices/lab_wire.sym} 1980 -220 0 0 {name=l21 sig_type=std_logic lab=a4}
N 1980 -390 1980 -360 {lab=ya}
N 1980 -360 1980 -310 {lab=ya}
N 1980 -360 2160 -360 {lab=ya}
C {devices/lab_wire.sym} 2100 -360 0 0 {name=l22 sig_type=std_logic lab=ya}
N 2160 -420 2160 -360 {lab=ya}
N 2160 -360 2160 -160 {lab=ya}
N 2160 -420 2260 -420 {lab=ya}
N 2160 -160 2260 -160 {lab=ya}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -420 0 0 {name=MA11 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2300 -760 2300 -450 {}
N 2300 -450 2300 -420 {}
T {drives q and both its inverters} 2325 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -280 0 0 {name=MA12 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -280 0 0 {name=l23 sig_type=std_logic lab=CK}
N 2300 -280 2380 -280 {}
C {devices/lab_pin.sym} 2380 -280 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MB7} 2325 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -160 0 0 {name=MA13 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 -160 2300 -130 {}
N 2300 -130 2300 -80 {}
T {as MB7} 2325 -135 0 0 0.15 0.15 {}
N 2300 -250 2300 -190 {lab=a5}
C {devices/lab_wire.sym} 2300 -220 0 0 {name=l25 sig_type=std_logic lab=a5}
N 2300 -390 2300 -360 {lab=q}
N 2300 -360 2300 -310 {lab=q}
N 2300 -360 2480 -360 {lab=q}
C {devices/lab_wire.sym} 2420 -360 0 0 {name=l26 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MB1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l27 sig_type=std_logic lab=MODIN_B}
N 20 -760 20 -690 {}
N 20 -690 20 -660 {}
T {three-high stack, the active-low modulus enters here with no inverter} 45 -635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MB2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l28 sig_type=std_logic lab=q_b}
N 20 -540 100 -540 {}
C {devices/lab_pin.sym} 100 -540 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {as MB1} 45 -515 0 0 0.15 0.15 {}
N 20 -630 20 -570 {lab=b1}
C {devices/lab_wire.sym} 20 -600 0 0 {name=l30 sig_type=std_logic lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MB3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l31 sig_type=std_logic lab=CK}
N 20 -420 100 -420 {}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 45 -395 0 0 0.15 0.15 {}
N 20 -510 20 -450 {lab=b2}
C {devices/lab_wire.sym} 20 -480 0 0 {name=l33 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MB4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l34 sig_type=std_logic lab=MODIN_B}
N 20 -280 20 -250 {}
N 20 -250 20 -80 {}
T {pull-down, twice min W} 45 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -280 0 0 {name=MB5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l35 sig_type=std_logic lab=q_b}
N 260 -280 260 -250 {}
N 260 -250 260 -80 {}
T {as MB4} 285 -255 0 0 0.15 0.15 {}
N 20 -390 20 -360 {lab=xb}
N 20 -360 20 -310 {lab=xb}
N 20 -360 260 -360 {lab=xb}
N 260 -360 260 -310 {lab=xb}
C {devices/lab_wire.sym} 140 -360 0 0 {name=l36 sig_type=std_logic lab=xb}
N 260 -360 460 -360 {lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 520 -420 0 0 {name=MB6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l37 sig_type=std_logic lab=CK}
N 540 -760 540 -450 {}
N 540 -450 540 -420 {}
T {precharge} 565 -395 0 0 0.15 0.15 {}
N 460 -360 460 -280 {lab=xb}
N 460 -280 500 -280 {lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=MB7 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 -280 620 -280 {}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {fast evaluate} 565 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=MB8 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l39 sig_type=std_logic lab=CK}
N 540 -160 540 -130 {}
N 540 -130 540 -80 {}
T {as MB7} 565 -135 0 0 0.15 0.15 {}
N 540 -250 540 -190 {lab=b4}
C {devices/lab_wire.sym} 540 -220 0 0 {name=l40 sig_type=std_logic lab=b4}
N 540 -390 540 -360 {lab=yb}
N 540 -360 540 -310 {lab=yb}
N 540 -360 720 -360 {lab=yb}
C {devices/lab_wire.sym} 660 -360 0 0 {name=l41 sig_type=std_logic lab=yb}
N 720 -420 720 -360 {lab=yb}
N 720 -360 720 -160 {lab=yb}
N 720 -420 820 -420 {lab=yb}
N 720 -160 820 -160 {lab=yb}
C {sky130_fd_pr/pfet_01v8.sym} 840 -420 0 0 {name=MB9 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 860 -760 860 -450 {}
N 860 -450 860 -420 {}
T {drives m into MC7 and the state flip-flop} 885 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -280 0 0 {name=MB10 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l42 sig_type=std_logic lab=CK}
N 860 -280 940 -280 {}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {as MB7} 885 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -160 0 0 {name=MB11 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 860 -160 860 -130 {}
N 860 -130 860 -80 {}
T {as MB7} 885 -135 0 0 0.15 0.15 {}
N 860 -250 860 -190 {lab=b5}
C {devices/lab_wire.sym} 860 -220 0 0 {name=l44 sig_type=std_logic lab=b5}
N 860 -390 860 -360 {lab=m}
N 860 -360 860 -310 {lab=m}
N 860 -360 1100 -360 {lab=m}
C {devices/lab_wire.sym} 1040 -360 0 0 {name=l45 sig_type=std_logic lab=m}
N 2480 -600 2480 -360 {lab=q}
N 2480 -360 2480 -220 {lab=q}
N 2480 -600 2540 -600 {lab=q}
N 2480 -220 2540 -220 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -660 0 0 {name=MC3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2580 -760 2580 -690 {}
N 2580 -690 2580 -660 {}
T {minimum, light load on q} 2605 -635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -540 0 0 {name=MC4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2580 -540 2580 -510 {}
N 2580 -510 2580 -480 {}
C {devices/lab_pin.sym} 2580 -480 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {minimum W} 2605 -515 0 0 0.15 0.15 {}
N 2540 -660 2540 -600 {lab=q}
N 2540 -600 2540 -540 {lab=q}
N 2580 -630 2580 -600 {lab=q_b}
N 2580 -600 2580 -570 {lab=q_b}
N 2580 -600 2660 -600 {lab=q_b}
C {devices/lab_pin.sym} 2660 -600 0 1 {name=l47 sig_type=std_logic lab=q_b}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -280 0 0 {name=MC5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2580 -310 2580 -280 {}
N 2580 -340 2580 -310 {}
C {devices/lab_pin.sym} 2580 -340 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {drives the next cell's clock} 2605 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -160 0 0 {name=MC6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2580 -160 2580 -130 {}
N 2580 -130 2580 -80 {}
T {next cell clocks on the fall of q,
so its modulus has two input periods to return} 2605 -135 0 0 0.15 0.15 {}
N 2540 -280 2540 -220 {lab=q}
N 2540 -220 2540 -160 {lab=q}
N 2580 -250 2580 -220 {lab=OUT}
N 2580 -220 2580 -190 {lab=OUT}
N 2580 -220 2660 -220 {lab=OUT}
C {devices/lab_pin.sym} 2660 -220 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -420 0 0 {name=MC7 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1140 -760 1140 -450 {}
N 1140 -450 1140 -420 {}
T {drives the previous cell's modulus input and its wire} 1165 -395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -280 0 0 {name=MC8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 -280 1140 -250 {}
N 1140 -250 1140 -80 {}
T {active low, so no buffer sits in the modulus loop} 1165 -255 0 0 0.15 0.15 {}
N 1100 -420 1100 -360 {lab=m}
N 1100 -360 1100 -280 {lab=m}
N 1140 -390 1140 -360 {lab=MODOUT_B}
N 1140 -360 1140 -310 {lab=MODOUT_B}
N 1140 -360 1220 -360 {lab=MODOUT_B}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l50 sig_type=std_logic lab=MODOUT_B}
