* Charge pump replica loop step response

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc {10u*ibias_scale}

* Switch drive, UP alone
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* Output driven with a 20 mV step down
vout out 0 pwl(0 0.6 1u 0.6 1.001u 0.58)

x1 vdd vss ibias up upb dn dnb out cp

.control
set num_threads=1

* Follow the replica's error through the step
tran 2n 3u
let error = v(x1.rep) - v(out)

* Ringing past the final value, as a share of the step
meas tran settled avg error from=2.8u to=3u
meas tran lowest min error from=1.001u to=3u
let ring_pct = 100 * (settled - lowest) / 0.02

* Last time the error is more than 1 mV from its final value
let away = abs(error - settled) - 1m
meas tran settle_time when away=0 fall=last from=1.001u to=3u
let settle_ns = 1e9 * (settle_time - 1.001u)

* Print only when every measure worked and rep followed the step
* A vector that does not exist makes the test false, so a failed measure prints no figure.
* A replica that never follows out would show no ringing, so its run must not print one.
if length(ring_pct) = 1
  if length(settle_ns) = 1
    if abs(settled) < 2m
      set measured
      echo ring_pct = $&ring_pct
      echo settle_ns = $&settle_ns
    end
  end
end

if $?measured
  echo cp_step bench: step response measured
else
  echo cp_step bench: no step response
  quit 1
end
.endc

.end
