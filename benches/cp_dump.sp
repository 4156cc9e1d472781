* Charge pump dump buffer: offset and step response

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc {10u*ibias_scale}

* Switch drive
* mode 0 holds both pulses off, so both sources dump; mode 1 is UP alone
* and mode 2 DN alone, where the buffer carries the whole pump current.
vmode mode 0 0
bup up 0 v = v(vdd) * (v(mode) > 0.5 && v(mode) < 1.5 ? 1 : 0)
bupb upb 0 v = v(vdd) * (v(mode) > 0.5 && v(mode) < 1.5 ? 0 : 1)
bdn dn 0 v = v(vdd) * (v(mode) > 1.5 ? 1 : 0)
bdnb dnb 0 v = v(vdd) * (v(mode) > 1.5 ? 0 : 1)

* Held output, stepped by 20 mV in the transient
.param level=0.6
vout out 0 pwl(0 {level} 200n {level} 200.1n {level+0.02} 400n {level+0.02} 400.1n {level})

x1 vdd vss ibias up upb dn dnb out cp

.control
set num_threads=1

* Offset of dump against out over the control range, in each mode
dc vout 0.3 0.9 0.05 vmode 0 2 1
let error = 1000 * abs(v(x1.dump) - v(out))
let quiet = error[0,12]
let loaded = error[13,38]
if length(loaded) = 26
  let offset = vecmax(quiet)
  let loaded_offset = vecmax(loaded)
  set offset_text = "$&offset"
  set loaded_text = "$&loaded_offset"
else
  echo cp_dump bench: the sweep did not cover both modes
  quit 1
end

* Step out up and down at the ends and the middle of the range, both dumps on
* Ringing is the overshoot past the final value as a share of the step, and
* the settling time runs until dump stays within 0.5 mV of its final value.
set ring_text = 0
set settle_text = 0
set steps = 0
foreach held 0.3 0.6 0.9
  alterparam level = $held
  reset
  tran 0.1n 600n
  let gap = v(x1.dump) - v(out)
  meas tran high avg gap from=380n to=400n
  meas tran peak max gap from=200.2n to=300n
  meas tran low avg gap from=580n to=600n
  meas tran trough min gap from=400.2n to=500n
  let away = abs(gap - high) - 0.5m
  meas tran last when away=0 fall=last from=200.2n to=380n
  let up_ring = 100 * (peak - high) / 0.02
  let down_ring = 100 * (low - trough) / 0.02
  let settle = 1e9 * (last - 200.1n)
  if length(settle) = 1
    let worst = $ring_text
    if up_ring > worst
      set ring_text = "$&up_ring"
    end
    let worst = $ring_text
    if down_ring > worst
      set ring_text = "$&down_ring"
    end
    let worst = $settle_text
    if settle > worst
      set settle_text = "$&settle"
    end
    let count = $steps + 1
    set steps = "$&count"
  end
end

* Print only when every step was measured
if $steps = 3
  echo offset_mv = $offset_text
  echo loaded_offset_mv = $loaded_text
  echo ring_pct = $ring_text
  echo settle_ns = $settle_text
  echo cp_dump bench: offset and steps measured
else
  echo cp_dump bench: only $steps of 3 steps measured
  quit 1
end
.endc

.end
