v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=PFD_EN}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=UP}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=UPB}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=DN}
C {devices/opin.sym} -300 40 0 0 {name=p7 lab=DNB}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=VSS}
T {phase-frequency detector} 0 -420 0 0 0.4 0.4 {}
T {UP drivers} 1880 -900 0 0 0.4 0.4 {}
T {DN drivers} 1880 0 0 0 0.4 0.4 {}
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
N 710 -200 1680 -200 {lab=q_up}
C {devices/lab_wire.sym} 800 -200 0 0 {name=l7 sig_type=std_logic lab=q_up}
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
N 710 200 1680 200 {lab=q_dn}
C {devices/lab_wire.sym} 800 200 0 0 {name=l14 sig_type=std_logic lab=q_dn}
T {kit flop with reset} 540 232 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 -80 0 1 {name=xN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1680 -200 1680 -80 {lab=q_up}
N 1680 -80 1640 -80 {lab=q_up}
N 1560 -80 1460 -80 {lab=q_up_b}
N 1460 -80 1460 -40 {lab=q_up_b}
N 1460 -40 1420 -40 {lab=q_up_b}
C {devices/lab_wire.sym} 1540 -80 0 0 {name=l15 sig_type=std_logic lab=q_up_b}
T {isolates q from the nor} 1500 -130 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 40 0 1 {name=xN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1680 200 1680 40 {lab=q_dn}
N 1680 40 1640 40 {lab=q_dn}
N 1560 40 1460 40 {lab=q_dn_b}
N 1460 40 1460 0 {lab=q_dn_b}
N 1460 0 1420 0 {lab=q_dn_b}
C {devices/lab_wire.sym} 1540 40 0 0 {name=l16 sig_type=std_logic lab=q_dn_b}
T {isolates q from the nor} 1500 80 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1360 -20 0 1 {name=xN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1300 -20 1200 -20 {lab=both}
C {devices/lab_wire.sym} 1280 -20 0 0 {name=l17 sig_type=std_logic lab=both}
C {sky130_stdcells/inv_1.sym} 1160 -20 0 1 {name=xD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1120 -20 1020 -20 {lab=delay_1}
C {devices/lab_wire.sym} 1100 -20 0 0 {name=l18 sig_type=std_logic lab=delay_1}
T {reset delay} 900 -80 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 980 -20 0 1 {name=xD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 940 -20 840 -20 {lab=delay_2}
C {devices/lab_wire.sym} 920 -20 0 0 {name=l19 sig_type=std_logic lab=delay_2}
C {sky130_stdcells/inv_1.sym} 800 -20 0 1 {name=xD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 760 -20 660 -20 {lab=delay_3}
C {devices/lab_wire.sym} 740 -20 0 0 {name=l20 sig_type=std_logic lab=delay_3}
C {sky130_stdcells/and2_1.sym} 600 0 0 1 {name=xN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 660 20 700 20 {lab=PFD_EN}
C {devices/lab_pin.sym} 700 20 0 1 {name=l21 sig_type=std_logic lab=PFD_EN}
N 540 0 480 0 {lab=reset_b}
N 480 -160 480 0 {lab=reset_b}
N 480 0 480 160 {lab=reset_b}
C {devices/lab_wire.sym} 480 -80 0 0 {name=l22 sig_type=std_logic lab=reset_b}
T {pfd_en low holds reset} 520 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -610 0 0 {name=MU1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 -820 1900 -640 {lab=VDD}
N 1900 -640 1900 -610 {lab=VDD}
N 1860 -610 1860 -550 {lab=q_up}
N 1900 -580 1900 -550 {lab=q_up_1}
N 1680 -200 1780 -200 {lab=q_up}
N 1780 -200 1780 -550 {lab=q_up}
N 1780 -550 1860 -550 {lab=q_up}
T {buffers the flop output} 1835 -578 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -490 0 0 {name=MU2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 -280 1900 -460 {lab=VSS}
N 1900 -460 1900 -490 {lab=VSS}
N 1860 -550 1860 -490 {lab=q_up}
N 1900 -550 1900 -520 {lab=q_up_1}
N 1900 -550 2020 -550 {lab=q_up_1}
C {devices/lab_wire.sym} 1960 -550 0 0 {name=l23 sig_type=std_logic lab=q_up_1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -760 0 0 {name=MU3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 -820 2120 -790 {lab=VDD}
N 2120 -790 2120 -760 {lab=VDD}
N 2080 -760 2080 -700 {lab=q_up_1}
N 2020 -550 2020 -700 {lab=q_up_1}
N 2020 -700 2080 -700 {lab=q_up_1}
N 2120 -730 2120 -700 {lab=q_up_2}
T {sized to match the pass gate delay} 2145 -728 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -640 0 0 {name=MU4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 -580 2120 -610 {lab=VSS}
N 2120 -610 2120 -640 {lab=VSS}
N 2080 -700 2080 -640 {lab=q_up_1}
N 2120 -700 2120 -670 {lab=q_up_2}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -400 0 0 {name=MU5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 2020 -550 2020 -430 {lab=q_up_1}
N 2020 -430 2160 -430 {lab=q_up_1}
N 2160 -400 2240 -400 {lab=VSS}
C {devices/lab_pin.sym} 2240 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {always-on pass gate, delay twin of the inverter} 2165 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -400 0 0 {name=MU6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 2160 -430 2400 -430 {lab=q_up_1}
N 2160 -370 2400 -370 {lab=q_up_3}
N 2400 -400 2480 -400 {lab=VDD}
C {devices/lab_pin.sym} 2480 -400 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -760 0 0 {name=MU7 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 -820 2120 -820 {lab=VDD}
N 2120 -820 2620 -820 {lab=VDD}
N 2620 -820 2620 -790 {lab=VDD}
N 2620 -790 2620 -760 {lab=VDD}
C {devices/lab_pin.sym} 1900 -820 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 2120 -700 2580 -700 {lab=q_up_2}
C {devices/lab_wire.sym} 2300 -700 0 0 {name=l29 sig_type=std_logic lab=q_up_2}
N 2580 -760 2580 -700 {lab=q_up_2}
N 2620 -730 2620 -700 {lab=UPB}
T {drives the drawn pump's switch lines, about 20 fF each} 2645 -728 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -640 0 0 {name=MU8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 -580 2620 -580 {lab=VSS}
N 2620 -580 2680 -580 {lab=VSS}
C {devices/lab_pin.sym} 2680 -580 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 2620 -640 2620 -610 {lab=VSS}
N 2620 -610 2620 -580 {lab=VSS}
N 2580 -700 2580 -640 {lab=q_up_2}
N 2620 -700 2620 -670 {lab=UPB}
N 2620 -700 2960 -700 {lab=UPB}
C {devices/lab_pin.sym} 2960 -700 0 1 {name=l31 sig_type=std_logic lab=UPB}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -460 0 0 {name=MU9 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2680 -520 2620 -520 {lab=VDD}
N 2620 -520 2620 -490 {lab=VDD}
N 2620 -490 2620 -460 {lab=VDD}
C {devices/lab_pin.sym} 2680 -520 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 2580 -460 2580 -340 {lab=q_up_3}
N 2400 -370 2400 -340 {lab=q_up_3}
N 2400 -340 2580 -340 {lab=q_up_3}
C {devices/lab_wire.sym} 2500 -340 0 0 {name=l33 sig_type=std_logic lab=q_up_3}
N 2620 -430 2620 -400 {lab=UP}
T {drives the drawn pump's switch lines, about 20 fF each} 2645 -428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -340 0 0 {name=MU10 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 -280 2620 -280 {lab=VSS}
N 2620 -280 2620 -310 {lab=VSS}
N 2620 -310 2620 -340 {lab=VSS}
C {devices/lab_pin.sym} 1900 -280 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 2620 -400 2620 -370 {lab=UP}
N 2620 -400 2960 -400 {lab=UP}
C {devices/lab_pin.sym} 2960 -400 0 1 {name=l35 sig_type=std_logic lab=UP}
C {sky130_fd_pr/pfet_01v8.sym} 1880 310 0 0 {name=MD1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 100 1900 280 {lab=VDD}
N 1900 280 1900 310 {lab=VDD}
N 1860 310 1860 370 {lab=q_dn}
N 1900 340 1900 370 {lab=q_dn_1}
N 1680 200 1780 200 {lab=q_dn}
N 1780 200 1780 370 {lab=q_dn}
N 1780 370 1860 370 {lab=q_dn}
T {buffers the flop output} 1835 342 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 430 0 0 {name=MD2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 640 1900 460 {lab=VSS}
N 1900 460 1900 430 {lab=VSS}
N 1860 370 1860 430 {lab=q_dn}
N 1900 370 1900 400 {lab=q_dn_1}
N 1900 370 2020 370 {lab=q_dn_1}
C {devices/lab_wire.sym} 1960 370 0 0 {name=l36 sig_type=std_logic lab=q_dn_1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MD3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 100 2120 130 {lab=VDD}
N 2120 130 2120 160 {lab=VDD}
N 2080 160 2080 220 {lab=q_dn_1}
N 2020 370 2020 220 {lab=q_dn_1}
N 2020 220 2080 220 {lab=q_dn_1}
N 2120 190 2120 220 {lab=q_dn_2}
T {sized to match the pass gate delay} 2145 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 280 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 340 2120 310 {lab=VSS}
N 2120 310 2120 280 {lab=VSS}
N 2080 220 2080 280 {lab=q_dn_1}
N 2120 220 2120 250 {lab=q_dn_2}
C {sky130_fd_pr/nfet_01v8.sym} 2140 520 0 0 {name=MD5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 2020 370 2020 490 {lab=q_dn_1}
N 2020 490 2160 490 {lab=q_dn_1}
N 2160 520 2240 520 {lab=VSS}
C {devices/lab_pin.sym} 2240 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {always-on pass gate, delay twin of the inverter} 2165 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 520 0 0 {name=MD6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 2160 490 2400 490 {lab=q_dn_1}
N 2160 550 2400 550 {lab=q_dn_3}
N 2400 520 2480 520 {lab=VDD}
C {devices/lab_pin.sym} 2480 520 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 160 0 0 {name=MD7 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 100 2120 100 {lab=VDD}
N 2120 100 2620 100 {lab=VDD}
N 2620 100 2620 130 {lab=VDD}
N 2620 130 2620 160 {lab=VDD}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 2120 220 2580 220 {lab=q_dn_2}
C {devices/lab_wire.sym} 2300 220 0 0 {name=l42 sig_type=std_logic lab=q_dn_2}
N 2580 160 2580 220 {lab=q_dn_2}
N 2620 190 2620 220 {lab=DNB}
T {drives the drawn pump's switch lines, about 20 fF each} 2645 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 280 0 0 {name=MD8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 340 2620 340 {lab=VSS}
N 2620 340 2680 340 {lab=VSS}
C {devices/lab_pin.sym} 2680 340 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 2620 280 2620 310 {lab=VSS}
N 2620 310 2620 340 {lab=VSS}
N 2580 220 2580 280 {lab=q_dn_2}
N 2620 220 2620 250 {lab=DNB}
N 2620 220 2960 220 {lab=DNB}
C {devices/lab_pin.sym} 2960 220 0 1 {name=l44 sig_type=std_logic lab=DNB}
C {sky130_fd_pr/pfet_01v8.sym} 2600 460 0 0 {name=MD9 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2680 400 2620 400 {lab=VDD}
N 2620 400 2620 430 {lab=VDD}
N 2620 430 2620 460 {lab=VDD}
C {devices/lab_pin.sym} 2680 400 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 2580 460 2580 580 {lab=q_dn_3}
N 2400 550 2400 580 {lab=q_dn_3}
N 2400 580 2580 580 {lab=q_dn_3}
C {devices/lab_wire.sym} 2500 580 0 0 {name=l46 sig_type=std_logic lab=q_dn_3}
N 2620 490 2620 520 {lab=DN}
T {drives the drawn pump's switch lines, about 20 fF each} 2645 492 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 580 0 0 {name=MD10 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 640 2620 640 {lab=VSS}
N 2620 640 2620 610 {lab=VSS}
N 2620 610 2620 580 {lab=VSS}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 2620 520 2620 550 {lab=DN}
N 2620 520 2960 520 {lab=DN}
C {devices/lab_pin.sym} 2960 520 0 1 {name=l48 sig_type=std_logic lab=DN}
