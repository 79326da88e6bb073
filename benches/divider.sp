sevtile divider testbench
.include ../spice/divider.spice
vdd vdd 0 {vdd}
vp0_n8 p0_n8 0 0
vp1_n8 p1_n8 0 0
vp2_n8 p2_n8 0 0
vp0_n15 p0_n15 0 {vdd}
vp1_n15 p1_n15 0 {vdd}
vp2_n15 p2_n15 0 {vdd}

* clocks through kit inverters, the fast one at 1.2 GHz
vclk_slow clk_slow_src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/937.5e6-40p} {1/937.5e6})
rclk_slow clk_slow_src clk_slow_in 50
xclk_slow1 clk_slow_in 0 0 vdd vdd clk_slow_b sky130_fd_sc_hd__inv_2
xclk_slow2 clk_slow_b 0 0 vdd vdd clk_slow sky130_fd_sc_hd__inv_2
vclk_fast clk_fast_src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/1.2e9-40p} {1/1.2e9})
rclk_fast clk_fast_src clk_fast_in 50
xclk_fast1 clk_fast_in 0 0 vdd vdd clk_fast_b sky130_fd_sc_hd__inv_2
xclk_fast2 clk_fast_b 0 0 vdd vdd clk_fast sky130_fd_sc_hd__inv_2

* dividers
xdiv_n8 clk_slow p0_n8 p1_n8 p2_n8 fbpfd_n8 fb_n8 vdd 0 divider
xdiv_n15 clk_slow p0_n15 p1_n15 p2_n15 fbpfd_n15 fb_n15 vdd 0 divider
xdiv_fast_n8 clk_fast p0_n8 p1_n8 p2_n8 fbpfd_fast_n8 fb_fast_n8 vdd 0 divider
xdiv_fast_n15 clk_fast p0_n15 p1_n15 p2_n15 fbpfd_fast_n15 fb_fast_n15 vdd 0 divider

* copy of the pfd input stage as the fbpfd load, because four whole pfds make this run ten times longer
.subckt pfd_input in vdd vss
xinput_n out_b in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xinput_p out_b in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinput_2 out_b vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends
xload_n8 fbpfd_n8 vdd 0 pfd_input
xload_n15 fbpfd_n15 vdd 0 pfd_input
xload_fast_n8 fbpfd_fast_n8 vdd 0 pfd_input
xload_fast_n15 fbpfd_fast_n15 vdd 0 pfd_input
cfb_n8 fb_n8 0 20f
cfb_n15 fb_n15 0 20f
cfb_fast_n8 fb_fast_n8 0 20f
cfb_fast_n15 fb_fast_n15 0 20f

.option method=trap
.tran 2p 100n
.control
run

* periods over four output cycles after start-up, in input periods
meas tran clk_slow_a when v(clk_slow)={vdd/2} rise=20
meas tran clk_slow_b when v(clk_slow)={vdd/2} rise=60
meas tran clk_fast_a when v(clk_fast)={vdd/2} rise=20
meas tran clk_fast_b when v(clk_fast)={vdd/2} rise=80
let t_slow = (clk_slow_b - clk_slow_a) / 40
let t_fast = (clk_fast_b - clk_fast_a) / 60
meas tran n8_a when v(fbpfd_n8)={vdd/2} rise=3
meas tran n8_b when v(fbpfd_n8)={vdd/2} rise=7
meas tran n15_a when v(fbpfd_n15)={vdd/2} rise=2
meas tran n15_b when v(fbpfd_n15)={vdd/2} rise=6
meas tran fast_n8_a when v(fbpfd_fast_n8)={vdd/2} rise=3
meas tran fast_n8_b when v(fbpfd_fast_n8)={vdd/2} rise=7
meas tran fast_n15_a when v(fbpfd_fast_n15)={vdd/2} rise=2
meas tran fast_n15_b when v(fbpfd_fast_n15)={vdd/2} rise=6
let ratio_n8 = (n8_b - n8_a) / 4 / t_slow
let ratio_n15 = (n15_b - n15_a) / 4 / t_slow
let ratio_fast_n8 = (fast_n8_b - fast_n8_a) / 4 / t_fast
let ratio_fast_n15 = (fast_n15_b - fast_n15_a) / 4 / t_fast

* fb at the logic pin and the pfd pin
meas tran fb_low10 when v(fbpfd_n15)={0.1*vdd} rise=3
meas tran fb_high90 when v(fbpfd_n15)={0.9*vdd} rise=3
let edge_fb_ps = (fb_high90 - fb_low10) * 1e12
meas tran fb_logic_high when v(fb_n15)={vdd/2} rise=3
meas tran fb_logic_low when v(fb_n15)={vdd/2} fall=1 td=$&fb_logic_high
let fb_width_ns = (fb_logic_low - fb_logic_high) * 1e9

echo "ratio_n8 = $&ratio_n8"
echo "ratio_n15 = $&ratio_n15"
echo "ratio_fast_n8 = $&ratio_fast_n8"
echo "ratio_fast_n15 = $&ratio_fast_n15"
echo "edge_fb_ps = $&edge_fb_ps"
echo "fb_width_ns = $&fb_width_ns"
.endc
.end
