sevtile pfd testbench
.include ../spice/divider.spice
.param ref_clean=100n ref_lead=100n ref_align=100n stop_time=45n max_step=5p
vdd vdd 0 {vdd}
ven pfd_en 0 pwl(0 0 3n 0 3.1n {vdd})
vp vdd_p 0 {vdd}

* divider clock through kit inverters, n = 15
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/937.5e6-40p} {1/937.5e6})
rclk clk_src clk_in 50
xclk1 clk_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clkdiv sky130_fd_sc_hd__inv_2
xdiv clkdiv vdd_p vdd_p vdd_p fb fb_logic vdd 0 divider
cfb fb_logic 0 20f

* reference, 100 ps 10-90 % edges through 50 ohm
vref ref_src 0 pwl(0 0 {ref_clean} 0 {ref_clean+125p} {vdd} {ref_clean+4n} {vdd} {ref_clean+4.125n} 0
+ {ref_lead} 0 {ref_lead+125p} {vdd} {ref_lead+4n} {vdd} {ref_lead+4.125n} 0
+ {ref_align} 0 {ref_align+125p} {vdd} {ref_align+4n} {vdd} {ref_align+4.125n} 0)
rref ref_src ref 50

* the pump as load, its output at mid window
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
xbias vdd ib vdd vdd vdd vdd 0 bias
xpump up upb dn dnb out ib vdd 0 pump
vout out 0 0.9

.option method=trap

* the measured pass holds the step at 2 ps because 20 ps steps misread the skew by 3.5 ps at tt
.tran 1p {stop_time} 0 {max_step}

* the first pass finds the divider's edges at a coarse step, the second places the reference on them
* the divider's first period after start-up is short, so the steady period starts at its second edge
.control
run
meas tran fb_first when v(fb)={vdd/2} rise=2
meas tran fb_second when v(fb)={vdd/2} rise=3
let period = fb_second - fb_first
let clean = fb_first + 5e-9 - 62.5e-12
let lead = fb_second - 3e-9 - 62.5e-12
let align = fb_second + period - 62.5e-12
let stop = fb_second + period + 1.5e-9
let window = fb_second - 4e-9
let align_window = fb_second + 0.5*period
alterparam ref_clean = $&clean
alterparam ref_lead = $&lead
alterparam ref_align = $&align
alterparam stop_time = $&stop
alterparam max_step = 2p
set window_time = $&window
set align_time = $&align_window
reset
run

* skew with the reference 3 ns ahead
meas tran ref_edge when v(ref)={vdd/2} rise=1 td=$window_time
meas tran fb_edge when v(fb)={vdd/2} rise=1 td=$window_time
meas tran up_edge when v(up)={vdd/2} rise=1 td=$window_time
meas tran dn_edge when v(dn)={vdd/2} rise=1 td=$window_time
meas tran upb_edge when v(upb)={vdd/2} fall=1 td=$window_time
meas tran dnb_edge when v(dnb)={vdd/2} fall=1 td=$window_time
let skew_ps = ((up_edge - ref_edge) - (dn_edge - fb_edge)) * 1e12
let up_upb_ps = (upb_edge - up_edge) * 1e12
let dn_dnb_ps = (dnb_edge - dn_edge) * 1e12
meas tran ref_low when v(ref)={0.1*vdd} rise=1 td=$window_time
meas tran ref_high when v(ref)={0.9*vdd} rise=1 td=$window_time
meas tran fb_low when v(fb)={0.1*vdd} rise=1 td=$window_time
meas tran fb_high when v(fb)={0.9*vdd} rise=1 td=$window_time
let edge_ref_ps = (ref_high - ref_low) * 1e12
let edge_fb_ps = (fb_high - fb_low) * 1e12

* reset pulse with the edges coincident
meas tran ref_align_edge when v(ref)={vdd/2} rise=1 td=$align_time
meas tran fb_align_edge when v(fb)={vdd/2} rise=1 td=$align_time
meas tran up_rise when v(up)={vdd/2} rise=1 td=$align_time
meas tran up_fall when v(up)={vdd/2} fall=1 td=$align_time
meas tran dn_rise when v(dn)={vdd/2} rise=1 td=$align_time
meas tran dn_fall when v(dn)={vdd/2} fall=1 td=$align_time
let align_error_ps = (ref_align_edge - fb_align_edge) * 1e12
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let tau_reset_ns = up_width * 1e9
if dn_width > up_width
  let tau_reset_ns = dn_width * 1e9
end
let width_skew_ps = (up_width - dn_width) * 1e12

echo "skew_ps = $&skew_ps"
echo "tau_reset_ns = $&tau_reset_ns"
echo "width_skew_ps = $&width_skew_ps"
echo "edge_ref_ps = $&edge_ref_ps"
echo "edge_fb_ps = $&edge_fb_ps"
echo "up_upb_ps = $&up_upb_ps"
echo "dn_dnb_ps = $&dn_dnb_ps"
echo "align_error_ps = $&align_error_ps"
.endc
.end
