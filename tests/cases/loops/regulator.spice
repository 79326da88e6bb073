* a regulator cut down to its break: an amplifier driving two gates on gp, with the gates' own resistor
.subckt amp sense gp vdd vss
xm1 a sense vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2
xm2 gp a vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=6
xc1 a gp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends

.subckt pump out vdd vss
x1 cmp gp vdd vss amp
xm12 up1 gp cmp vdd sky130_fd_pr__pfet_01v8 l=0.5
+ w=48 nf=12
XM13 UP2 GP CMP VDD sky130_fd_pr__pfet_01v8 l=0.5 w=48 nf=12
xr1 gp z vss sky130_fd_pr__res_high_po_0p35 l=2
c1 gp vss 1f
xm14 out vss up1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
.ends
