* drawn pump alone: source and sink currents over the output window at three bias currents
.param sourcing=1 ib=20u
VDD VDD 0 {vdd}

* the bias block's 20 uA and its spread over corners, from an ideal current into the pump's mirror
IIB IB 0 {ib}
XPUMP UP UPB DN DNB OUT IB VDD 0 pump

* one pump sweeps twice, sourcing then sinking, so that only its own mismatch counts
VUP UP 0 {sourcing*vdd}
VUPB UPB 0 {(1 - sourcing)*vdd}
VDN DN 0 {(1 - sourcing)*vdd}
VDNB DNB 0 {sourcing*vdd}
VOUT OUT 0 0.9

* default tolerances left isolated sweep points 2.5 % off at ss, -40 C, so the regulators' nodes are solved tightly
.option reltol=1e-6 abstol=1e-15 vntol=1e-10 klu

.control
alterparam ib = 15u
alterparam sourcing = 1
reset
dc VOUT 0.42 1.38 0.03
let source = i(vout)*1e6
alterparam sourcing = 0
reset
dc VOUT 0.42 1.38 0.03
let sink = -i(vout)*1e6
let window = (v(out) ge 0.4499) * (v(out) le 1.3501)
let icp = (dc1.source[16] + sink[16])/2
let mismatch_pct_075 = vecmax(abs(dc1.source - sink) * window) / icp * 100
echo "mismatch_pct_075 = $&mismatch_pct_075"

alterparam ib = 20u
alterparam sourcing = 1
reset
dc VOUT 0.42 1.38 0.03
let source = i(vout)*1e6
alterparam sourcing = 0
reset
dc VOUT 0.42 1.38 0.03
let sink = -i(vout)*1e6
let window = (v(out) ge 0.4499) * (v(out) le 1.3501)
let icp = (dc3.source[16] + sink[16])/2
let mismatch_pct_100 = vecmax(abs(dc3.source - sink) * window) / icp * 100
echo "mismatch_pct_100 = $&mismatch_pct_100"

alterparam ib = 25u
alterparam sourcing = 1
reset
dc VOUT 0.42 1.38 0.03
let source = i(vout)*1e6
alterparam sourcing = 0
reset
dc VOUT 0.42 1.38 0.03
let sink = -i(vout)*1e6
let window = (v(out) ge 0.4499) * (v(out) le 1.3501)
let icp = (dc5.source[16] + sink[16])/2
let mismatch_pct_125 = vecmax(abs(dc5.source - sink) * window) / icp * 100
echo "mismatch_pct_125 = $&mismatch_pct_125"

* the row takes the worst of the three currents
let mismatch_pct = dc2.mismatch_pct_075
if dc4.mismatch_pct_100 > mismatch_pct
  let mismatch_pct = dc4.mismatch_pct_100
end
if dc6.mismatch_pct_125 > mismatch_pct
  let mismatch_pct = dc6.mismatch_pct_125
end
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
