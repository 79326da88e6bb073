v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1400 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} 40 -1360 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} 40 -1320 0 0 {name=p3 lab=PFD_EN}
C {devices/opin.sym} 240 -1400 0 0 {name=p4 lab=UP}
C {devices/opin.sym} 240 -1360 0 0 {name=p5 lab=UPB}
C {devices/opin.sym} 240 -1320 0 0 {name=p6 lab=DN}
C {devices/opin.sym} 240 -1280 0 0 {name=p7 lab=DNB}
C {devices/iopin.sym} 440 -1400 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 440 -1360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1040 0 0 {name=MR1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1070 0 1 {name=l1 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 80 -1040 0 0 {name=l2 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 120 -1010 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -1040 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {strong pull-down, trip near mid-rail for rising edges} 145 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1160 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1130 0 1 {name=l5 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 80 -1160 0 0 {name=l6 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 120 -1190 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -1160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum, only falling inputs use it} 145 -1210 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 320 -1100 0 0 {name=xR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l9 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 360 -1100 0 1 {name=l10 sig_type=std_logic lab=ref_clk}
T {same stage for ref and fb} 280 -1160 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 560 -1100 0 0 {name=xR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 470 -1120 0 0 {name=l11 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 470 -1100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -1080 0 0 {name=l13 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 650 -1120 0 1 {name=l14 sig_type=std_logic lab=q_up}
T {kit flop with reset} 520 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -740 0 0 {name=MF1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l15 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 80 -740 0 0 {name=l16 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 120 -710 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -740 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {strong pull-down, trip near mid-rail for rising edges} 145 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -860 0 0 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -830 0 1 {name=l19 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 80 -860 0 0 {name=l20 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 120 -890 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -860 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {minimum, only falling inputs use it} 145 -910 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 320 -800 0 0 {name=xF1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 280 -800 0 0 {name=l23 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 360 -800 0 1 {name=l24 sig_type=std_logic lab=fb_clk}
T {same stage for ref and fb} 280 -860 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 560 -800 0 0 {name=xF2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 470 -820 0 0 {name=l25 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 470 -800 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -780 0 0 {name=l27 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 650 -820 0 1 {name=l28 sig_type=std_logic lab=q_dn}
T {kit flop with reset} 520 -860 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 -1100 0 0 {name=xN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 -1100 0 0 {name=l29 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 940 -1100 0 1 {name=l30 sig_type=std_logic lab=q_up_b}
T {isolates q from the nor} 860 -1160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 -800 0 0 {name=xN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 -800 0 0 {name=l31 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 940 -800 0 1 {name=l32 sig_type=std_logic lab=q_dn_b}
T {isolates q from the nor} 860 -860 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1120 -950 0 0 {name=xN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -970 0 0 {name=l33 sig_type=std_logic lab=q_up_b}
C {devices/lab_pin.sym} 1060 -930 0 0 {name=l34 sig_type=std_logic lab=q_dn_b}
C {devices/lab_pin.sym} 1180 -950 0 1 {name=l35 sig_type=std_logic lab=both}
C {sky130_stdcells/inv_1.sym} 1320 -950 0 0 {name=xD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 -950 0 0 {name=l36 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 1360 -950 0 1 {name=l37 sig_type=std_logic lab=delay_1}
T {reset delay} 1280 -1010 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1480 -950 0 0 {name=xD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 -950 0 0 {name=l38 sig_type=std_logic lab=delay_1}
C {devices/lab_pin.sym} 1520 -950 0 1 {name=l39 sig_type=std_logic lab=delay_2}
C {sky130_stdcells/inv_1.sym} 1640 -950 0 0 {name=xD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1600 -950 0 0 {name=l40 sig_type=std_logic lab=delay_2}
C {devices/lab_pin.sym} 1680 -950 0 1 {name=l41 sig_type=std_logic lab=delay_3}
C {sky130_stdcells/and2_1.sym} 1880 -950 0 0 {name=xN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 -970 0 0 {name=l42 sig_type=std_logic lab=delay_3}
C {devices/lab_pin.sym} 1820 -930 0 0 {name=l43 sig_type=std_logic lab=PFD_EN}
C {devices/lab_pin.sym} 1940 -950 0 1 {name=l44 sig_type=std_logic lab=reset_b}
T {pfd_en low holds reset} 1840 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MU1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l45 sig_type=std_logic lab=q_up_1}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l46 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {buffers the flop output} 145 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -440 0 0 {name=MU2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l49 sig_type=std_logic lab=q_up_1}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l50 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -660 0 0 {name=MU3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l53 sig_type=std_logic lab=q_up_2}
C {devices/lab_pin.sym} 380 -660 0 0 {name=l54 sig_type=std_logic lab=q_up_1}
C {devices/lab_pin.sym} 420 -690 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {sized to match the pass gate delay} 445 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MU4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l57 sig_type=std_logic lab=q_up_2}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l58 sig_type=std_logic lab=q_up_1}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -540 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MU5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l61 sig_type=std_logic lab=q_up_1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l63 sig_type=std_logic lab=q_up_3}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {always-on pass gate, delay twin of the inverter} 445 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MU6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l65 sig_type=std_logic lab=q_up_3}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l67 sig_type=std_logic lab=q_up_1}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -660 0 0 {name=MU7 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l69 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l70 sig_type=std_logic lab=q_up_2}
C {devices/lab_pin.sym} 720 -690 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives the drawn pump's switch lines, about 20 fF each} 745 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -540 0 0 {name=MU8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l73 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l74 sig_type=std_logic lab=q_up_2}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MU9 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l77 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l78 sig_type=std_logic lab=q_up_3}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {drives the drawn pump's switch lines, about 20 fF each} 745 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=MU10 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l81 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l82 sig_type=std_logic lab=q_up_3}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MD1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l85 sig_type=std_logic lab=q_dn_1}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l86 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {buffers the flop output} 145 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MD2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l89 sig_type=std_logic lab=q_dn_1}
C {devices/lab_pin.sym} 80 60 0 0 {name=l90 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 120 90 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 60 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MD3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l93 sig_type=std_logic lab=q_dn_2}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l94 sig_type=std_logic lab=q_dn_1}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {sized to match the pass gate delay} 445 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l97 sig_type=std_logic lab=q_dn_2}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l98 sig_type=std_logic lab=q_dn_1}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MD5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l101 sig_type=std_logic lab=q_dn_1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 130 0 1 {name=l103 sig_type=std_logic lab=q_dn_3}
C {devices/lab_pin.sym} 420 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {always-on pass gate, delay twin of the inverter} 445 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MD6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l105 sig_type=std_logic lab=q_dn_3}
C {devices/lab_pin.sym} 380 220 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 190 0 1 {name=l107 sig_type=std_logic lab=q_dn_1}
C {devices/lab_pin.sym} 420 220 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MD7 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l109 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l110 sig_type=std_logic lab=q_dn_2}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {drives the drawn pump's switch lines, about 20 fF each} 745 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MD8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l113 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l114 sig_type=std_logic lab=q_dn_2}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MD9 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l117 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 680 100 0 0 {name=l118 sig_type=std_logic lab=q_dn_3}
C {devices/lab_pin.sym} 720 70 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 100 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {drives the drawn pump's switch lines, about 20 fF each} 745 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MD10 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l121 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 680 220 0 0 {name=l122 sig_type=std_logic lab=q_dn_3}
C {devices/lab_pin.sym} 720 250 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 220 0 1 {name=l124 sig_type=std_logic lab=VSS}
