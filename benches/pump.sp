* pump source and sink currents over the output window
.param sourcing=1
VDD VDD 0 {vdd}

XBIAS VDD IB VDD VDD VDD VDD VDD 0 bias
XPUMP UP UPB DN DNB OUT IB VDD 0 pump

* one pump sweeps twice, sourcing then sinking, so that only its own mismatch counts
VUP UP 0 {sourcing*vdd}
VUPB UPB 0 {(1 - sourcing)*vdd}
VDN DN 0 {(1 - sourcing)*vdd}
VDNB DNB 0 {sourcing*vdd}
VOUT OUT 0 0.9

* default tolerances left isolated sweep points 2.5 % off at ss, -40 C, so the regulators' nodes are solved tightly
.option reltol=1e-6 abstol=1e-15 vntol=1e-10 klu

* 30 mV steps land on every judged point, and the currents are smooth between them
.control
dc VOUT 0.42 1.38 0.03
let source = i(vout)*1e6
meas dc source_ua_045 find source at=0.45
meas dc source_ua_060 find source at=0.60
meas dc source_ua_075 find source at=0.75
meas dc source_ua_090 find source at=0.90
meas dc source_ua_105 find source at=1.05
meas dc source_ua_120 find source at=1.20
meas dc source_ua_135 find source at=1.35
alterparam sourcing=0
reset
dc VOUT 0.42 1.38 0.03
let sink = -i(vout)*1e6
meas dc sink_ua_045 find sink at=0.45
meas dc sink_ua_060 find sink at=0.60
meas dc sink_ua_075 find sink at=0.75
meas dc sink_ua_090 find sink at=0.90
meas dc sink_ua_105 find sink at=1.05
meas dc sink_ua_120 find sink at=1.20
meas dc sink_ua_135 find sink at=1.35
let icp_ua = (dc1.source_ua_090 + sink_ua_090)/2
let window = (v(out) ge 0.4499) * (v(out) le 1.3501)
let mismatch_pct = vecmax(abs(dc1.source - sink) * window) / icp_ua * 100
print icp_ua
print mismatch_pct
.endc
.end
