sevtile pfd testbench
.include ../spice/divider.spice
.param ref_clean=100n ref_lead=110n ref_align=120n ref_fourth=130n ref_width=4n
.param stop_time=32n max_step=5p en_time=3n
vdd vdd 0 {vdd}
ven pfd_en 0 pwl(0 0 {en_time} 0 {en_time+100p} {vdd})
vp vdd_p 0 {vdd}

* divider clock through kit inverters, n = 15
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/937.5e6-40p} {1/937.5e6})
rclk clk_src clk_in 50
xclk1 clk_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clkdiv sky130_fd_sc_hd__inv_2
xdiv clkdiv vdd_p vdd_p vdd_p fb fb_logic vdd 0 divider
cfb fb_logic 0 20f
* the analog top's wire from the divider to the pfd
cwire_fb fb 0 5f

* reference, 100 ps 10-90 % edges through 50 ohm, up to four pulses
vref ref_src 0 pwl(0 0 {ref_clean} 0 {ref_clean+125p} {vdd} {ref_clean+ref_width} {vdd} {ref_clean+ref_width+125p} 0
+ {ref_lead} 0 {ref_lead+125p} {vdd} {ref_lead+ref_width} {vdd} {ref_lead+ref_width+125p} 0
+ {ref_align} 0 {ref_align+125p} {vdd} {ref_align+ref_width} {vdd} {ref_align+ref_width+125p} 0
+ {ref_fourth} 0 {ref_fourth+125p} {vdd} {ref_fourth+ref_width} {vdd} {ref_fourth+ref_width+125p} 0)
rref ref_src ref 50

* the pump as load, its output at mid window, and the logic's input on the flag
xpfd ref fb pfd_en ibpfd up upb dn dnb phe vdd 0 pfd
xbias vdd ib vdd vdd vdd ibpfd vdd 0 bias
xpump up upb dn dnb out ib vdd 0 pump
vout out 0 0.9
cphe phe 0 5f

.option method=trap klu
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(phe) v(vdd)

* the measured pass holds the step at 2 ps because 20 ps steps misread the skew by 3.5 ps at tt
.tran 1p {stop_time} 0 {max_step}

* the first pass finds the divider's edges at a coarse step, the second places the reference on them
* the divider's first period after start-up is short, so the steady period starts at its second edge
.control
run
meas tran fb_zero when v(fb)={vdd/2} rise=1
meas tran fb_first when v(fb)={vdd/2} rise=2
meas tran fb_second when v(fb)={vdd/2} rise=3
let period = fb_second - fb_first
let clean = fb_first + 5e-9 - 62.5e-12
let lead = fb_second - 3e-9 - 62.5e-12
let align = fb_second + period - 62.5e-12
let stop = fb_second + period + 2.5e-9
let window = fb_second - 4e-9
let align_window = fb_second + 0.5*period
let align_flag = fb_second + period + 2.4e-9
let fourth = stop + 20e-9
set align_flag = $&align_flag
let fb_start = fb_zero - 2e-9
let read_zero = fb_zero + 3e-9
let read_one = fb_first + 3e-9
let stop_flag = fb_first + 3.1e-9
let far_1 = fb_first + 10e-9
let far_2 = fb_first + 20e-9
set fb_zero = $&fb_zero
set fb_one = $&fb_first
set fb_start = $&fb_start
set read_zero = $&read_zero
set read_one = $&read_one
set stop_flag = $&stop_flag
set far_1 = $&far_1
set far_2 = $&far_2
alterparam ref_clean = $&clean
alterparam ref_lead = $&lead
alterparam ref_align = $&align
alterparam ref_fourth = $&fourth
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

* the flag after the coincident edges, which must be low
meas tran phe_align find v(phe) at=$align_flag
let half = v(vdd)[0] / 2
set half = $&half
set errors = 0
if phe_align > $half
  set errors = 1
end

echo "skew_ps = $&skew_ps"
echo "tau_reset_ns = $&tau_reset_ns"
echo "width_skew_ps = $&width_skew_ps"
echo "edge_ref_ps = $&edge_ref_ps"
echo "edge_fb_ps = $&edge_fb_ps"
echo "up_upb_ps = $&up_upb_ps"
echo "dn_dnb_ps = $&dn_dnb_ps"
echo "align_error_ps = $&align_error_ps"

* the flag runs use the divider's first two edges, with the pfd enabled 2 ns before the first, and read the flag
* 3 ns after each feedback edge, once both samplers have been clocked
* each run holds two cases, the reference ahead of the first edge by one lead and behind the second by another
set lead_low = 0.05e-9
set lead_high = 0.45e-9
set lag_low = 0.05e-9
set lag_high = 0.45e-9
set runs = 0
alterparam en_time = $fb_start
alterparam ref_align = $far_1
alterparam ref_fourth = $far_2
alterparam stop_time = $stop_flag
alterparam max_step = 10p

* checks: 30 ps and 0.5 ns each way
foreach lead 30e-12 0.5e-9
  let edge_1 = $fb_zero - $lead - 62.5e-12
  let edge_2 = $fb_one + $lead - 62.5e-12
  alterparam ref_clean = $&edge_1
  alterparam ref_lead = $&edge_2
  reset
  run
  meas tran phe_ahead find v(phe) at=$read_zero
  meas tran phe_behind find v(phe) at=$read_one
  let errors = $errors
  if $lead < 0.1e-9
    if phe_ahead > $half
      let errors = errors + 1
    end
    if phe_behind > $half
      let errors = errors + 1
    end
  else
    if phe_ahead < $half
      let errors = errors + 1
    end
    if phe_behind < $half
      let errors = errors + 1
    end
  end
  set errors = $&errors
end
let phe_errors = $errors
echo "phe_errors = $&phe_errors"

* window by bisection, six runs over 0.05 to 0.45 ns for 6.25 ps
repeat 6
  let lead_try = ($lead_low + $lead_high) / 2
  let lag_try = ($lag_low + $lag_high) / 2
  let edge_1 = $fb_zero - lead_try - 62.5e-12
  let edge_2 = $fb_one + lag_try - 62.5e-12
  set lead_try = $&lead_try
  set lag_try = $&lag_try
  alterparam ref_clean = $&edge_1
  alterparam ref_lead = $&edge_2
  reset
  run
  meas tran phe_ahead find v(phe) at=$read_zero
  meas tran phe_behind find v(phe) at=$read_one
  if phe_ahead > $half
    set lead_high = $lead_try
  else
    set lead_low = $lead_try
  end
  if phe_behind > $half
    set lag_high = $lag_try
  else
    set lag_low = $lag_try
  end
  let runs = $runs + 1
  set runs = $&runs
end
let phe_window_up_ns = $lead_high * 1e9
let phe_window_dn_ns = $lag_high * 1e9
let phe_window_ns = phe_window_up_ns
if phe_window_dn_ns > phe_window_up_ns
  let phe_window_ns = phe_window_dn_ns
end
let phe_window_step_ps = ($lead_high - $lead_low) * 1e12
let phe_bisection_runs = $runs
echo "phe_window_ns = $&phe_window_ns"
echo "phe_window_up_ns = $&phe_window_up_ns"
echo "phe_window_dn_ns = $&phe_window_dn_ns"
echo "phe_window_step_ps = $&phe_window_step_ps"
echo "phe_bisection_runs = $&phe_bisection_runs"
.endc
.end
