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
N -80 -400 3420 -400 {lab=VREG}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l1 sig_type=std_logic lab=VREG}
N -80 0 5020 0 {lab=VSS}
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
N 240 -230 440 -230 {lab=S1}
N 440 -230 440 -190 {lab=S1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 -160 0 1 {name=R10 L=136 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 460 -160 460 0 {lab=VSS}
N 440 -130 440 -110 {lab=C10}
N 240 -110 440 -110 {lab=C10}
N 240 -130 240 -110 {lab=C10}
N 240 -110 240 -90 {lab=C10}
C {devices/lab_wire.sym} 240 -110 0 0 {name=l3 sig_type=std_logic lab=C10}
C {sky130_fd_pr/nfet_01v8.sym} 220 -60 0 0 {name=MS10 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l4 sig_type=std_logic lab=BAND0}
N 240 -60 240 -30 {}
N 240 -30 240 0 {}
N 440 -230 620 -230 {lab=S1}
T {1 unit, 3 x 3 um, about 20 fF,
bank ratio near 5 at VMID} 245 -320 0 0 0.15 0.15 {}
T {scaled with its cap,
small off-state load} 245 -35 0 0 0.15 0.15 {}
T {holds the off plate at its node's
mean: 1 M, 38 x the MIM at 300 MHz;
half of it loaded the starved ring
at 0.45 V, ss -40 C, with the band on} 450 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -160 0 0 {name=C11 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 620 -230 620 -190 {lab=S1}
N 620 -230 820 -230 {lab=S1}
N 820 -230 820 -190 {lab=S1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 -160 0 1 {name=R11 L=68 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 840 -160 840 0 {lab=VSS}
N 820 -130 820 -110 {lab=C11}
N 620 -110 820 -110 {lab=C11}
N 620 -130 620 -110 {lab=C11}
N 620 -110 620 -90 {lab=C11}
C {devices/lab_wire.sym} 620 -110 0 0 {name=l5 sig_type=std_logic lab=C11}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MS11 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l6 sig_type=std_logic lab=BAND1}
N 620 -60 620 -30 {}
N 620 -30 620 0 {}
N 820 -230 1000 -230 {lab=S1}
T {2 units} 625 -320 0 0 0.15 0.15 {}
T {2 x MS10} 625 -35 0 0 0.15 0.15 {}
T {half of R10} 830 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -160 0 0 {name=C12 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1000 -230 1000 -190 {lab=S1}
N 1000 -230 1200 -230 {lab=S1}
N 1200 -230 1200 -190 {lab=S1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -160 0 1 {name=R12 L=34 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 1220 -160 1220 0 {lab=VSS}
N 1200 -130 1200 -110 {lab=C12}
N 1000 -110 1200 -110 {lab=C12}
N 1000 -130 1000 -110 {lab=C12}
N 1000 -110 1000 -90 {lab=C12}
C {devices/lab_wire.sym} 1000 -110 0 0 {name=l7 sig_type=std_logic lab=C12}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 0 {name=MS12 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l8 sig_type=std_logic lab=BAND2}
N 1000 -60 1000 -30 {}
N 1000 -30 1000 0 {}
N 1200 -230 1380 -230 {lab=S1}
T {4 units} 1005 -320 0 0 0.15 0.15 {}
T {4 x MS10} 1005 -35 0 0 0.15 0.15 {}
T {a quarter of R10} 1210 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -160 0 0 {name=C13 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1380 -230 1380 -190 {lab=S1}
N 1380 -230 1580 -230 {lab=S1}
N 1580 -230 1580 -190 {lab=S1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 -160 0 1 {name=R13 L=17 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 1600 -160 1600 0 {lab=VSS}
N 1580 -130 1580 -110 {lab=C13}
N 1380 -110 1580 -110 {lab=C13}
N 1380 -130 1380 -110 {lab=C13}
N 1380 -110 1380 -90 {lab=C13}
C {devices/lab_wire.sym} 1380 -110 0 0 {name=l9 sig_type=std_logic lab=C13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -60 0 0 {name=MS13 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l10 sig_type=std_logic lab=BAND3}
N 1380 -60 1380 -30 {}
N 1380 -30 1380 0 {}
T {8 units} 1385 -320 0 0 0.15 0.15 {}
T {8 x MS10} 1385 -35 0 0 0.15 0.15 {}
T {an eighth of R10} 1590 -320 0 0 0.15 0.15 {}
N 1580 -230 1680 -230 {lab=S1}
C {devices/lab_wire.sym} 140 -230 0 0 {name=l11 sig_type=std_logic lab=S1}
T {stage 2} 1680 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=MP2 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1720 -400 1720 -330 {}
N 1720 -330 1720 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -160 0 0 {name=MN2 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 -160 1720 -130 {}
N 1720 -130 1720 0 {}
T {as stage 1} 1745 -275 0 0 0.15 0.15 {}
T {as stage 1} 1745 -135 0 0 0.15 0.15 {}
N 1680 -300 1680 -230 {lab=S1}
N 1680 -230 1680 -160 {lab=S1}
N 1720 -270 1720 -230 {lab=S2}
N 1720 -230 1720 -190 {lab=S2}
N 1720 -230 1940 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -160 0 0 {name=C20 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1940 -230 1940 -190 {lab=S2}
N 1940 -230 2140 -230 {lab=S2}
N 2140 -230 2140 -190 {lab=S2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 -160 0 1 {name=R20 L=136 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 2160 -160 2160 0 {lab=VSS}
N 2140 -130 2140 -110 {lab=C20}
N 1940 -110 2140 -110 {lab=C20}
N 1940 -130 1940 -110 {lab=C20}
N 1940 -110 1940 -90 {lab=C20}
C {devices/lab_wire.sym} 1940 -110 0 0 {name=l12 sig_type=std_logic lab=C20}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -60 0 0 {name=MS20 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l13 sig_type=std_logic lab=BAND0}
N 1940 -60 1940 -30 {}
N 1940 -30 1940 0 {}
N 2140 -230 2320 -230 {lab=S2}
T {bank as stage 1} 1945 -320 0 0 0.15 0.15 {}
T {holds as stage 1} 2150 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -160 0 0 {name=C21 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2320 -230 2320 -190 {lab=S2}
N 2320 -230 2520 -230 {lab=S2}
N 2520 -230 2520 -190 {lab=S2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2520 -160 0 1 {name=R21 L=68 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 2540 -160 2540 0 {lab=VSS}
N 2520 -130 2520 -110 {lab=C21}
N 2320 -110 2520 -110 {lab=C21}
N 2320 -130 2320 -110 {lab=C21}
N 2320 -110 2320 -90 {lab=C21}
C {devices/lab_wire.sym} 2320 -110 0 0 {name=l14 sig_type=std_logic lab=C21}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -60 0 0 {name=MS21 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l15 sig_type=std_logic lab=BAND1}
N 2320 -60 2320 -30 {}
N 2320 -30 2320 0 {}
N 2520 -230 2700 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -160 0 0 {name=C22 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2700 -230 2700 -190 {lab=S2}
N 2700 -230 2900 -230 {lab=S2}
N 2900 -230 2900 -190 {lab=S2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2900 -160 0 1 {name=R22 L=34 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 2920 -160 2920 0 {lab=VSS}
N 2900 -130 2900 -110 {lab=C22}
N 2700 -110 2900 -110 {lab=C22}
N 2700 -130 2700 -110 {lab=C22}
N 2700 -110 2700 -90 {lab=C22}
C {devices/lab_wire.sym} 2700 -110 0 0 {name=l16 sig_type=std_logic lab=C22}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -60 0 0 {name=MS22 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -60 0 0 {name=l17 sig_type=std_logic lab=BAND2}
N 2700 -60 2700 -30 {}
N 2700 -30 2700 0 {}
N 2900 -230 3080 -230 {lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 -160 0 0 {name=C23 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3080 -230 3080 -190 {lab=S2}
N 3080 -230 3280 -230 {lab=S2}
N 3280 -230 3280 -190 {lab=S2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3280 -160 0 1 {name=R23 L=17 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 3300 -160 3300 0 {lab=VSS}
N 3280 -130 3280 -110 {lab=C23}
N 3080 -110 3280 -110 {lab=C23}
N 3080 -130 3080 -110 {lab=C23}
N 3080 -110 3080 -90 {lab=C23}
C {devices/lab_wire.sym} 3080 -110 0 0 {name=l18 sig_type=std_logic lab=C23}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -60 0 0 {name=MS23 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -60 0 0 {name=l19 sig_type=std_logic lab=BAND3}
N 3080 -60 3080 -30 {}
N 3080 -30 3080 0 {}
N 3280 -230 3380 -230 {lab=S2}
C {devices/lab_wire.sym} 1840 -230 0 0 {name=l20 sig_type=std_logic lab=S2}
T {stage 3} 3380 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -300 0 0 {name=MP3 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3420 -400 3420 -330 {}
N 3420 -330 3420 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -160 0 0 {name=MN3 L=0.3 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3420 -160 3420 -130 {}
N 3420 -130 3420 0 {}
T {as stage 1} 3445 -275 0 0 0.15 0.15 {}
T {as stage 1} 3445 -135 0 0 0.15 0.15 {}
N 3380 -300 3380 -230 {lab=S2}
N 3380 -230 3380 -160 {lab=S2}
N 3420 -270 3420 -230 {lab=OSC}
N 3420 -230 3420 -190 {lab=OSC}
N 3420 -230 3640 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 -160 0 0 {name=C30 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3640 -230 3640 -190 {lab=OSC}
N 3640 -230 3840 -230 {lab=OSC}
N 3840 -230 3840 -190 {lab=OSC}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3840 -160 0 1 {name=R30 L=136 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 3860 -160 3860 0 {lab=VSS}
N 3840 -130 3840 -110 {lab=C30}
N 3640 -110 3840 -110 {lab=C30}
N 3640 -130 3640 -110 {lab=C30}
N 3640 -110 3640 -90 {lab=C30}
C {devices/lab_wire.sym} 3640 -110 0 0 {name=l21 sig_type=std_logic lab=C30}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -60 0 0 {name=MS30 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -60 0 0 {name=l22 sig_type=std_logic lab=BAND0}
N 3640 -60 3640 -30 {}
N 3640 -30 3640 0 {}
N 3840 -230 4020 -230 {lab=OSC}
T {bank as stage 1} 3645 -320 0 0 0.15 0.15 {}
T {holds as stage 1} 3850 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 -160 0 0 {name=C31 W=3 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4020 -230 4020 -190 {lab=OSC}
N 4020 -230 4220 -230 {lab=OSC}
N 4220 -230 4220 -190 {lab=OSC}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4220 -160 0 1 {name=R31 L=68 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 4240 -160 4240 0 {lab=VSS}
N 4220 -130 4220 -110 {lab=C31}
N 4020 -110 4220 -110 {lab=C31}
N 4020 -130 4020 -110 {lab=C31}
N 4020 -110 4020 -90 {lab=C31}
C {devices/lab_wire.sym} 4020 -110 0 0 {name=l23 sig_type=std_logic lab=C31}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -60 0 0 {name=MS31 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l24 sig_type=std_logic lab=BAND1}
N 4020 -60 4020 -30 {}
N 4020 -30 4020 0 {}
N 4220 -230 4400 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -160 0 0 {name=C32 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4400 -230 4400 -190 {lab=OSC}
N 4400 -230 4600 -230 {lab=OSC}
N 4600 -230 4600 -190 {lab=OSC}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4600 -160 0 1 {name=R32 L=34 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 4620 -160 4620 0 {lab=VSS}
N 4600 -130 4600 -110 {lab=C32}
N 4400 -110 4600 -110 {lab=C32}
N 4400 -130 4400 -110 {lab=C32}
N 4400 -110 4400 -90 {lab=C32}
C {devices/lab_wire.sym} 4400 -110 0 0 {name=l25 sig_type=std_logic lab=C32}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -60 0 0 {name=MS32 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4360 -60 0 0 {name=l26 sig_type=std_logic lab=BAND2}
N 4400 -60 4400 -30 {}
N 4400 -30 4400 0 {}
N 4600 -230 4780 -230 {lab=OSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4780 -160 0 0 {name=C33 W=6 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4780 -230 4780 -190 {lab=OSC}
N 4780 -230 4980 -230 {lab=OSC}
N 4980 -230 4980 -190 {lab=OSC}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4980 -160 0 1 {name=R33 L=17 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 5000 -160 5000 0 {lab=VSS}
N 4980 -130 4980 -110 {lab=C33}
N 4780 -110 4980 -110 {lab=C33}
N 4780 -130 4780 -110 {lab=C33}
N 4780 -110 4780 -90 {lab=C33}
C {devices/lab_wire.sym} 4780 -110 0 0 {name=l27 sig_type=std_logic lab=C33}
C {sky130_fd_pr/nfet_01v8.sym} 4760 -60 0 0 {name=MS33 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -60 0 0 {name=l28 sig_type=std_logic lab=BAND3}
N 4780 -60 4780 -30 {}
N 4780 -30 4780 0 {}
N 4980 -230 4940 -230 {lab=OSC}
N 4940 -230 4940 -480 {lab=OSC}
N 4940 -480 -200 -480 {lab=OSC}
N -200 -480 -200 -230 {lab=OSC}
N -200 -230 -20 -230 {lab=OSC}
N 4940 -230 5020 -230 {lab=OSC}
C {devices/lab_pin.sym} 5020 -230 0 1 {name=l29 sig_type=std_logic lab=OSC}
