* vddramp: lna_top with its supply ramping from 0 in 1 and 10 us, en high
* With en tied to a supply that rises slowly, the bias cell must start up
* without overstressing an HBT and reach the same gain as from the en-high
* operating point. Each ramp, and a reference that starts at that operating
* point, is a transient of the same macro with iref's 100 uA from t = 0. The
* gain 0.5 us after the ramp's end is read from a 5.5 GHz tone, -40 dBm
* available, and compared with the reference's, which has the same tone,
* steps and DFT, so their common error cancels.
.include ip/lna_top.sp
* KLU: the default solver's figures in less time (not for .noise)
.option klu
* tr: the ramp's length; ref = 1: vdd and en high from t = 0
.param tr=1u ref=0
.param ts={tr + 0.49u}

* The tone starts 10 ns before the end (ts), which leaves 6 ns of settling
* ahead of the DFT's 20 periods. vdd's pwl has corners at ts, so the solver
* enters the tone with ps steps and then follows it, rather than stepping
* over it with the ramp's steps.
vdd vdd 0 pwl(0 {ref*vdd} {tr} {vdd} {ts} {vdd} {ts + 10p} {vdd})
ven en 0 pwl(0 {ref*vdd} {tr} {vdd})
iref 0 iref dc 100u
vs src 0 dc 0 sin(0 6.3246m 5.5g {ts})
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
  * reference, then ramps of 1 and 10 us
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

  tran $&dt $&tstop 0 10n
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

  * the tone resolved, 10 points a period or more
  let ta = tstop - 20/f0 - dt/2
  let nraw = mean(time ge ta)*length(time)
  if nraw < 200
    echo "vddramp: the tone of case $c was not resolved ($&nraw points in 20 periods)"
    let ok = 0
  end

  * one DFT over the last 20 periods, 32 points a period
  set s_ta = "$&ta"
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
