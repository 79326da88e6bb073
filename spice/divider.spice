.subckt divider CLKDIV P0 P1 P2 FBPFD FB VDD VSS
xcell0 CLKDIV mod1_b P0 mod0_b out0 VDD VSS div23
xcell1 out0 mod2_b P1 mod1_b out1 VDD VSS div23
xcell2 out1 VSS P2 mod2_b out2 VDD VSS div23

* the modulus chain runs active low, so one inverter restores the pulse for both feeds
xmod0n mod0 mod0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmod0p mod0 mod0_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* pfd feed
* first stage as the logic feed's, so mod0 carries no extra load
* pull-up sized for a 107 ps edge (10-90 %) at the pfd pin at ss, 1.71 v, -40 c, the slowest case, against the reference's
* 100 ps. the other corners get faster edges (74 to 104 ps) and at most 1.2 ps of skew
xpfd1n fbpfd_b mod0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfd1p fbpfd_b mod0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfd2n FBPFD fbpfd_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfd2p FBPFD fbpfd_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* logic feed
xfb1n fb_b mod0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1p fb_b mod0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2n FB fb_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2p FB fb_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwire_out0 out0 VSS 3f
cwire_out1 out1 VSS 3f
cwire_out2 out2 VSS 1f
cwire_mod0 mod0_b VSS 3f
cwire_mod1 mod1_b VSS 2f
cwire_mod2 mod2_b VSS 2f
cwire_fbpfd FBPFD VSS 3f
cwire_fb FB VSS 3f
.ends
