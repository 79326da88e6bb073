* window comparator testbench
.include ../spice/window.spice

Vdd vdd 0 {vdd}
Xbias vdd ibpump ibldo ibhi iblo ibpfd vdd 0 bias
Xwindow vctrl ibhi iblo hi lo vmid vdd 0 window

* filter voltage, a slow triangle
Vctrl vctrl 0 pwl(0 0.3 200u 1.5 400u 0.3)

* logic inputs
Chi hi 0 5f
Clo lo 0 5f

.option method=trap klu
.tran 20n 400u

* rise and fall name the direction of vctrl
.meas tran hi_rise_v find v(vctrl) when v(hi)='vdd/2' rise=1 td=10u
.meas tran hi_fall_v find v(vctrl) when v(hi)='vdd/2' fall=1 td=10u
.meas tran lo_rise_v find v(vctrl) when v(lo)='vdd/2' fall=1 td=10u
.meas tran lo_fall_v find v(vctrl) when v(lo)='vdd/2' rise=1 td=210u
.meas tran vhi_v avg v(xwindow.vhi) from=10u to=400u
.meas tran vlo_v avg v(xwindow.vlo) from=10u to=400u
.meas tran hi_hysteresis_mv param='1000*(hi_rise_v-hi_fall_v)'
.meas tran lo_hysteresis_mv param='1000*(lo_rise_v-lo_fall_v)'
.meas tran hi_offset_mv param='1000*((hi_rise_v+hi_fall_v)/2-vhi_v)'
.meas tran lo_offset_mv param='1000*((lo_rise_v+lo_fall_v)/2-vlo_v)'
.meas tran margin_mv param='1000*min(min(1.35-hi_rise_v,1.35-hi_fall_v),min(lo_rise_v-0.45,lo_fall_v-0.45))'
.end
