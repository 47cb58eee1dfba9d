* englitch: short en pulses from off and short en drops while on (R6)
* Prints, for pulses of 2 and 20 ns from the en-low operating point:
*   pulseN_vce_max_v  every HBT of benches/hbts.inc, whole run
*   pulseN_vddsw_v    |the rail| 150 ns after en falls again (off: near 0)
* and for drops of 2 and 20 ns from the en-high operating point:
*   dropN_vce_max_v    every HBT, whole run
*   dropN_gain_err_db  |gain 160 ns after en rises again - gain before the
*                      drop|, each a DFT over 80 periods of a 5.5 GHz tone,
*                      -40 dBm available (the state en asks for: full gain),
*                      from one run with 20 ps steps: the two gains share
*                      the steps' error, which cancels in their difference
*   dropN_gain_db      that gain after the drop (reads ~0.2 dB below S21)
* iref's 100 uA flows throughout (a reference that stays on); en's edges
* take 0.2 ns. Four transients of one macro (alterparam and reset); a run
* that does not reach its end prints nothing.
.include ip/lna_top.sp
* KLU in place of ngspice's default sparse solver: at tt, 1.65 V, 85 C it
* printed the same figures to 6 digits but drop20_gain_err_db (0.0006 dB
* apart) and pulse20_vddsw_v (0.2 uV), in 31 % less time (109 s against
* 157 s, signoff sim; the noise bench keeps the default: kit notes)
.option klu
* e0: en before the glitch; tg: the glitch's length; the glitch starts at 20 ns
.param e0=0 tg=2n
vdd vdd 0 {vdd}
ven en 0 pwl(0 {e0*vdd} 20n {e0*vdd} 20.2n {(1-e0)*vdd} {20n + tg} {(1-e0)*vdd} {20.2n + tg} {e0*vdd})
iref 0 iref dc 100u
vs src 0 dc 0 sin(0 6.3246m 5.5g)
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
let f0 = 5.5e9
let tw = 80/f0
let ok = 1
foreach c 1 2 3 4
  if $c = 1
    alterparam e0 = 0
    alterparam tg = 2n
  end
  if $c = 2
    alterparam e0 = 0
    alterparam tg = 20n
  end
  if $c = 3
    alterparam e0 = 1
    alterparam tg = 2n
  end
  if $c = 4
    alterparam e0 = 1
    alterparam tg = 20n
  end
  reset
  save v(src) v(rfout) $hbt_nodes
  let tg = 2e-9
  if $c % 2 = 0
    let tg = 20e-9
  end
  * the glitch ends at 20.2 ns + tg; judge 150 ns (pulses) or 160 ns (drops) later
  let tj = 20.2e-9 + tg + 150e-9
  if $c > 2
    let tj = 20.2e-9 + tg + 160e-9
  end
  let tstop = tj + 1e-9
  * 20 ps steps (9 a tone period): the gains before and after a drop come
  * from the same run, steps and DFT, so their common error cancels
  tran 20p $&tstop 0 20p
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
    * gain before the drop (80 periods ending at 20 ns) and after (80
    * periods ending at tj), output over the available source amplitude
    let ta = 20e-9 - tw
    let tb = tj - tw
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
