* Charge pump UP current from a dead control rail

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc {10u*ibias_scale}

* Switch drive
* mode is 1 for UP alone and 0 for DN alone, so one nested sweep gives both.
vmode mode 0 0
bup up 0 v = v(vdd) * v(mode)
bupb upb 0 v = v(vdd) * (1 - v(mode))
bdn dn 0 v = v(vdd) * (1 - v(mode))
bdnb dnb 0 v = v(vdd) * v(mode)

* Held output
vout out 0 0

x1 vdd vss ibias up upb dn dnb out cp

.options reltol=1e-5

.control
set num_threads=1

* Sweep out from the dead rail up to the bottom of the control range
* Below 0.3 V the replica's DN source starves, so the amplifier turns the
* trimmed UP source off and only the fixed part is left to lift the rail.
dc vout 0 0.3 0.05 vmode 0 1 1

let count = 7
let held = v(out)[0,6]
let idn = -i(vout)[0,6]
let iup = i(vout)[7,13]
let iup_low_ua = 1e6 * vecmin(iup)

* Print only for a complete sweep whose DN current reaches out at 0.3 V
* A cell whose out is not connected gives no current either way, which
* must not read as a dead UP source.
if length(iup) = count
  if abs(held[6] - 0.3) < 1e-6
    if idn[6] > 0
      set measured
      echo iup_low_ua = $&iup_low_ua
    end
  end
end

if $?measured
  echo cp_restart bench: 7 points measured
else
  echo cp_restart bench: no valid currents over the sweep
  quit 1
end
.endc

.end
