* englitch: lna_top under short en pulses from off and short en drops while on
* A glitch on en must not overstress an HBT, and afterwards the macro must be
* in the state that en asks for: its rail off 150 ns after a pulse from the
* en-low operating point, its gain back 160 ns after a drop from the en-high
* one. Pulses and drops last 2 and 20 ns, each a transient of the same macro
* with iref's 100 uA throughout. A drop's gain is read from a 5.5 GHz tone,
* -40 dBm available, over 80 periods before the drop and 80 periods ending
* 160 ns after it. The pulses run without a tone.
.include ip/lna_top.sp
* KLU: the default solver's figures in less time (not for .noise)
.option klu
* e0: en before the glitch; tg: its length, from 20 ns; tone: 1 in a drop
.param e0=0 tg=2n tone=0

* the tone runs until 40 ns after the glitch (t1, whole periods for both
* lengths), because it adds a few mV to the highest VCE, which came up to
* 31 ns after the glitch (slow, 1.35 V, 85 C). It starts again 20 ns before
* the gain is judged (t2), as it did at t = 0. en's pwl has corners at t2 so
* that the solver enters that burst with ps steps instead of stepping over
* it.
.param t1={tg + 60n} t2={tg + 160.2n}
vdd vdd 0 {vdd}
ven en 0 pwl(0 {e0*vdd} 20n {e0*vdd} 20.2n {(1-e0)*vdd} {20n + tg} {(1-e0)*vdd}
+ {20.2n + tg} {e0*vdd} {t2} {e0*vdd} {t2 + 10p} {e0*vdd})
iref 0 iref dc 100u
bs src 0 v = {tone*6.3246m}*(sin(2*pi*5.5e9*time)*u({t1} - time) + sin(2*pi*5.5e9*(time - {t2}))*u(time - {t2}))
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
let f0 = 5.5e9
let tw = 80/f0
let ok = 1
foreach c 1 2 3 4
  * pulses of 2 and 20 ns, then drops of 2 and 20 ns
  if $c = 1
    alterparam e0 = 0
    alterparam tg = 2n
    alterparam tone = 0
  end
  if $c = 2
    alterparam e0 = 0
    alterparam tg = 20n
    alterparam tone = 0
  end
  if $c = 3
    alterparam e0 = 1
    alterparam tg = 2n
    alterparam tone = 1
  end
  if $c = 4
    alterparam e0 = 1
    alterparam tg = 20n
    alterparam tone = 1
  end
  reset
  save v(src) v(rfout) $hbt_nodes

  * judged 150 ns (pulses) or 160 ns (drops) after the glitch's end
  let tg = 2e-9
  if $c % 2 = 0
    let tg = 20e-9
  end
  let tj = 20.2e-9 + tg + 150e-9
  if $c > 2
    let tj = 20.2e-9 + tg + 160e-9
  end
  let tstop = tj + 1e-9

  * steps of at most 0.2 ns, about 7 ps under the tone
  tran 20p $&tstop 0 0.2n
  let tend = time[length(time)-1]
  if tend < tstop - 1e-12
    echo "englitch: the transient of case $c did not reach its end"
    let ok = 0
  end

  let vcemax = -10
  foreach q $hbt_vce
    if vecmax($q) gt vcemax
      let vcemax = vecmax($q)
    end
  end
  set vce$c = "$&vcemax"

  if $c < 3
    meas tran m_sw find v(x1.vddsw) at=$&tj
    let asw = abs(m_sw)
    set sw$c = "$&asw"
  else
    * the tone resolved in both windows, 10 points a period or more
    let ta = 20e-9 - tw
    let tb = tj - tw
    let n1 = mean((time gt ta) * (time le 20e-9))*length(time)
    let n2 = mean((time gt tb) * (time le tj))*length(time)
    let nmin = n1
    if n2 < n1
      let nmin = n2
    end
    if nmin < 800
      echo "englitch: the tone of case $c was not resolved ($&n1 and $&n2 points in 80 periods)"
      let ok = 0
    end

    * gain before the drop and after it, output over the available source
    * amplitude, on a uniform 20 ps grid
    set s_ta = "$&ta"
    set s_tb = "$&tb"
    set s_tj = "$&tj"
    linearize v(src) v(rfout)
    let ta = $s_ta
    let tb = $s_tb
    let tj = $s_tj
    let wt = 2*pi*5.5e9*time
    let w1 = (time gt ta) * (time le 20e-9)
    let w2 = (time gt tb) * (time le tj)
    let a1 = sqrt(mean(w1*v(rfout)*cos(wt))^2 + mean(w1*v(rfout)*sin(wt))^2)
    let s1 = sqrt(mean(w1*v(src)*cos(wt))^2 + mean(w1*v(src)*sin(wt))^2)
    let a2 = sqrt(mean(w2*v(rfout)*cos(wt))^2 + mean(w2*v(rfout)*sin(wt))^2)
    let s2 = sqrt(mean(w2*v(src)*cos(wt))^2 + mean(w2*v(src)*sin(wt))^2)
    let g1 = 20*log10(2*a1/s1)
    let g2 = 20*log10(2*a2/s2)
    let ge = abs(g2 - g1)
    set g$c = "$&g2"
    set ge$c = "$&ge"
  end
end

if ok = 1
  echo "pulse2_vce_max_v = $vce1"
  echo "pulse2_vddsw_v = $sw1"
  echo "pulse20_vce_max_v = $vce2"
  echo "pulse20_vddsw_v = $sw2"
  echo "drop2_vce_max_v = $vce3"
  echo "drop2_gain_db = $g3"
  echo "drop2_gain_err_db = $ge3"
  echo "drop20_vce_max_v = $vce4"
  echo "drop20_gain_db = $g4"
  echo "drop20_gain_err_db = $ge4"
end
.endc
.end
