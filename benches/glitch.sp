* pump switching glitch, 2 ns pulses at 100 MHz with OUT held at 0.9 V
.param sinking=1
VDD VDD 0 {vdd}

* 100 ps edges into kit inverters, the idle side held off through the same cells
VDNN DNN 0 pulse({vdd} {(1 - sinking)*vdd} 2n 125p 125p 1.875n 10n)
VDNP DNP 0 pulse(0 {sinking*vdd} 2n 125p 125p 1.875n 10n)
VUPN UPN 0 pulse({vdd} {sinking*vdd} 2n 125p 125p 1.875n 10n)
VUPP UPP 0 pulse(0 {(1 - sinking)*vdd} 2n 125p 125p 1.875n 10n)
XDN DNN 0 0 VDD VDD DN sky130_fd_sc_hd__inv_2
XDNB DNP 0 0 VDD VDD DNB sky130_fd_sc_hd__inv_2
XUP UPN 0 0 VDD VDD UP sky130_fd_sc_hd__inv_2
XUPB UPP 0 0 VDD VDD UPB sky130_fd_sc_hd__inv_2

XBIAS VDD IB VDD VDD VDD VDD VDD 0 bias
XDUT UP UPB DN DNB OUT IB VDD 0 pump
VOUT OUT 0 0.9

.option method=trap klu
.tran 2p 22n 0 4p

* second pulse, from half a nanosecond before its edge to the third
.control
run
let isink = -i(vout)*1e6
meas tran sink_idle avg isink from=11n to=11.9n
meas tran sink_settled avg isink from=13.5n to=14n
meas tran sink_peak max isink from=11.9n to=14.5n
meas tran sink_q integ isink from=11.5n to=21.5n
meas tran sink_on when v(dn)={vdd/2} rise=2
meas tran sink_off when v(dn)={vdd/2} fall=2
let sink_glitch_ua = sink_peak - sink_settled
let sink_excess_fc = (sink_q - sink_idle*10e-9 - (sink_settled - sink_idle)*(sink_off - sink_on))*1e9
let sink_ua = sink_settled
echo "sink_ua = $&sink_ua"
echo "sink_glitch_ua = $&sink_glitch_ua"
echo "sink_excess_fc = $&sink_excess_fc"

alterparam sinking=0
reset
run
let isource = i(vout)*1e6
meas tran source_idle avg isource from=11n to=11.9n
meas tran source_settled avg isource from=13.5n to=14n
meas tran source_peak max isource from=11.9n to=14.5n
meas tran source_q integ isource from=11.5n to=21.5n
meas tran source_on when v(up)={vdd/2} rise=2
meas tran source_off when v(up)={vdd/2} fall=2
let source_glitch_ua = source_peak - source_settled
let source_excess_fc = (source_q - source_idle*10e-9 - (source_settled - source_idle)*(source_off - source_on))*1e9
let source_ua = source_settled

echo "source_ua = $&source_ua"
echo "source_glitch_ua = $&source_glitch_ua"
echo "source_excess_fc = $&source_excess_fc"
.endc
.end
