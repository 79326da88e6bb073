Sevtile band drift: the ring at VMID from the LDO, its band changed by kit buffers and changed back 2 us later
.param vmid={vdd/2} band0=1 band1=1 band2=1 band3=0 next0=0 next1=0 next2=0 next3=1 tchange=1.1u tback=3.12u tstop=5.14u tmax=15p

xldo vctrl en ib vreg vdd 0 ldo
xring vreg band0 band1 band2 band3 osc 0 ring
xbuf osc clk clkdiv vdd 0 clkbuf

* tile clock tree and the divider's first cell as load
xcload clk 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cclkdiv clkdiv 0 8f

* wire loads as in the analog top
cw_vreg vreg 0 10f
cw_osc osc 0 3f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 {vmid}

* band bits from kit buffers, each moving at tchange and back at tback with 100 ps edges
vb0 b0_in 0 pwl(0 {band0*vdd} {tchange} {band0*vdd} {tchange+100p} {next0*vdd} {tback} {next0*vdd} {tback+100p} {band0*vdd})
vb1 b1_in 0 pwl(0 {band1*vdd} {tchange} {band1*vdd} {tchange+100p} {next1*vdd} {tback} {next1*vdd} {tback+100p} {band1*vdd})
vb2 b2_in 0 pwl(0 {band2*vdd} {tchange} {band2*vdd} {tchange+100p} {next2*vdd} {tback} {next2*vdd} {tback+100p} {band2*vdd})
vb3 b3_in 0 pwl(0 {band3*vdd} {tchange} {band3*vdd} {tchange+100p} {next3*vdd} {tback} {next3*vdd} {tback+100p} {band3*vdd})
xb0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xb3 b3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2

xbias en ibpump ib ibhi iblo ibpfd vdd 0 bias
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiode ibhi ibhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiode iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiode ibpfd ibpfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* a 200 fC kick starts the ring from its metastable point
ikick xring.s1 0 pwl(0 0 10p 1m 200p 1m 210p 0)

.option method=trap klu
.tran 5p {tstop} 0 {tmax}

.control
save v(clk) v(vreg) v(xring.c10) v(xring.c11) v(xring.c12) v(xring.c13) v(xring.c20) v(xring.c21) v(xring.c22) v(xring.c23) v(xring.c30) v(xring.c31) v(xring.c32) v(xring.c33)
run
set wr_singlescale
set wr_vecnames
wrdata drift.txt v(clk) v(vreg) v(xring.c10) v(xring.c11) v(xring.c12) v(xring.c13) v(xring.c20) v(xring.c21) v(xring.c22) v(xring.c23) v(xring.c30) v(xring.c31) v(xring.c32) v(xring.c33)
rusage all
quit
.endc
