* loop filter preset testbench
.include ../spice/window.spice

Vdd vdd 0 {vdd}
Xbias vdd ibpump ibldo ibhi iblo ibpfd vdd 0 bias
Xwindow vctrl ibhi iblo hi lo vmid vdd 0 window
Xfilter vctrl preset vmid vdd 0 filter

* preset from the logic at t = 0
Vpreset preset 0 pwl(0 0 100p {vdd})
Chi hi 0 5f
Clo lo 0 5f

* filter starts discharged
.ic v(vctrl)=0 v(xfilter.nc)=0

* error probes
Bctrl ctrlerr 0 v=abs(v(vctrl)-v(vmid))
Bboth botherr 0 v=max(abs(v(vctrl)-v(vmid)),abs(v(xfilter.nc)-v(vmid)))

.option method=trap klu
.tran 1n 2u

.meas tran settle_t when v(botherr)=5m fall=last
.meas tran settle_ns param='settle_t*1e9'
.meas tran error_v find v(ctrlerr) at=1u
.meas tran error_mv_at_1us param='error_v*1000'
.end
