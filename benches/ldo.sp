Sevtile LDO bench: V_OS, its supply gain and the closed-loop pole from VCTRL to VREG at VMID, with the ring's load and with an ideal sink
.param vmid={vdd/2}

* the ring at VMID draws about 0.4 mA and has about 1 mS of dI/dVREG (schematic ring, tt 27 C), which a kit
* resistor of about 1 kohm to a level 0.4 V under the expected VREG reproduces
.param iring=0.4m
.param vring={vmid + 0.315 - 0.4}

* the ring's load
xldo vctrl en ib vreg vdd 0 ldo
xbias en ibpump ib ibhi iblo ibpfd vdd 0 bias
xpumpdiode ibpump ibpump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiode ibhi ibhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiode iblo iblo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiode ibpfd ibpfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload vreg ring 0 sky130_fd_pr__res_high_po_0p69 L=1
vring ring 0 {vring}
cw_vreg vreg 0 10f

* the same current from an ideal sink, as before the ring starts
xldos vctrl en ibs vregs vdd 0 ldo
xbiass en ibpumps ibs ibhis iblos ibpfds vdd 0 bias
xpumpdiodes ibpumps ibpumps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xhidiodes ibhis ibhis vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xlodiodes iblos iblos vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xpfddiodes ibpfds ibpfds vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
isink vregs 0 {iring}
cw_vregs vregs 0 10f

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 dc {vmid} ac 1

.control
op
let vos_v = v(vreg) - v(vctrl)
let vos_sink_v = v(vregs) - v(vctrl)
let ring_load_ma = i(vring) * 1e3
print vos_v vos_sink_v ring_load_ma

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
meas ac sink_gain_db find vdb(vregs) at=100k
let corner = gain_db - 3
let sink_corner = sink_gain_db - 3
meas ac ldo_pole_ring_hz when vdb(vreg)=corner fall=1
meas ac ldo_pole_sink_hz when vdb(vregs)=sink_corner fall=1
meas ac peak max vdb(vreg)
meas ac sink_peak max vdb(vregs)
let peak_db = peak - gain_db
let sink_peak_db = sink_peak - sink_gain_db
print peak_db sink_peak_db

* the lesser of the two loads
let ldo_pole_hz = ldo_pole_ring_hz
if ldo_pole_sink_hz < ldo_pole_ring_hz
  let ldo_pole_hz = ldo_pole_sink_hz
end
print ldo_pole_hz
.endc
.end
