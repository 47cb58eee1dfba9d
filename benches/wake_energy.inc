* wake_energy.inc: energy a wake-up draws from vdd above the settled current
* E is vdd times the charge of the windows' mean currents above ifin, from
* the first window after en's edge to the last one outside 1 % of ifin (as
* idd_settle_ns). Only the excess counts, since the shortfall while the
* header turns on would cancel the overshoot, and the mean over a window
* (one tone period in the wake bench) keeps the tone's ripple out of it.
* inputs (a plot made by linearize: time on a grid of step dt, and
* i(vdd)): dt, np (points a window), ifin (the settled current),
* energy_vdd, energy_from (en's 50 % point), energy_to (the on period's
* end); prints "$energy_name = E" in pJ, or says why not
let energy_i = -i(vdd)
let energy_n = length(energy_i)
let energy_k = vector(energy_n)
let energy_sum = avg(energy_i)*(energy_k+1)
let energy_hi = energy_n-1
let energy_lo = energy_n-1-np
let energy_w = (energy_sum[np , energy_hi] - energy_sum[0 , energy_lo])/np

* the windows that start after en's edge and end by the period's end
let energy_ma = ceil(energy_from/dt)
let energy_mb = floor(energy_to/dt+0.5) - np
let energy_x = energy_w[energy_ma , energy_mb] - ifin
let energy_out = abs(energy_x) gt 0.01*ifin
let energy_end = length(energy_x) - 1
if energy_out[energy_end] gt 0.5
  echo "$energy_name withheld: the supply current is not within 1 % of its settled value at the end of the on period"
else
  let energy_pj = 0
  if vecmax(energy_out) gt 0.5
    let energy_last = vecmax(energy_out*vector(length(energy_x)))
    let energy_x = energy_x[0 , energy_last]
    let energy_pj = 1e12*energy_vdd*dt*mean((energy_x gt 0)*energy_x)*length(energy_x)
  end
  echo "$energy_name = $&energy_pj"
end
