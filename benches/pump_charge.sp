* pump net charge per up and down pulse pair from the pfd, reference and feedback coincident
.param vout=0.9
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* reference and feedback from equal 50 ohm sources with 100 ps edges, so the pfd gives its reset pulses
VREFS REFS 0 pulse(0 {vdd} 2n 125p 125p 7.875n 16n)
RREF REFS REF 50
VFBS FBS 0 pulse(0 {vdd} 2n 125p 125p 7.875n 16n)
RFB FBS FB 50
XPFD REF FB EN IBPFD UP UPB DN DNB PHE VDD 0 pfd
XBIAS VDD IB VDD VDD VDD IBPFD VDD 0 bias
CPHE PHE 0 5f
XDUT UP UPB DN DNB OUT IB VDD 0 pump
VOUT OUT 0 {vout}

.option method=trap
.tran 2p 82n 0 5p

* three whole periods after two of settling
.control
let charge = vector(3)
let index = 0
foreach level 0.45 0.9 1.35
  alterparam vout=$level
  reset
  run
  meas tran net integ i(vout) from=33n to=81n
  let charge[index] = net/3*1e15
  let index = index + 1
end
let charge_fc_045 = charge[0]
let charge_fc_090 = charge[1]
let charge_fc_135 = charge[2]
echo "charge_fc_045 = $&charge_fc_045"
echo "charge_fc_090 = $&charge_fc_090"
echo "charge_fc_135 = $&charge_fc_135"
.endc
.end
