Sevtile ring device noise: each ring node held at a bias point of the cycle, short-circuit noise current read through a transresistance
.param vreg=1.2
.param band=0
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}

vreg vreg 0 dc {vreg} ac 1
xring vreg band0 band1 band2 band3 osc 0 ring
xbuf osc clk clkdiv vdd 0 clkbuf
xcload clk 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_clkdiv clkdiv 0 5f

* held nodes; a current-controlled source is noiseless, so v(sense_n) is the node's noise current in A/rtHz
vnode1 xring.s1 0 0
vnode2 xring.s2 0 0
vnode3 osc 0 0
hsense1 sense1 0 vnode1 1
hsense2 sense2 0 vnode2 1
hsense3 sense3 0 vnode3 1

vdd vdd 0 {vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
.end
