Sevtile filter values: VCTRL driven at the loop's crossover, the window ladder at its operating point
.include ../spice/window.spice

vdd vdd 0 {vdd}
xbias vdd ibpump ibldo ibhi iblo ibpfd vdd 0 bias
xwindow vctrl ibhi iblo hi lo vmid vdd 0 window
xfilter vctrl preset vmid vdd 0 filter
vpreset preset 0 0
vdrive vctrl 0 dc {vdd/2} ac 1
chi hi 0 5f
clo lo 0 5f

.control
op
let vmid_v = v(vmid)
let vhi_v = v(xwindow.vhi)
let vlo_v = v(xwindow.vlo)
print vmid_v vhi_v vlo_v
ac lin 1 3.5meg 3.5meg
let drive_re = real(-i(vdrive))
let drive_im = imag(-i(vdrive))
let node_re = real(v(xfilter.nc))
let node_im = imag(v(xfilter.nc))
let drive_hz = real(frequency)
print drive_re drive_im node_re node_im drive_hz
.endc
.end
