* sevtile behavioural loop, known-answer check of the offset measurement
.param tref = 16n
.param tstop = 2u
.param t_ref_first = 10n
.param lead = 7p
.param late = 200p
.param switch_cycle = 41
.param gap_cycle = -10
.param fb_high = 1.8
.param expected_offset_ps = -7
.param expected_settle_ns = 666
.csparam tref = {tref}
.csparam tstop = {tstop}
.csparam t_ref_first = {t_ref_first}
.csparam expected_offset_ps = {expected_offset_ps}
.csparam expected_settle_ns = {expected_settle_ns}

* ref has its 50 % crossing at t_ref_first + k tref
Vref ref 0 pulse(0 1.8 {t_ref_first - 10p} 20p 20p {tref/2 - 20p} {tref})

* fb is late by 200 ps up to switch_cycle and early by lead after it, with a narrower pulse than ref so a falling-edge search fails
Vlate fb_late 0 pulse(0 1.8 {t_ref_first - 10p + late} 20p 20p {tref/4} {tref})
Vearly fb_early 0 pulse(0 1.8 {t_ref_first - 10p - lead} 20p 20p {tref/4} {tref})
Bfb fb 0 V = (fb_high/1.8)*(abs(time - t_ref_first - gap_cycle*tref) < tref/2 ? 0 : (time < t_ref_first + (switch_cycle - 0.5)*tref ? v(fb_late) : v(fb_early)))
Rref ref 0 1k
Rfb fb 0 1k

.tran 20p {tstop} 0 5p

.control
set num_threads=1
if $?case
  strcmp is_lag $case lag
  strcmp is_flat $case flat
  strcmp is_gap $case gap
  if $is_lag = 0
    alterparam lead = -3p
    alterparam expected_offset_ps = 3
  else
    if $is_flat = 0
      alterparam fb_high = 0
    else
      if $is_gap = 0
        alterparam gap_cycle = 100
      else
        echo error: unknown case $case
        quit 1
      end
    end
  end
  reset
end

run
.include ../../benches/behavioural/offset.sp
echo offset_ps = $&offset_ps
echo settle_ns = $&settle_ns
echo settled = $&settled
if abs(offset_ps - expected_offset_ps) > 0.01 | abs(settle_ns - expected_settle_ns) > 0.01 | settled < 0.5
  echo miss: offset_ps $&offset_ps against $&expected_offset_ps and settle_ns $&settle_ns against $&expected_settle_ns
  quit 3
end
quit 0
.endc
.end
