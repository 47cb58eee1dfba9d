* misuse: review case 2 (iref lost while on) and R6 (en high, no iref)
* Prints: iref_loss_vce_max_v (every HBT of benches/hbts.inc, whole run),
* iref_loss_vddsw_v (the rail 100 ns after iref stops), iref_loss_rail_ns
* (iref's edge to the rail below vdd/2), iref_on_ic1_ma and iref_on_vddsw_v
* (the on state just before the loss); noiref_vddsw_max_v and
* noiref_vce_max_v (en high from t=0, no iref), noiref_edge_vddsw_max_v
* (en rising at 20 ns, no iref).
* Three transients of one macro, 400 ns each (alterparam and reset):
*   case 1  en high from t=0 (an en-high operating point), iref 100 uA
*           until 200 ns, then stopped with a 1 ns fall
*   case 2  en high from t=0, iref pin open (a 0 A source)
*   case 3  en low at t=0, rising at 20 ns (1 ns edge), iref pin open
* A figure that could not be measured is not printed: each run must reach
* its end, and the macro must be on before the loss (Q1 above 2.5 mA and
* the rail within 0.1 V of vdd), or no iref_loss figure is printed.
.include ip/lna_top.sp
* KLU in place of ngspice's default sparse solver: at tt, 1.65 V, 85 C it
* printed the same figures to 6 digits in 16 % less time (50 s against
* 60 s, signoff sim, both at once; the noise bench keeps the default: kit
* notes)
.option klu
* en0: en at t=0 (it is high from 21 ns in every case); iref0: iref's
* current until 200 ns
.param en0=1 iref0=100u
vdd vdd 0 {vdd}
ven en 0 pwl(0 {en0*vdd} 20n {en0*vdd} 21n {vdd})
iref 0 iref pwl(0 {iref0} 200n {iref0} 201n 0)
* rfin grounded through 50 ohm, rfout into 50 ohm: no tone, the bias only
rs rfin 0 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
let ok = 1
foreach c 1 2 3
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
  * 20 ps steps: the loss detector and the header edge act within ns
  tran 20p 400n 0 20p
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
    let vddv = v(vdd)[0]
    let ic1 = 0
    foreach q $hbt_ic1
      let ic1 = ic1 + 1000*$q
    end
    * (find at a time inside the run cannot fail)
    meas tran m_ic1on find ic1 at=190n
    meas tran m_vswon find v(x1.vddsw) at=190n
    meas tran m_vsw300 find v(x1.vddsw) at=300n
    * first time after iref's edge (200.5 ns) with the rail below vdd/2; a
    * rail that never falls leaves tfall at 1 s and no figure is printed
    let below = (time gt 200.5e-9) * (v(x1.vddsw) lt vddv/2)
    let tfall = vecmin(time + (1 - below))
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
