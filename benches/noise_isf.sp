Sevtile ring impulse sensitivity: charge kicks into the ring nodes, supply held at the locked VREG
.include ../spice/divider.spice
.param vreg=1.2
.param band=0
.param kick=1
.param tstep=10p
.param tstop=100n
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}

* the supply is held so that the kicks measure the ring alone, since the ldo line counts VREG
vreg vreg 0 {vreg}
xring vreg band0 band1 band2 band3 osc 0 ring
xbuf osc clk clkdiv vdd 0 clkbuf

* tile clock tree and the divider
xcload clk 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdivider clkdiv 0 0 0 fbpfd fb vdd 0 divider
cfb fb 0 20f

* wire loads as in the analog top
cw_vreg vreg 0 10f
cw_osc osc 0 3f
cw_clkdiv clkdiv 0 5f
cfbpfd fbpfd 0 5f

vdd vdd 0 {vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* the ring would sit at its metastable point, so one stage starts low
.ic v(xring.s1)=0
.option method=trap klu
.end
