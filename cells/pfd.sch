v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=PFD_EN}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=UP}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=UPB}
C {devices/opin.sym} -300 40 0 0 {name=p7 lab=DN}
C {devices/opin.sym} -300 80 0 0 {name=p8 lab=DNB}
C {devices/opin.sym} -300 120 0 0 {name=p9 lab=PHE}
C {devices/iopin.sym} -300 160 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=VSS}
T {phase-frequency detector} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -140 0 0 {name=MR1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 -140 100 -110 {lab=VSS}
N 100 -110 100 -80 {lab=VSS}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 100 -200 100 -170 {lab=ref_b}
N 60 -200 60 -140 {lab=REF}
T {strong pull-down, trip near mid-rail for rising edges} 125 -108 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -260 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 100 -320 100 -290 {lab=VDD}
N 100 -290 100 -260 {lab=VDD}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 100 -230 100 -200 {lab=ref_b}
N 60 -260 60 -200 {lab=REF}
N 0 -200 60 -200 {lab=REF}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l3 sig_type=std_logic lab=REF}
T {minimum, only falling inputs use it} 125 -305 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 340 -200 0 0 {name=xR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 100 -200 300 -200 {lab=ref_b}
C {devices/lab_wire.sym} 200 -200 0 0 {name=l4 sig_type=std_logic lab=ref_b}
T {same stage for ref and fb} 290 -250 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 620 -180 0 0 {name=xR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 380 -200 530 -200 {lab=ref_clk}
C {devices/lab_wire.sym} 470 -200 0 0 {name=l5 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 530 -180 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 480 -160 530 -160 {lab=reset_b}
T {kit flop with reset} 540 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 260 0 0 {name=MF1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 260 100 290 {lab=VSS}
N 100 290 100 320 {lab=VSS}
C {devices/lab_pin.sym} 100 320 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 100 200 100 230 {lab=fb_b}
N 60 200 60 260 {lab=FB}
T {strong pull-down, trip near mid-rail for rising edges} 125 292 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 140 0 0 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 100 80 100 110 {lab=VDD}
N 100 110 100 140 {lab=VDD}
C {devices/lab_pin.sym} 100 80 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 100 170 100 200 {lab=fb_b}
N 60 140 60 200 {lab=FB}
N 0 200 60 200 {lab=FB}
C {devices/lab_pin.sym} 0 200 0 0 {name=l10 sig_type=std_logic lab=FB}
T {minimum, only falling inputs use it} 125 95 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 340 200 0 0 {name=xF1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 100 200 300 200 {lab=fb_b}
C {devices/lab_wire.sym} 200 200 0 0 {name=l11 sig_type=std_logic lab=fb_b}
T {same stage for ref and fb} 290 240 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 620 180 2 1 {name=xF2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 380 200 530 200 {lab=fb_clk}
C {devices/lab_wire.sym} 470 200 0 0 {name=l12 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 530 180 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 480 160 530 160 {lab=reset_b}
T {kit flop with reset} 540 232 0 0 0.15 0.15 {}
N 710 -200 780 -200 {lab=q_up}
N 780 -200 860 -200 {lab=q_up}
C {devices/lab_wire.sym} 820 -200 0 0 {name=l101 sig_type=std_logic lab=q_up}
N 710 200 780 200 {lab=q_dn}
N 780 200 860 200 {lab=q_dn}
C {devices/lab_wire.sym} 820 200 0 0 {name=l102 sig_type=std_logic lab=q_dn}
C {sky130_stdcells/inv_1.sym} 900 -200 0 0 {name=xN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {isolates q from the ramp and the window} 840 -260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 900 200 0 0 {name=xN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {isolates q from the ramp and the window} 840 140 0 0 0.15 0.15 {}
N 940 -200 980 -200 {lab=q_up_b}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l103 sig_type=std_logic lab=q_up_b}
N 940 200 980 200 {lab=q_dn_b}
C {devices/lab_pin.sym} 980 200 0 1 {name=l104 sig_type=std_logic lab=q_dn_b}
T {reset ramp} 1080 -260 0 0 0.3 0.3 {}
N 1080 -180 1220 -180 {lab=VDD}
N 1220 -180 1500 -180 {lab=VDD}
N 1500 -180 1680 -180 {lab=VDD}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 1 {name=MB0 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode of the bias current IB, 20 uA} 1055 -160 0 1 0.15 0.15 {}
N 1080 -150 1080 -180 {lab=VDD}
N 1080 -120 1080 -150 {lab=VDD}
N 1120 -120 1150 -120 {lab=IB}
N 1150 -120 1180 -120 {lab=IB}
N 1080 -90 1080 -70 {lab=IB}
N 1080 -70 1150 -70 {lab=IB}
N 1150 -70 1150 -120 {lab=IB}
N 1080 -70 1040 -70 {lab=IB}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l106 sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=MB1 L=0.25 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {two diode fingers, 40 uA} 1225 -95 0 0 0.15 0.15 {}
N 1220 -150 1220 -180 {lab=VDD}
N 1220 -120 1220 -150 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide, so the source sets the slope} 1225 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 40 0 0 {name=MB3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 -90 1220 -70 {lab=cs}
N 1220 -10 1220 10 {lab=cs2}
N 1220 -40 1280 -40 {lab=VDD}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 1220 40 1280 40 {lab=VDD}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l108 sig_type=std_logic lab=VDD}
N 1180 -40 1140 -40 {lab=q_up_b}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l109 sig_type=std_logic lab=q_up_b}
N 1180 40 1140 40 {lab=q_dn_b}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l110 sig_type=std_logic lab=q_dn_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MB4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears the ramp} 1225 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MB5 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 70 1220 100 {lab=both}
N 1220 100 1220 130 {lab=both}
N 1220 100 1420 100 {lab=both}
N 1420 100 1420 130 {lab=both}
N 1420 100 1460 100 {lab=both}
N 1460 100 1640 100 {lab=both}
C {devices/lab_wire.sym} 1260 100 0 0 {name=l111 sig_type=std_logic lab=both}
N 1220 160 1220 190 {lab=VSS}
N 1420 160 1420 190 {lab=VSS}
N 1180 160 1140 160 {lab=q_up_b}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l112 sig_type=std_logic lab=q_up_b}
N 1380 160 1340 160 {lab=q_dn_b}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l113 sig_type=std_logic lab=q_dn_b}
C {sky130_fd_pr/pfet_01v8.sym} 1480 40 0 0 {name=MB6 L=1 W=1.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ramp capacitance, in inversion over the ramp} 1505 -20 0 0 0.15 0.15 {}
N 1500 10 1500 40 {lab=VDD}
N 1500 40 1500 70 {lab=VDD}
N 1500 10 1500 -180 {lab=VDD}
N 1460 40 1460 100 {lab=both}
C {sky130_fd_pr/pfet_01v8.sym} 1660 40 0 0 {name=MB7 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak, trips near 0.4 vdd} 1685 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 160 0 0 {name=MB8 L=0.15 W=2.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {strong, pulls g down at the trip} 1705 185 0 0 0.15 0.15 {}
N 1640 40 1640 100 {lab=both}
N 1640 100 1640 160 {lab=both}
N 1680 10 1680 -180 {lab=VDD}
N 1680 40 1680 10 {lab=VDD}
N 1680 160 1680 190 {lab=VSS}
N 1680 70 1680 100 {lab=g}
N 1680 100 1680 130 {lab=g}
N 1680 100 1760 100 {lab=g}
C {devices/lab_pin.sym} 1760 100 0 1 {name=l114 sig_type=std_logic lab=g}
N 1220 190 1220 220 {lab=VSS}
N 1220 220 1420 220 {lab=VSS}
N 1420 220 1680 220 {lab=VSS}
N 1420 190 1420 220 {lab=VSS}
N 1680 190 1680 220 {lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_stdcells/and2_1.sym} 600 0 0 1 {name=xN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 660 -20 700 -20 {lab=g}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l116 sig_type=std_logic lab=g}
N 660 20 700 20 {lab=PFD_EN}
C {devices/lab_pin.sym} 700 20 0 1 {name=l117 sig_type=std_logic lab=PFD_EN}
N 540 0 480 0 {lab=reset_b}
N 480 -160 480 0 {lab=reset_b}
N 480 0 480 160 {lab=reset_b}
C {devices/lab_wire.sym} 480 -80 0 0 {name=l118 sig_type=std_logic lab=reset_b}
T {flop reset, pfd_en low holds it} 520 -60 0 0 0.15 0.15 {}
T {UP drivers} 1840 -1180 0 0 0.3 0.3 {}
T {DN drivers} 1840 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1040 0 0 {name=MU1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {q side of the nand} 1875 -1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1040 0 0 {name=MU11 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ends the pulse at g} 2145 -1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -890 0 0 {name=MU2 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {narrow: slows the rising path} 1925 -840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -770 0 0 {name=MU12 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MU2} 1925 -720 0 0 0.15 0.15 {}
N 1920 -1100 2120 -1100 {lab=VDD}
C {devices/lab_pin.sym} 1920 -1100 0 0 {name=l119 sig_type=std_logic lab=VDD}
N 1920 -1070 1920 -1100 {lab=VDD}
N 2120 -1070 2120 -1100 {lab=VDD}
N 1920 -1040 1920 -1070 {lab=VDD}
N 2120 -1040 2120 -1070 {lab=VDD}
N 1880 -1040 1880 -980 {lab=q_up}
N 1880 -980 1880 -890 {lab=q_up}
N 1880 -770 1840 -770 {lab=g}
C {devices/lab_pin.sym} 1840 -770 0 0 {name=l120 sig_type=std_logic lab=g}
N 2080 -1040 2040 -1040 {lab=g}
C {devices/lab_pin.sym} 2040 -1040 0 0 {name=l121 sig_type=std_logic lab=g}
N 1920 -1010 1920 -950 {lab=q_up_1}
N 1920 -950 1920 -920 {lab=q_up_1}
N 2120 -1010 2120 -950 {lab=q_up_1}
N 1920 -950 2120 -950 {lab=q_up_1}
N 1920 -860 1920 -800 {lab=q_up_s}
N 1920 -890 2060 -890 {lab=VSS}
C {devices/lab_pin.sym} 2060 -890 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 1920 -770 1920 -740 {lab=VSS}
N 1920 -740 1920 -710 {lab=VSS}
C {devices/lab_pin.sym} 1920 -710 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 2120 -950 2260 -950 {lab=q_up_1}
C {devices/lab_wire.sym} 2190 -950 0 0 {name=l124 sig_type=std_logic lab=q_up_1}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -1040 0 0 {name=MU3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sized so the complement line switches with the true line} 2305 -1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -920 0 0 {name=MU4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2260 -1040 2260 -950 {lab=q_up_1}
N 2260 -950 2260 -920 {lab=q_up_1}
N 2300 -1070 2300 -1100 {lab=VDD}
C {devices/lab_pin.sym} 2300 -1100 0 0 {name=l125 sig_type=std_logic lab=VDD}
N 2300 -1040 2300 -1070 {lab=VDD}
N 2300 -920 2300 -890 {lab=VSS}
N 2300 -890 2300 -870 {lab=VSS}
C {devices/lab_pin.sym} 2300 -870 0 0 {name=l126 sig_type=std_logic lab=VSS}
N 2300 -1010 2300 -980 {lab=q_up_2}
N 2300 -980 2300 -950 {lab=q_up_2}
N 2260 -920 2260 -830 {lab=q_up_1}
N 2260 -830 2340 -830 {lab=q_up_1}
N 2340 -830 2580 -830 {lab=q_up_1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -770 0 0 {name=MU5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate, delay twin of the inverter} 2295 -700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -770 0 0 {name=MU6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {its pmos twin} 2585 -710 0 0 0.15 0.15 {}
N 2340 -830 2340 -800 {lab=q_up_1}
N 2580 -830 2580 -800 {lab=q_up_1}
N 2300 -770 2270 -770 {lab=VDD}
C {devices/lab_pin.sym} 2270 -770 0 0 {name=l127 sig_type=std_logic lab=VDD}
N 2340 -770 2450 -770 {lab=VSS}
N 2450 -770 2540 -770 {lab=VSS}
C {devices/lab_pin.sym} 2450 -770 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 2580 -770 2640 -770 {lab=VDD}
C {devices/lab_pin.sym} 2640 -770 0 1 {name=l129 sig_type=std_logic lab=VDD}
N 2340 -740 2580 -740 {lab=q_up_3}
N 2580 -740 2740 -740 {lab=q_up_3}
C {devices/lab_wire.sym} 2700 -740 0 0 {name=l130 sig_type=std_logic lab=q_up_3}
N 2300 -980 2740 -980 {lab=q_up_2}
C {devices/lab_wire.sym} 2680 -980 0 0 {name=l131 sig_type=std_logic lab=q_up_2}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -1040 0 0 {name=MU7 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pump's gate lines} 2785 -1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -920 0 0 {name=MU8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -800 0 0 {name=MU9 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pump's gate lines} 2785 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -680 0 0 {name=MU10 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2740 -1040 2740 -980 {lab=q_up_2}
N 2740 -980 2740 -920 {lab=q_up_2}
N 2740 -800 2740 -740 {lab=q_up_3}
N 2740 -740 2740 -680 {lab=q_up_3}
N 2780 -1070 2780 -1100 {lab=VDD}
C {devices/lab_pin.sym} 2780 -1100 0 0 {name=l132 sig_type=std_logic lab=VDD}
N 2780 -1040 2780 -1070 {lab=VDD}
N 2780 -920 2780 -890 {lab=VSS}
N 2780 -890 2780 -880 {lab=VSS}
N 2780 -880 2860 -880 {lab=VSS}
C {devices/lab_pin.sym} 2860 -880 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 2780 -830 2780 -850 {lab=VDD}
N 2780 -850 2860 -850 {lab=VDD}
C {devices/lab_pin.sym} 2860 -850 0 1 {name=l134 sig_type=std_logic lab=VDD}
N 2780 -800 2780 -830 {lab=VDD}
N 2780 -680 2780 -650 {lab=VSS}
N 2780 -650 2780 -620 {lab=VSS}
C {devices/lab_pin.sym} 2780 -620 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 2780 -1010 2780 -980 {lab=UPB}
N 2780 -980 2780 -950 {lab=UPB}
N 2780 -980 2940 -980 {lab=UPB}
C {devices/lab_pin.sym} 2940 -980 0 1 {name=l136 sig_type=std_logic lab=UPB}
N 2780 -770 2780 -740 {lab=UP}
N 2780 -740 2780 -710 {lab=UP}
N 2780 -740 2940 -740 {lab=UP}
C {devices/lab_pin.sym} 2940 -740 0 1 {name=l137 sig_type=std_logic lab=UP}
C {sky130_fd_pr/pfet_01v8.sym} 1900 760 0 0 {name=MD1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {q side of the nand} 1875 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 760 0 0 {name=MD11 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ends the pulse at g} 2145 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 910 0 0 {name=MD2 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {narrow: slows the rising path} 1925 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1030 0 0 {name=MD12 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MD2} 1925 1080 0 0 0.15 0.15 {}
N 1920 700 2120 700 {lab=VDD}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l138 sig_type=std_logic lab=VDD}
N 1920 730 1920 700 {lab=VDD}
N 2120 730 2120 700 {lab=VDD}
N 1920 760 1920 730 {lab=VDD}
N 2120 760 2120 730 {lab=VDD}
N 1880 760 1880 820 {lab=q_dn}
N 1880 820 1880 910 {lab=q_dn}
N 1880 1030 1840 1030 {lab=g}
C {devices/lab_pin.sym} 1840 1030 0 0 {name=l139 sig_type=std_logic lab=g}
N 2080 760 2040 760 {lab=g}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l140 sig_type=std_logic lab=g}
N 1920 790 1920 850 {lab=q_dn_1}
N 1920 850 1920 880 {lab=q_dn_1}
N 2120 790 2120 850 {lab=q_dn_1}
N 1920 850 2120 850 {lab=q_dn_1}
N 1920 940 1920 1000 {lab=q_dn_s}
N 1920 910 2060 910 {lab=VSS}
C {devices/lab_pin.sym} 2060 910 0 1 {name=l141 sig_type=std_logic lab=VSS}
N 1920 1030 1920 1060 {lab=VSS}
N 1920 1060 1920 1090 {lab=VSS}
C {devices/lab_pin.sym} 1920 1090 0 0 {name=l142 sig_type=std_logic lab=VSS}
N 2120 850 2260 850 {lab=q_dn_1}
C {devices/lab_wire.sym} 2190 850 0 0 {name=l143 sig_type=std_logic lab=q_dn_1}
C {sky130_fd_pr/pfet_01v8.sym} 2280 760 0 0 {name=MD3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sized so the complement line switches with the true line} 2305 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 880 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2260 760 2260 850 {lab=q_dn_1}
N 2260 850 2260 880 {lab=q_dn_1}
N 2300 730 2300 700 {lab=VDD}
C {devices/lab_pin.sym} 2300 700 0 0 {name=l144 sig_type=std_logic lab=VDD}
N 2300 760 2300 730 {lab=VDD}
N 2300 880 2300 910 {lab=VSS}
N 2300 910 2300 930 {lab=VSS}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l145 sig_type=std_logic lab=VSS}
N 2300 790 2300 820 {lab=q_dn_2}
N 2300 820 2300 850 {lab=q_dn_2}
N 2260 880 2260 970 {lab=q_dn_1}
N 2260 970 2340 970 {lab=q_dn_1}
N 2340 970 2580 970 {lab=q_dn_1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1030 0 0 {name=MD5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate, delay twin of the inverter} 2295 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1030 0 0 {name=MD6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {its pmos twin} 2585 1090 0 0 0.15 0.15 {}
N 2340 970 2340 1000 {lab=q_dn_1}
N 2580 970 2580 1000 {lab=q_dn_1}
N 2300 1030 2270 1030 {lab=VDD}
C {devices/lab_pin.sym} 2270 1030 0 0 {name=l146 sig_type=std_logic lab=VDD}
N 2340 1030 2450 1030 {lab=VSS}
N 2450 1030 2540 1030 {lab=VSS}
C {devices/lab_pin.sym} 2450 1030 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 2580 1030 2640 1030 {lab=VDD}
C {devices/lab_pin.sym} 2640 1030 0 1 {name=l148 sig_type=std_logic lab=VDD}
N 2340 1060 2580 1060 {lab=q_dn_3}
N 2580 1060 2740 1060 {lab=q_dn_3}
C {devices/lab_wire.sym} 2700 1060 0 0 {name=l149 sig_type=std_logic lab=q_dn_3}
N 2300 820 2740 820 {lab=q_dn_2}
C {devices/lab_wire.sym} 2680 820 0 0 {name=l150 sig_type=std_logic lab=q_dn_2}
C {sky130_fd_pr/pfet_01v8.sym} 2760 760 0 0 {name=MD7 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pump's gate lines} 2785 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 880 0 0 {name=MD8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1000 0 0 {name=MD9 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pump's gate lines} 2785 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1120 0 0 {name=MD10 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2740 760 2740 820 {lab=q_dn_2}
N 2740 820 2740 880 {lab=q_dn_2}
N 2740 1000 2740 1060 {lab=q_dn_3}
N 2740 1060 2740 1120 {lab=q_dn_3}
N 2780 730 2780 700 {lab=VDD}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l151 sig_type=std_logic lab=VDD}
N 2780 760 2780 730 {lab=VDD}
N 2780 880 2780 910 {lab=VSS}
N 2780 910 2780 920 {lab=VSS}
N 2780 920 2860 920 {lab=VSS}
C {devices/lab_pin.sym} 2860 920 0 1 {name=l152 sig_type=std_logic lab=VSS}
N 2780 970 2780 950 {lab=VDD}
N 2780 950 2860 950 {lab=VDD}
C {devices/lab_pin.sym} 2860 950 0 1 {name=l153 sig_type=std_logic lab=VDD}
N 2780 1000 2780 970 {lab=VDD}
N 2780 1120 2780 1150 {lab=VSS}
N 2780 1150 2780 1180 {lab=VSS}
C {devices/lab_pin.sym} 2780 1180 0 0 {name=l154 sig_type=std_logic lab=VSS}
N 2780 790 2780 820 {lab=DNB}
N 2780 820 2780 850 {lab=DNB}
N 2780 820 2940 820 {lab=DNB}
C {devices/lab_pin.sym} 2940 820 0 1 {name=l155 sig_type=std_logic lab=DNB}
N 2780 1030 2780 1060 {lab=DN}
N 2780 1060 2780 1090 {lab=DN}
N 2780 1060 2940 1060 {lab=DN}
C {devices/lab_pin.sym} 2940 1060 0 1 {name=l156 sig_type=std_logic lab=DN}
N 780 -200 780 -980 {lab=q_up}
N 780 -980 1880 -980 {lab=q_up}
N 780 200 780 820 {lab=q_dn}
N 780 820 1880 820 {lab=q_dn}
T {phase window} 1180 -700 0 0 0.3 0.3 {}
N 1220 -640 1380 -640 {lab=VDD}
N 1380 -640 1480 -640 {lab=VDD}
C {devices/lab_pin.sym} 1220 -640 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -580 0 0 {name=MW1 L=0.25 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {two diode fingers, 40 uA} 1225 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MW2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switch} 1225 -475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=MW3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears the ramp} 1175 -355 0 0 0.15 0.15 {}
N 1220 -610 1220 -640 {lab=VDD}
N 1220 -580 1220 -610 {lab=VDD}
N 1180 -580 1140 -580 {lab=IB}
C {devices/lab_pin.sym} 1140 -580 0 0 {name=l158 sig_type=std_logic lab=IB}
N 1220 -550 1220 -530 {lab=w_up_s}
N 1220 -500 1280 -500 {lab=VDD}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l159 sig_type=std_logic lab=VDD}
N 1180 -500 1180 -440 {lab=q_up_b}
N 1180 -440 1180 -380 {lab=q_up_b}
N 1180 -440 1140 -440 {lab=q_up_b}
C {devices/lab_pin.sym} 1140 -440 0 0 {name=l160 sig_type=std_logic lab=q_up_b}
N 1220 -470 1220 -440 {lab=w_up}
N 1220 -440 1220 -410 {lab=w_up}
N 1220 -380 1220 -350 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -500 0 0 {name=MW4 L=1 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sets the window} 1405 -550 0 0 0.15 0.15 {}
N 1380 -530 1380 -500 {lab=VDD}
N 1380 -500 1380 -470 {lab=VDD}
N 1380 -530 1380 -640 {lab=VDD}
N 1220 -440 1340 -440 {lab=w_up}
N 1340 -500 1340 -440 {lab=w_up}
N 1340 -440 1440 -440 {lab=w_up}
C {devices/lab_wire.sym} 1280 -440 0 0 {name=l161 sig_type=std_logic lab=w_up}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -500 0 0 {name=MW5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak} 1485 -475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -380 0 0 {name=MW6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {strong, as the reset detector} 1485 -355 0 0 0.15 0.15 {}
N 1440 -500 1440 -440 {lab=w_up}
N 1440 -440 1440 -380 {lab=w_up}
N 1480 -530 1480 -640 {lab=VDD}
N 1480 -500 1480 -530 {lab=VDD}
N 1480 -380 1480 -350 {lab=VSS}
N 1480 -470 1480 -440 {lab=w_up_d}
N 1480 -440 1480 -410 {lab=w_up_d}
N 1220 -350 1220 -320 {lab=VSS}
N 1220 -320 1480 -320 {lab=VSS}
N 1480 -350 1480 -320 {lab=VSS}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 1560 -440 0 0 {name=xW7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1480 -440 1520 -440 {lab=w_up_d}
C {sky130_stdcells/dfrtp_1.sym} 1800 -420 0 0 {name=xW8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {dn still low at the window's end} 1740 -480 0 0 0.15 0.15 {}
N 1600 -440 1710 -440 {lab=clk_up}
C {devices/lab_wire.sym} 1650 -440 0 0 {name=l163 sig_type=std_logic lab=clk_up}
N 1710 -420 1650 -420 {lab=q_dn_b}
C {devices/lab_pin.sym} 1650 -420 0 0 {name=l164 sig_type=std_logic lab=q_dn_b}
N 1710 -400 1690 -400 {lab=PFD_EN}
N 1690 -400 1690 -360 {lab=PFD_EN}
C {devices/lab_pin.sym} 1690 -360 0 0 {name=l165 sig_type=std_logic lab=PFD_EN}
N 1220 300 1380 300 {lab=VDD}
N 1380 300 1480 300 {lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=MW11 L=0.25 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {two diode fingers, 40 uA} 1225 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MW12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switch} 1225 465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MW13 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears the ramp} 1175 585 0 0 0.15 0.15 {}
N 1220 330 1220 300 {lab=VDD}
N 1220 360 1220 330 {lab=VDD}
N 1180 360 1140 360 {lab=IB}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l167 sig_type=std_logic lab=IB}
N 1220 390 1220 410 {lab=w_dn_s}
N 1220 440 1280 440 {lab=VDD}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l168 sig_type=std_logic lab=VDD}
N 1180 440 1180 500 {lab=q_dn_b}
N 1180 500 1180 560 {lab=q_dn_b}
N 1180 500 1140 500 {lab=q_dn_b}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l169 sig_type=std_logic lab=q_dn_b}
N 1220 470 1220 500 {lab=w_dn}
N 1220 500 1220 530 {lab=w_dn}
N 1220 560 1220 590 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=MW14 L=1 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sets the window} 1405 390 0 0 0.15 0.15 {}
N 1380 410 1380 440 {lab=VDD}
N 1380 440 1380 470 {lab=VDD}
N 1380 410 1380 300 {lab=VDD}
N 1220 500 1340 500 {lab=w_dn}
N 1340 440 1340 500 {lab=w_dn}
N 1340 500 1440 500 {lab=w_dn}
C {devices/lab_wire.sym} 1280 500 0 0 {name=l170 sig_type=std_logic lab=w_dn}
C {sky130_fd_pr/pfet_01v8.sym} 1460 440 0 0 {name=MW15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak} 1485 465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 560 0 0 {name=MW16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {strong, as the reset detector} 1485 585 0 0 0.15 0.15 {}
N 1440 440 1440 500 {lab=w_dn}
N 1440 500 1440 560 {lab=w_dn}
N 1480 410 1480 300 {lab=VDD}
N 1480 440 1480 410 {lab=VDD}
N 1480 560 1480 590 {lab=VSS}
N 1480 470 1480 500 {lab=w_dn_d}
N 1480 500 1480 530 {lab=w_dn_d}
N 1220 590 1220 620 {lab=VSS}
N 1220 620 1480 620 {lab=VSS}
N 1480 590 1480 620 {lab=VSS}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 1560 500 0 0 {name=xW17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1480 500 1520 500 {lab=w_dn_d}
C {sky130_stdcells/dfrtp_1.sym} 1800 520 0 0 {name=xW18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {up still low at the window's end} 1740 460 0 0 0.15 0.15 {}
N 1600 500 1710 500 {lab=clk_dn}
C {devices/lab_wire.sym} 1650 500 0 0 {name=l172 sig_type=std_logic lab=clk_dn}
N 1710 520 1650 520 {lab=q_up_b}
C {devices/lab_pin.sym} 1650 520 0 0 {name=l173 sig_type=std_logic lab=q_up_b}
N 1710 540 1690 540 {lab=PFD_EN}
N 1690 540 1690 580 {lab=PFD_EN}
C {devices/lab_pin.sym} 1690 580 0 0 {name=l174 sig_type=std_logic lab=PFD_EN}
C {sky130_stdcells/or2_1.sym} 2100 0 0 0 {name=xW9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {either side led by more than the window} 2040 -60 0 0 0.15 0.15 {}
N 1890 -440 1960 -440 {lab=lead_up}
N 1960 -440 1960 -20 {lab=lead_up}
N 1960 -20 2040 -20 {lab=lead_up}
C {devices/lab_wire.sym} 1960 -200 0 0 {name=l175 sig_type=std_logic lab=lead_up}
N 1890 500 1940 500 {lab=lead_dn}
N 1940 500 1940 20 {lab=lead_dn}
N 1940 20 2040 20 {lab=lead_dn}
C {devices/lab_wire.sym} 1940 300 0 0 {name=l176 sig_type=std_logic lab=lead_dn}
N 2160 0 2220 0 {lab=PHE}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l177 sig_type=std_logic lab=PHE}
