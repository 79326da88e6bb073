Sevtile loop-gain bench: the window's upper threshold and VREG over VCTRL, which set the LDO's points and the ring's supply
.include ../spice/window.spice

xldo vctrl en ib vreg vdd 0 ldo
xbias en ibpump ib ibhi iblo ibpfd vdd 0 bias
xwindow vctrl ibhi iblo hi lo vmid vdd 0 window
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiode ibpfd ibpfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
chi hi 0 5f
clo lo 0 5f

* about the ring's mean current near the middle of the window
iload vreg 0 0.4m
cw_vreg vreg 0 10f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 0.9

.option klu
