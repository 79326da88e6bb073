sevtile closed loop on transistors, N = 15, with a supply source for each block
.include ../spice/divider.spice
.include ../spice/window.spice
.param band0=0 band1=0 band2=0 band3=0 p0=1 p1=1 p2=1
.param vinit=0.9 vc1=0.9 vreg=0.9 tref=2n ten=60n tstop=2.5u tmax=20p

* the analog top of spice/sevtile.spice, each block's VDD pin on its own net
.subckt sevtile_supplies REF EN PFD_EN PRESET BAND0 BAND1 BAND2 BAND3 P0 P1 P2 CLK FB HI LO
+ PHE VDD_BIAS VDD_PFD VDD_PUMP VDD_FILTER VDD_WINDOW VDD_LDO VDD_CLKBUF VDD_DIVIDER VSS
xbias EN IBPUMP IBLDO IBHI IBLO IBPFD VDD_BIAS VSS bias
xpfd REF FBPFD PFD_EN IBPFD UP UPB DN DNB PHE VDD_PFD VSS pfd
xpump UP UPB DN DNB VCTRL IBPUMP VDD_PUMP VSS pump
xfilter VCTRL PRESET VMID VDD_FILTER VSS filter
xwindow VCTRL IBHI IBLO HI LO VMID VDD_WINDOW VSS window
xldo VCTRL EN IBLDO VREG VDD_LDO VSS ldo
xring VREG BAND0 BAND1 BAND2 BAND3 OSC VSS ring
xclkbuf OSC CLK CLKDIV VDD_CLKBUF VSS clkbuf
xdivider CLKDIV P0 P1 P2 FBPFD FB VDD_DIVIDER VSS divider

* estimated wire loads, 0.15 fF/um of minimum metal
cw_up UP VSS 3f
cw_upb UPB VSS 3f
cw_dn DN VSS 3f
cw_dnb DNB VSS 3f
cw_vctrl VCTRL VSS 15f
cw_vmid VMID VSS 10f
cw_vreg VREG VSS 10f
cw_osc OSC VSS 3f
cw_clkdiv CLKDIV VSS 5f
cw_fbpfd FBPFD VSS 5f
cw_ibpump IBPUMP VSS 8f
cw_ibldo IBLDO VSS 8f
cw_ibhi IBHI VSS 8f
cw_iblo IBLO VSS 8f
cw_ibpfd IBPFD VSS 8f
cw_phe PHE VSS 3f
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* block supplies
vdd_bias vdd_bias 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_filter vdd_filter 0 {vdd}
vdd_window vdd_window 0 {vdd}
vdd_ldo vdd_ldo 0 {vdd}
vdd_clkbuf vdd_clkbuf 0 {vdd}
vdd_divider vdd_divider 0 {vdd}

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

xdut ref en pfd_en preset band0 band1 band2 band3 p0 p1 p2 clk fb hi lo phe
+ vdd_bias vdd_pfd vdd_pump vdd_filter vdd_window vdd_ldo vdd_clkbuf vdd_divider vss sevtile_supplies

* tile clock tree and logic loads
xcload clk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cfb fb vss 20f
chi hi vss 5f
clo lo vss 5f
cphe phe vss 5f

.ic v(xdut.vctrl)={vinit} v(xdut.xfilter.nc)={vc1} v(xdut.vreg)={vreg}
.option method=trap klu
.tran 10p {tstop} 0 {tmax}

.control
save v(ref) v(xdut.fbpfd) v(xdut.vctrl) i(vdd) v(vdd)
+ i(vdd_bias) i(vdd_pfd) i(vdd_pump) i(vdd_filter) i(vdd_window) i(vdd_ldo) i(vdd_clkbuf) i(vdd_divider)
+ v(vdd_bias) v(vdd_pfd) v(vdd_pump) v(vdd_filter) v(vdd_window) v(vdd_ldo) v(vdd_clkbuf) v(vdd_divider)
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(ref) v(xdut.fbpfd) v(xdut.vctrl) i(vdd) v(vdd)
+ i(vdd_bias) i(vdd_pfd) i(vdd_pump) i(vdd_filter) i(vdd_window) i(vdd_ldo) i(vdd_clkbuf) i(vdd_divider)
+ v(vdd_bias) v(vdd_pfd) v(vdd_pump) v(vdd_filter) v(vdd_window) v(vdd_ldo) v(vdd_clkbuf) v(vdd_divider)
rusage all
quit
.endc
