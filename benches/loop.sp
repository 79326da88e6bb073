sevtile closed loop on transistors, N = 15, started from the preset band and voltages
.include ../spice/divider.spice
.include ../spice/window.spice
.include ../spice/sevtile.spice
.param band0=0 band1=0 band2=0 band3=0 p0=1 p1=1 p2=1
.param vinit=0.9 vc1=0.9 vreg=0.9 tref=2n ten=60n tstop=2.5u tmax=20p

vdd vdd 0 {vdd}
vss vss 0 0

* reference through 50 ohm with 100 ps edges from 10 to 90 %
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 125p 125p 7.875n 16n)
rref refsrc ref 50

* controls from kit buffers
ven en_in 0 {vdd}
vpreset preset_in 0 0
vpfden pfden_in 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vb0 b0_in 0 {band0*vdd}
vb1 b1_in 0 {band1*vdd}
vb2 b2_in 0 {band2*vdd}
vb3 b3_in 0 {band3*vdd}
vp0 p0_in 0 {p0*vdd}
vp1 p1_in 0 {p1*vdd}
vp2 p2_in 0 {p2*vdd}
xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xpreset preset_in vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xpfden pfden_in vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_2
xb0 b0_in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1_in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2_in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xb3 b3_in vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xp0 p0_in vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xp1 p1_in vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xp2 p2_in vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2

xdut ref en pfd_en preset band0 band1 band2 band3 p0 p1 p2 clk fb hi lo phe vdd vss sevtile

* tile clock tree and logic loads
xcload clk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cfb fb vss 20f
chi hi vss 5f
clo lo vss 5f
cphe phe vss 5f

* the pump's output current, by ngspice's own probe on its OUT pin
.probe i(xdut.xpump,5)

.ic v(xdut.vctrl)={vinit} v(xdut.xfilter.nc)={vc1} v(xdut.vreg)={vreg}
.option method=trap klu
.tran 10p {tstop} 0 {tmax}

.control
save v(ref) v(xdut.fbpfd) v(xdut.vctrl) v(xdut.vreg) i(vdd) v(vdd) v(xdut.up) v(xdut.dn) xdut.xpump:out#branch
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(xdut.fbpfd) v(xdut.vctrl) v(xdut.vreg) i(vdd) v(vdd) v(xdut.up) v(xdut.dn)
+ xdut.xpump:out#branch
rusage all
quit
.endc
