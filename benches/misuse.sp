* misuse: lna_top losing iref while on, and en high with no iref
* Without its reference the bias cell must open the header, because a
* collector on a live rail with no current sees nearly the whole supply. Each
* case is a 400 ns transient of the same macro with no tone, and the figures
* of a lost iref count only if the macro was on before the loss.
.include ip/lna_top.sp
* KLU: the default solver's figures in less time (not for .noise)
.option klu
* en0: en at t = 0 (high from 21 ns in every case); iref0: iref until 200 ns
.param en0=1 iref0=100u
vdd vdd 0 {vdd}
ven en 0 pwl(0 {en0*vdd} 20n {en0*vdd} 21n {vdd})
iref 0 iref pwl(0 {iref0} 200n {iref0} 201n 0)
rs rfin 0 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
let ok = 1
foreach c 1 2 3
  * iref lost while on; en high with iref open; en rising with iref open
  if $c = 1
    alterparam en0 = 1
    alterparam iref0 = 100u
  end
  if $c = 2
    alterparam en0 = 1
    alterparam iref0 = 0
  end
  if $c = 3
    alterparam en0 = 0
    alterparam iref0 = 0
  end
  reset
  save v(vdd) $hbt_nodes $hbt_ic1

  * with no tone the steps follow the truncation error; a 0.2 ns cap keeps
  * the sampled VCE peak within 0.5 mV of a 20 ps grid
  tran 20p 400n 0 0.2n
  let tend = time[length(time)-1]
  if tend < 399.9e-9
    echo "misuse: the transient of case $c did not reach 400 ns, nothing measured"
    let ok = 0
  end

  let vcemax = -10
  foreach q $hbt_vce
    if vecmax($q) gt vcemax
      let vcemax = vecmax($q)
    end
  end
  let swmax = vecmax(v(x1.vddsw))
  set vce$c = "$&vcemax"
  set sw$c = "$&swmax"

  if $c = 1
    * on state before the loss, and the rail 100 ns after it
    let vddv = v(vdd)[0]
    let ic1 = 0
    foreach q $hbt_ic1
      let ic1 = ic1 + 1000*$q
    end
    meas tran m_ic1on find ic1 at=190n
    meas tran m_vswon find v(x1.vddsw) at=190n
    meas tran m_vsw300 find v(x1.vddsw) at=300n

    * rail below vdd/2 after iref's edge (200.5 ns), interpolated between
    * the points around the crossing; a rail that never falls gives no time
    let half = vddv/2
    let below = (time gt 200.5e-9) * (v(x1.vddsw) lt half)
    let npts = length(time)
    let index = vector(npts)
    let first = vecmin(index + 2*npts*(1 - below))
    let tfall = 1
    if first < npts
      let v0 = v(x1.vddsw)[first - 1]
      let v1 = v(x1.vddsw)[first]
      let t0 = time[first - 1]
      let t1 = time[first]
      let tfall = t0 + (t1 - t0)*(v0 - half)/(v0 - v1)
    end
    set ic1on = "$&m_ic1on"
    set vswon = "$&m_vswon"
    set vsw300 = "$&m_vsw300"
    set tfall = "$&tfall"
    set vddv = "$&vddv"
  end
end

if ok = 1
  let ic1on = $ic1on
  let vswon = $vswon
  let vddv = $vddv
  let tfall = $tfall
  echo "iref_on_ic1_ma = $ic1on"
  echo "iref_on_vddsw_v = $vswon"
  * loss figures only from a macro that was on (Q1 above 2.5 mA, the rail
  * within 0.1 V of vdd)
  if ic1on > 2.5
    if vswon > vddv - 0.1
      echo "iref_loss_vce_max_v = $vce1"
      echo "iref_loss_vddsw_v = $vsw300"
      if tfall < 399.9e-9
        let tns = (tfall - 200.5e-9)*1e9
        echo "iref_loss_rail_ns = $&tns"
      end
    else
      echo "misuse: the macro was not on before the loss, no iref_loss figure"
    end
  else
    echo "misuse: the macro was not on before the loss, no iref_loss figure"
  end
  echo "noiref_vddsw_max_v = $sw2"
  echo "noiref_vce_max_v = $vce2"
  echo "noiref_edge_vddsw_max_v = $sw3"
end
.endc
.end
