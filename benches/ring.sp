Sevtile ring bench: LDO, ring and clock buffer at one band code and filter voltage
.include ../spice/divider.spice
.param vctrl=0.9
.param band=0
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}

* step and length follow the expected frequency, fastest at high vctrl and low band
.param fast={3.2e9*((vctrl - 0.3)/1.05)**2/(1 + 0.12*band)}
.param tmax={1/(60*fast)}
.param tstop={min(50n + 70/fast, 800n)}

xldo vctrl en ib vreg vdd 0 ldo
xring vreg band0 band1 band2 band3 osc 0 ring
xbuf osc clk clkdiv vdd 0 clkbuf

* tile clock tree and the divider at N = 8
xcload clk 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdivider clkdiv 0 0 0 fbpfd fb vdd 0 divider
cfb fb 0 20f

* wire loads as in the analog top
cw_vreg vreg 0 10f
cw_osc osc 0 3f
cw_clkdiv clkdiv 0 5f
cfbpfd fbpfd 0 5f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 {vctrl}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

xbias en ibpump ib ibhi iblo vdd 0 bias
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiode ibhi ibhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiode iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* the ring would sit at its metastable point, so one stage starts low
.ic v(xring.s1)=0

.option method=trap
.tran {tmax} {tstop} 0 {tmax}

* ten clock periods once the LDO and ring have settled
.meas tran start when v(clk)={vdd/2} rise=1 td={0.45*tstop}
.meas tran stop when v(clk)={vdd/2} rise=11 td={0.45*tstop}
.meas tran freq_mhz param='10/(stop - start)/1e6'
.meas tran vreg_v avg v(vreg) from={0.45*tstop} to={tstop}
.meas tran supply avg i(vdd) from={0.45*tstop} to={tstop}
.meas tran power_mw param='-supply*vdd*1e3'
.end
