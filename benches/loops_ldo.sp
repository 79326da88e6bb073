Sevtile loop-gain bench: the LDO with the ring's measured load, its offset reference and the bias loops, swept by the control block that sevtile.loops appends

xldo vctrl en ib vreg vdd 0 ldo
xbias en ibpump ib ibhi iblo ibpfd vdd 0 bias
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiode ibhi ibhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiode iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiode ibpfd ibpfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* the ring as its mean current and conductance at the operating point, or as an ideal sink of that current
iload vreg 0 0.4m
gload vreg 0 vreg 0 0
cw_vreg vreg 0 10f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 0.9

* the sessions that write the compared operating points tighten these further
.option reltol=1e-7 abstol=1e-15 vntol=1e-11 klu
