Sevtile LDO bench: V_OS, its supply gain and the closed-loop pole from VCTRL to VREG at VMID
.param vmid={vdd/2}

xldo vctrl en ib vreg vdd 0 ldo
xbias en ibpump ib ibhi iblo ibpfd vdd 0 bias
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiode ibhi ibhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiode iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiode ibpfd ibpfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* kit resistor drawing the ring's mean current near 937.5 MHz (about 1.2 mA at 1.2 V)
xload vreg 0 0 sky130_fd_pr__res_high_po_0p35 L=0.8
cw_vreg vreg 0 10f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 dc {vmid} ac 1

.control
op
let vos_v = v(vreg) - v(vctrl)
print vos_v

* supply gain of V_OS over +-50 mV
let supply = v(vdd)
let raised = supply + 0.05
let lowered = supply - 0.05
set supply = $&supply
set raised = $&raised
set lowered = $&lowered
alter vdd dc=$raised
op
set high = $&v(vreg)
alter vdd dc=$lowered
op
let vos_supply_gain = ($high - v(vreg))/0.1
print vos_supply_gain
alter vdd dc=$supply

ac dec 40 100k 10g
meas ac gain_db find vdb(vreg) at=100k
let corner = gain_db - 3
meas ac ldo_pole_hz when vdb(vreg)=corner fall=1
meas ac peak max vdb(vreg)
let peak_db = peak - gain_db
print peak_db
.endc
.end
