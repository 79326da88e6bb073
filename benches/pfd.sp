sevtile pfd testbench
.include ../spice/divider.spice
.param ref_lead_delay=1n ref_align_delay=1n stop_time=60n
vdd vdd 0 {vdd}
ven pfd_en 0 pwl(0 0 3n 0 3.1n {vdd})
vp vdd_p 0 {vdd}

* divider clock through kit inverters, n = 15
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/937.5e6-40p} {1/937.5e6})
rclk clk_src clk_in 50
xclk1 clk_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clkdiv sky130_fd_sc_hd__inv_2
xdiv_lead clkdiv vdd_p vdd_p vdd_p fb_lead fb_logic_lead vdd 0 divider
xdiv_align clkdiv vdd_p vdd_p vdd_p fb_align fb_logic_align vdd 0 divider
cfb_lead fb_logic_lead 0 20f
cfb_align fb_logic_align 0 20f

* reference, 100 ps 10-90 % edges through 50 ohm
vref_lead ref_lead_src 0 pulse(0 {vdd} {ref_lead_delay} 125p 125p 7.875n 16n)
rref_lead ref_lead_src ref_lead 50
vref_align ref_align_src 0 pulse(0 {vdd} {ref_align_delay} 125p 125p 7.875n 16n)
rref_align ref_align_src ref_align 50

* pfds, pump switch gates as 10 fF each
xpfd_lead ref_lead fb_lead pfd_en up_lead upb_lead dn_lead dnb_lead vdd 0 pfd
xpfd_align ref_align fb_align pfd_en up_align upb_align dn_align dnb_align vdd 0 pfd
cup_lead up_lead 0 10f
cupb_lead upb_lead 0 10f
cdn_lead dn_lead 0 10f
cdnb_lead dnb_lead 0 10f
cup_align up_align 0 10f
cupb_align upb_align 0 10f
cdn_align dn_align 0 10f
cdnb_align dnb_align 0 10f

.option method=trap
.tran 2p {stop_time}
.control
run

* second pass with the reference placed 3 ns ahead of fb and exactly on fb
meas tran fb_first when v(fb_lead)={vdd/2} rise=2
let lead_delay = fb_first - 3e-9 - 62.5e-12
let align_delay = fb_first - 62.5e-12
let stop = fb_first + 40e-9
alterparam ref_lead_delay = $&lead_delay
alterparam ref_align_delay = $&align_delay
alterparam stop_time = $&stop
let window = fb_first + 8e-9
set window_time = $&window
reset
run

meas tran ref_edge when v(ref_lead)={vdd/2} rise=1 td=$window_time
meas tran fb_edge when v(fb_lead)={vdd/2} rise=1 td=$window_time
meas tran up_edge when v(up_lead)={vdd/2} rise=1 td=$window_time
meas tran dn_edge when v(dn_lead)={vdd/2} rise=1 td=$window_time
let skew_ps = ((up_edge - ref_edge) - (dn_edge - fb_edge)) * 1e12
meas tran upb_edge when v(upb_lead)={vdd/2} fall=1 td=$window_time
meas tran dnb_edge when v(dnb_lead)={vdd/2} fall=1 td=$window_time
let up_upb_ps = (upb_edge - up_edge) * 1e12
let dn_dnb_ps = (dnb_edge - dn_edge) * 1e12
meas tran ref_low when v(ref_lead)={0.1*vdd} rise=1 td=$window_time
meas tran ref_high when v(ref_lead)={0.9*vdd} rise=1 td=$window_time
meas tran fb_low when v(fb_lead)={0.1*vdd} rise=1 td=$window_time
meas tran fb_high when v(fb_lead)={0.9*vdd} rise=1 td=$window_time
let edge_ref_ps = (ref_high - ref_low) * 1e12
let edge_fb_ps = (fb_high - fb_low) * 1e12

* dead-zone pulse with coincident edges
meas tran ref_align_edge when v(ref_align)={vdd/2} rise=1 td=$window_time
meas tran fb_align_edge when v(fb_align)={vdd/2} rise=1 td=$window_time
meas tran up_rise when v(up_align)={vdd/2} rise=1 td=$window_time
meas tran up_fall when v(up_align)={vdd/2} fall=1 td=$window_time
meas tran dn_rise when v(dn_align)={vdd/2} rise=1 td=$window_time
meas tran dn_fall when v(dn_align)={vdd/2} fall=1 td=$window_time
let align_error_ps = (ref_align_edge - fb_align_edge) * 1e12
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let tau_reset_ns = up_width * 1e9
if dn_width > up_width
  let tau_reset_ns = dn_width * 1e9
end

echo "skew_ps = $&skew_ps"
echo "tau_reset_ns = $&tau_reset_ns"
echo "edge_ref_ps = $&edge_ref_ps"
echo "edge_fb_ps = $&edge_fb_ps"
echo "up_upb_ps = $&up_upb_ps"
echo "dn_dnb_ps = $&dn_dnb_ps"
echo "align_error_ps = $&align_error_ps"
.endc
.end
