* vddramp: the supply ramping from 0 to vdd with en high (R6 misuse)
* Prints, for ramps of 1 us (ramp1) and 10 us (ramp10): rampN_vce_max_v
* (every HBT of benches/hbts.inc, whole run), rampN_gain_db (5.5 GHz gain
* 0.5 us after the ramp's end) and rampN_gain_err_db (its distance from the
* gain of a reference run that starts at the en-high operating point);
* and ref_gain_db.
* en rides on vdd (en high), iref's 100 uA flows from t=0. A 5.5 GHz tone,
* -40 dBm available, starts 0.4 us after the ramp's end; the gain is the
* output amplitude over the available one, a DFT over the 20 periods that
* end 0.5 us after the ramp. The reference run has the same tone, steps and
* DFT, so their common error cancels in rampN_gain_err_db.
* Steps: at most 1 ns; the solver takes the tone's own steps once it
* starts (reltol 1e-4).
* A run that does not reach its end prints nothing of its own.
.include ip/lna_top.sp
* KLU in place of ngspice's default sparse solver: at tt, 1.65 V, 85 C it
* printed the same figures to 6 digits in 29 % less time (67 s against
* 95 s, signoff sim; the noise bench keeps the default: kit notes)
.option klu
* tr: the ramp's length; ref = 1: the reference, vdd and en high from t=0
.param tr=1u ref=0
vdd vdd 0 pwl(0 {ref*vdd} {tr} {vdd})
ven en 0 pwl(0 {ref*vdd} {tr} {vdd})
iref 0 iref dc 100u
vs src 0 dc 0 sin(0 6.3246m 5.5g {tr + 0.4u})
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
let f0 = 5.5e9
let np = 32
let dt = 1/f0/np
let ok = 1
foreach c 0 1 10
  * case 0 is the reference
  if $c = 0
    alterparam ref = 1
    alterparam tr = 0.1u
  end
  if $c = 1
    alterparam ref = 0
    alterparam tr = 1u
  end
  if $c = 10
    alterparam ref = 0
    alterparam tr = 10u
  end
  reset
  save v(src) v(rfout) $hbt_nodes
  let tr = $c
  if $c = 0
    let tr = 0.1
  end
  let tr = tr*1e-6
  let tstop = tr + 0.5e-6
  tran $&dt $&tstop 0 1n
  let tend = time[length(time)-1]
  if tend < tstop - 1e-10
    echo "vddramp: the transient of case $c did not reach its end"
    let ok = 0
  end
  let vcemax = -10
  foreach q $hbt_vce
    if vecmax($q) gt vcemax
      let vcemax = vecmax($q)
    end
  end
  set vce$c = "$&vcemax"
  * one DFT over the last 20 periods, on a uniform grid of np points a period
  let ta = tstop - 20/f0 - dt/2
  set s_ta = "$&ta"
  set s_dt = "$&dt"
  linearize v(src) v(rfout)
  let ta = $s_ta
  let wt = 2*pi*5.5e9*time
  let sel = time ge ta
  let nsel = mean(sel)*length(time)
  let co = mean(sel*v(rfout)*cos(wt))
  let so = mean(sel*v(rfout)*sin(wt))
  let cs = mean(sel*v(src)*cos(wt))
  let ss = mean(sel*v(src)*sin(wt))
  let g = 20*log10(2*sqrt(co^2 + so^2)/sqrt(cs^2 + ss^2))
  set gain$c = "$&g"
  set n$c = "$&nsel"
end
echo "points_ref = $n0"
if ok = 1
  let gref = $gain0
  echo "ref_gain_db = $&gref"
  let g1 = $gain1
  let g10 = $gain10
  let e1 = abs(g1 - gref)
  let e10 = abs(g10 - gref)
  echo "ramp1_vce_max_v = $vce1"
  echo "ramp1_gain_db = $&g1"
  echo "ramp1_gain_err_db = $&e1"
  echo "ramp10_vce_max_v = $vce10"
  echo "ramp10_gain_db = $&g10"
  echo "ramp10_gain_err_db = $&e10"
  echo "vce_ref_v = $vce0"
end
.endc
.end
