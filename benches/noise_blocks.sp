Sevtile block noise at the locked point: pump, filter, bias and window into VCTRL, LDO on VREG
.include ../spice/window.spice
.param vctrl=0.9
.param conducting=0
.param lload=10

xbias en ibpump ibldo ibhi iblo ibpfd vdd 0 bias
xpump up upb dn dnb vctrl ibpump vdd 0 pump
xfilter vctrl 0 vmid vdd 0 filter
xwindow vctrl ibhi iblo hi lo vmid vdd 0 window
xldo vctrl en ibldo vreg vdd 0 ldo

* kit resistor drawing the ring's mean current
xload vreg 0 0 sky130_fd_pr__res_high_po_0p35 L={lload}

* wire loads as in the analog top
cw_vmid vmid 0 10f
cw_vreg vreg 0 10f
cw_ibpump ibpump 0 8f
cw_ibldo ibldo 0 8f
cw_ibhi ibhi 0 8f
cw_iblo iblo 0 8f

* VCTRL held at the lock point, so v(sense) is the noise current into it in A/rtHz
vhold vctrl 0 {vctrl}
hsense sense 0 vhold 1

* both branches conduct during the reset pulse at lock
vup up 0 {conducting*vdd}
vupb upb 0 {(1 - conducting)*vdd}
vdn dn 0 {conducting*vdd}
vdnb dnb 0 {(1 - conducting)*vdd}

vdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
.end
