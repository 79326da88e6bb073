* ref-to-fb offset per reference cycle
let cycles = floor((tstop - t_ref_first - tref/2)/tref) + 1
if cycles < 33
  echo error: fewer than 33 reference cycles
  quit 1
end
let offset = vector(cycles)
let k = 0
while k < cycles
  let window_start = t_ref_first + (k - 0.5)*tref

  * both rises are searched from half a period ahead of the ref edge, so a missing fb edge
  * shows as an offset over half a period, and a failed meas keeps the old value, so it is reset first
  let edge_offset = tref
  meas tran edge_offset trig v(ref) val=0.9 rise=1 td=$&window_start targ v(fb) val=0.9 rise=1 td=$&window_start
  if abs(edge_offset) > tref/2
    echo error: no ref and fb rise pair in reference cycle $&k
    quit 1
  end
  let offset[k] = edge_offset
  let k = k + 1
end

* mean of the last 32 cycles
let last = offset[cycles - 32, cycles - 1]
let offset_ps = mean(last)*1e12

* settling to within 10 ps of that mean
let settle_ns = 0
let k = 0
while k < cycles
  if abs(offset[k]*1e12 - offset_ps) > 10
    let settle_ns = (t_ref_first + (k + 1)*tref)*1e9
  end
  let k = k + 1
end
let settled = 0
if settle_ns < (t_ref_first + (cycles - 32)*tref)*1e9
  let settled = 1
end
