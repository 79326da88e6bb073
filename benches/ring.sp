Sevtile ring bench: LDO, ring, clock buffer and divider, swept by the control block that sevtile.ring appends
.include ../spice/divider.spice

xldo vctrl en ib vreg vdd 0 ldo
xring vreg band0 band1 band2 band3 osc 0 ring
xbuf osc clk clkdiv vdd 0 clkbuf

* tile clock tree and the divider
xcload clk 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdivider clkdiv p0 p1 p2 fbpfd fb vdd 0 divider
cfb fb 0 20f

* wire loads as in the analog top
cw_vreg vreg 0 10f
cw_osc osc 0 3f
cw_clkdiv clkdiv 0 5f
cfbpfd fbpfd 0 5f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 0.9
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0

xbias en ibpump ib ibhi iblo ibpfd vdd 0 bias
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiode ibhi ibhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiode iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiode ibpfd ibpfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* the ring would sit at its metastable point, so a 200 fC kick starts it, enough to swing a stage of band 15 (an .ic would hold the node through a control-block run)
ikick xring.s1 0 pwl(0 0 10p 1m 200p 1m 210p 0)
.option method=trap klu
