* Charge pump UP and DN currents over the control range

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
vout out 0 0.6

x1 vdd vss ibias up upb dn dnb out cp

* Tighten reltol because the mismatch is a small difference of two large currents.
* At the default of 1e-3 a branch current may come out up to 0.1 % off its settled value.
.options reltol=1e-5

.control
set num_threads=1

* Sweep out with DN alone, then with UP alone
dc vout 0.3 0.9 0.05 vmode 0 1 1

* Split the sweep into its two halves
* UP pushes current into vout and DN pulls it out, so Iup is i(vout) and Idn is -i(vout).
let count = 13
let held = v(out)[0,12]
let idn = -i(vout)[0,12]
let iup = i(vout)[13,25]
let icp = (iup + idn) / 2
let spread = 100 * abs(iup - idn) / icp

* Find the worst point
let worst = -1
let worst_v = -1
let point = 0
while point < count
  if spread[point] > worst
    let worst = spread[point]
    let worst_v = held[point]
  end
  let point = point + 1
end
let icp_ua = 1e6 * icp[6]

* Print only when both currents flow the right way at every point
* A vector that does not exist makes the test false, so a failed sweep prints no figure.
if length(iup) = count
  if length(idn) = count
    if abs(held[6] - 0.6) < 1e-6
      if vecmin(iup) > 0
        if vecmin(idn) > 0
          set measured
          echo mismatch_pct = $&worst
          echo icp_ua = $&icp_ua
          echo worst_v = $&worst_v
        end
      end
    end
  end
end

* Fail the run otherwise
if $?measured
  echo cp bench: 13 points measured
else
  echo cp bench: no valid UP and DN currents over the sweep
  quit 1
end
.endc

.end
