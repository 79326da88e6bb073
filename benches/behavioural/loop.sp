* sevtile behavioural loop
.param f0 = 937.5Meg
.param v0 = 0.9
.param kvco = 1.5G
.param icp = 40u
.param i_mis = 0
.param r1 = 5.5k
.param c1 = 50p
.param c2 = 0.9p
.param f_ldo = 75Meg
.param tau_reset = 0.45n
.param n = 15
.param vinit = 0.9
.param phase_ns = 1
.param fref = 62.5Meg
.param tstop = 4u

* derived timing
* the divider starts its count at fb_high + 1, so fb first rises on vco rise n - fb_high,
* and ref is placed phase_ns after that edge
.param tref = {1/fref}
.param f_start = {f0 + kvco*(vinit - v0)}
.param fb_high = {floor(n/2)}
.param t_fb_first = {(n - fb_high - 0.75)/f_start + 2p}
.param t_ref_first = {t_fb_first + phase_ns*1n}
.csparam f0 = {f0}
.csparam kvco = {kvco}
.csparam n = {n}
.csparam tref = {tref}
.csparam tstop = {tstop}
.csparam t_ref_first = {t_ref_first}
.csparam tau_mis = {i_mis/icp*tau_reset}

* reference
Vref ref_source 0 pulse(0 1.8 {t_ref_first - 6p} 10p 10p {tref/2 - 10p} {tref})
aref [ref_source] [ref_digital] to_digital_ref
.model to_digital_ref adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* pfd
ahigh high logic_high
.model logic_high d_pullup
aup high ref_digital null reset up null pfd_flop
adown high fb_digital null reset down null pfd_flop
.model pfd_flop d_dff(rise_delay=1p fall_delay=1p clk_delay=1p set_delay=1p reset_delay=1p)
areset [up down] reset reset_gate
.model reset_gate d_and(rise_delay={tau_reset - 2p} fall_delay=1p)

* pump
apump [up down] [up_analog down_analog] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
Bsource 0 vctrl I = (icp + i_mis)*v(up_analog)
Bsink vctrl 0 I = icp*v(down_analog)

* filter
R1 vctrl c1_top {r1}
C1 c1_top 0 {c1} ic={vinit}
C2 vctrl 0 {c2} ic={vinit}

* ldo
Eldo ldo_drive 0 vctrl 0 1
Rldo ldo_drive vreg 1k
Cldo vreg 0 {1/(6.283185307179586*f_ldo*1k)} ic={vinit}

* vco phase in cycles
Bvco 0 phase I = 1n*(f0 + kvco*(v(vreg) - v0))
Cphase phase 0 1n ic=0.75
Bsine sine 0 V = sin(2*pi*v(phase))
aclock [sine] [clock] to_digital_clock
.model to_digital_clock adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* divider
adivide clock fb_digital divide
.model divide d_fdiv(div_factor={n} high_cycles={fb_high} i_count={fb_high + 1} rise_delay=1p fall_delay=1p)

* pfd inputs for measurement
aview [ref_digital fb_digital] [ref fb] view_bridge
.model view_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)

.tran 20p {tstop} 0 5p uic
.meas tran vctrl_end avg v(vctrl) from={tstop - 0.5u} to={tstop}

.control
set num_threads=1
set output = loop
if $?case
  set output = loop-{$case}
  let scale = 8/n
  let f0_n8 = f0*scale
  let kvco_n8 = kvco*scale
  strcmp is_n8 $case n8
  strcmp is_mismatch $case mismatch
  strcmp is_advance $case advance
  if $is_n8 = 0
    alterparam n = 8
    alterparam f0 = $&f0_n8
    alterparam kvco = $&kvco_n8
  else
    if $is_mismatch = 0
      alterparam i_mis = 0.4u
    else
      if $is_advance = 0
        alterparam phase_ns = -1
      else
        echo error: unknown case $case
        quit 1
      end
    end
  end
  reset
end

run
if length(time) < 2
  echo error: transient did not run
  quit 1
end
.include offset.sp

* up pulse of the last reference cycle, which is tau_reset when fb leads
let window_start = t_ref_first + (cycles - 1.5)*tref
let up_width = -1
meas tran up_width trig v(up_analog) val=0.5 rise=1 td=$&window_start targ v(up_analog) val=0.5 fall=1 td=$&window_start
if up_width < 0
  echo error: no up pulse in the last reference cycle
  quit 1
end
let up_width_ps = up_width*1e12

* figures
let tau_mis_ps = tau_mis*1e12
let agreement_ps = offset_ps + tau_mis_ps
echo case = $output
echo offset_ps = $&offset_ps
echo tau_mis_ps = $&tau_mis_ps
echo agreement_ps = $&agreement_ps
echo settle_ns = $&settle_ns
echo settled = $&settled
echo up_width_ps = $&up_width_ps

linearize v(vctrl) v(ref) v(fb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {$output}.txt v(vctrl) v(ref) v(fb)

* fb leads ref by tau_mis at lock, because the larger source current needs a shorter up pulse
if settled < 0.5 | abs(agreement_ps) > 1
  echo miss: not settled, or offset more than 1 ps from -tau_mis
  quit 2
end
quit 0
.endc
.end
