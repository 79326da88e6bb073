* pump source and sink currents over the output window
VDD VDD 0 {vdd}

* own bias for each pump
XBIASSRC VDD IBSRC VDD VDD VDD VDD 0 bias
XBIASSNK VDD IBSNK VDD VDD VDD VDD 0 bias

XSRC VDD 0 0 VDD OUTSRC IBSRC VDD 0 pump
XSNK 0 VDD VDD 0 OUTSNK IBSNK VDD 0 pump

* both outputs forced together, each through its own ammeter
VOUT FORCE 0 0.9
VSRC FORCE OUTSRC 0
VSNK FORCE OUTSNK 0

.control
dc VOUT 0.44 1.36 0.01
let source = -i(vsrc)*1e6
let sink = i(vsnk)*1e6
meas dc source_ua_045 find source at=0.45
meas dc sink_ua_045 find sink at=0.45
meas dc source_ua_060 find source at=0.60
meas dc sink_ua_060 find sink at=0.60
meas dc source_ua_075 find source at=0.75
meas dc sink_ua_075 find sink at=0.75
meas dc source_ua_090 find source at=0.90
meas dc sink_ua_090 find sink at=0.90
meas dc source_ua_105 find source at=1.05
meas dc sink_ua_105 find sink at=1.05
meas dc source_ua_120 find source at=1.20
meas dc sink_ua_120 find sink at=1.20
meas dc source_ua_135 find source at=1.35
meas dc sink_ua_135 find sink at=1.35
let icp_ua = (source_ua_090 + sink_ua_090)/2
let window = (v(force) ge 0.4499) * (v(force) le 1.3501)
let mismatch_pct = vecmax(abs(source - sink) * window) / icp_ua * 100
print icp_ua
print mismatch_pct
.endc
.end
