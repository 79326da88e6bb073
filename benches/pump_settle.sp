* pump output current after a 20 mV step of OUT, in every switch state over the window
.param level=0.9 up=0 dn=0
VDD VDD 0 {vdd}

XBIAS VDD IB VDD VDD VDD VDD VDD 0 bias
XPUMP UP UPB DN DNB OUT IB VDD 0 pump
VUP UP 0 {up*vdd}
VUPB UPB 0 {(1 - up)*vdd}
VDN DN 0 {dn*vdd}
VDNB DNB 0 {(1 - dn)*vdd}
VOUT OUT 0 pwl(0 {level} 100n {level} 101n {level + 0.02})

.option method=gear reltol=1e-6 abstol=1e-15 klu
.tran 0.5n 3u 0 1n

* a settled regulator leaves a slow tail of a few nA after the first microsecond, an unstable one keeps ringing.
* gear integration, because trap rings from step to step on the extracted pump and sets the figure
.control
let ringing = vector(12)
let index = 0
let state = 0
while state < 4
  let upstate = floor(state/2)
  let dnstate = state - 2*upstate
  alterparam up = $&upstate
  alterparam dn = $&dnstate
  let step = 0
  while step < 3
    let out = 0.45 + 0.45*step
    alterparam level = $&out
    reset
    run
    let current = i(vout)*1e6
    meas tran late_high max current from=2u to=3u
    meas tran late_low min current from=2u to=3u
    let ringing[index] = late_high - late_low
    let index = index + 1
    let step = step + 1
  end
  let state = state + 1
end
let ringing_ua = vecmax(ringing)
echo "ringing_ua = $&ringing_ua"
.endc
.end
