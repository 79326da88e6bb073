Sevtile loop-gain bench: the ring's mean supply current at a fixed VREG, swept by the control block that sevtile.loops appends
xring vreg band0 band1 band2 band3 osc 0 ring
xbuf osc clk clkdiv vdd 0 clkbuf
xcload clk 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_osc osc 0 3f
cw_clkdiv clkdiv 0 5f

vdd vdd 0 {vdd}
vring vreg 0 1.2
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

* a 200 fC kick starts the ring from its metastable point
ikick xring.s1 0 pwl(0 0 10p 1m 200p 1m 210p 0)
.option method=trap klu
