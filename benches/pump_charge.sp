* pump net charge per up and down pulse pair from the pfd, reference and feedback coincident
.param vout=0.9
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* reference and feedback from equal 50 ohm sources with 100 ps edges from 10 to 90 %, as the loop takes them
VREFS REFS 0 pulse(0 {vdd} 2n 125p 125p 7.875n 16n)
RREF REFS REF 50
VFBS FBS 0 pulse(0 {vdd} 2n 125p 125p 7.875n 16n)
RFB FBS FB 50
XPFD REF FB EN IBPFD UP UPB DN DNB PHE VDD 0 pfd
XBIAS VDD IB VDD VDD VDD IBPFD VDD 0 bias
CPHE PHE 0 5f
XDUT UP UPB DN DNB OUT IB VDD 0 pump

* OUT held by the loop filter, charged to the level, as in the loop: a pulse pair dips OUT by some
* millivolts, which an ideal source at OUT would hide, and the half branches keep part of that dip.
* VOUT measures the pump's current; PRESET is low, as when the loop runs
VOUT OUT VCTRL 0
XFILT VCTRL 0 VMID VDD 0 filter
CVMID VMID 0 10f
.ic v(vctrl)={vout} v(xfilt.nc)={vout}

.option method=trap klu

* the second pulse pair is judged, since three more changed the charge by under 0.003 fC
.tran 2p 34n 0 5p

* the window in 50 mV steps, one run a level
.control
let levels = vector(19)*0.05 + 0.45
let charge = vector(19)
let swing = vector(19)
let index = 0
while index < 19
  let level = levels[index]
  alterparam vout = $&level
  reset
  run
  meas tran net integ i(vout) from=17n to=33n
  let charge[index] = net*1e15
  meas tran up1_high max v(xdut.up1) from=17.5n to=20n
  meas tran up1_low min v(xdut.up1) from=17.5n to=20n
  meas tran up2_high max v(xdut.up2) from=17.5n to=20n
  meas tran up2_low min v(xdut.up2) from=17.5n to=20n
  meas tran dn1_high max v(xdut.dn1) from=17.5n to=20n
  meas tran dn1_low min v(xdut.dn1) from=17.5n to=20n
  meas tran dn2_high max v(xdut.dn2) from=17.5n to=20n
  meas tran dn2_low min v(xdut.dn2) from=17.5n to=20n
  let swings = vector(4)
  let swings[0] = up1_high - up1_low
  let swings[1] = up2_high - up2_low
  let swings[2] = dn1_high - dn1_low
  let swings[3] = dn2_high - dn2_low
  let swing[index] = vecmax(swings)*1e3
  let index = index + 1
end
let charge_fc_045 = charge[0]
echo "charge_fc_045 = $&charge_fc_045"
let charge_fc_050 = charge[1]
echo "charge_fc_050 = $&charge_fc_050"
let charge_fc_055 = charge[2]
echo "charge_fc_055 = $&charge_fc_055"
let charge_fc_060 = charge[3]
echo "charge_fc_060 = $&charge_fc_060"
let charge_fc_065 = charge[4]
echo "charge_fc_065 = $&charge_fc_065"
let charge_fc_070 = charge[5]
echo "charge_fc_070 = $&charge_fc_070"
let charge_fc_075 = charge[6]
echo "charge_fc_075 = $&charge_fc_075"
let charge_fc_080 = charge[7]
echo "charge_fc_080 = $&charge_fc_080"
let charge_fc_085 = charge[8]
echo "charge_fc_085 = $&charge_fc_085"
let charge_fc_090 = charge[9]
echo "charge_fc_090 = $&charge_fc_090"
let charge_fc_095 = charge[10]
echo "charge_fc_095 = $&charge_fc_095"
let charge_fc_100 = charge[11]
echo "charge_fc_100 = $&charge_fc_100"
let charge_fc_105 = charge[12]
echo "charge_fc_105 = $&charge_fc_105"
let charge_fc_110 = charge[13]
echo "charge_fc_110 = $&charge_fc_110"
let charge_fc_115 = charge[14]
echo "charge_fc_115 = $&charge_fc_115"
let charge_fc_120 = charge[15]
echo "charge_fc_120 = $&charge_fc_120"
let charge_fc_125 = charge[16]
echo "charge_fc_125 = $&charge_fc_125"
let charge_fc_130 = charge[17]
echo "charge_fc_130 = $&charge_fc_130"
let charge_fc_135 = charge[18]
echo "charge_fc_135 = $&charge_fc_135"

* the largest magnitude over the window and where it falls
let magnitude = abs(charge)
let charge_window_fc = vecmax(magnitude)
let index = 0
let worst_level = 0
while index < 19
  if magnitude[index] = charge_window_fc
    let worst_level = levels[index]
  end
  let index = index + 1
end
echo "charge_window_fc = $&charge_window_fc"
echo "charge_window_level_v = $&worst_level"

* how far a half-branch node moves while its current changes paths, over the whole window
let branch_swing_mv = vecmax(swing)
echo "branch_swing_mv = $&branch_swing_mv"
.endc
.end
