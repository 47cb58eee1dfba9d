* twotone: third-order intermodulation of lna_top, tones at 5.4 and 5.6 GHz
* from a 50 ohm source into rfin, rfout into 50 ohm, at -35 and -45 dBm
* available power per tone: two transients of the same circuit (alterparam
* and reset keep a mismatch sample's draw), each DFT'd on whole 5 ns
* periods (every product of the two tones sits on the 0.2 GHz grid).
* Prints (locked names): iip3_dbm (worse sideband, at -45 dBm, only when
* both sidebands' im3 slopes are 3 +- 0.3), im3_slope (the sideband slope
* farthest from 3), vce_max_v, vce_min_v (every HBT of benches/hbts.inc,
* collector pin minus emitter pin, every time point of the -35 dBm run,
* the tones' switch-on at t = 0 included).
* Also: vce_max_settled_v, vce_min_settled_v (the same over the analysed
* 10..20 ns alone); iip3_low_dbm, iip3_high_dbm (5.2 and 5.8 GHz sidebands
* at -45 dBm); iip3_low_35_dbm, iip3_high_35_dbm (at -35 dBm);
* im3_slope_low, im3_slope_high; gain_5p4_db (at -45 dBm, to compare with
* sparams' S21); the output powers pout_5p4/5p6 and pim3_5p2/5p8 at each
* level; im3_window_db (largest change of an IM3 level between windows).
*
* Timing: 0..10 ns is discarded and 10..20 ns is analysed as two 5 ns
* windows that must agree within 0.2 dB (at tt, IM3 moved 0.03..0.05 dB
* between the 5..10 and 10..15 ns windows, and 0.007 dB after).
* Accuracy (tt, IM3 at -45 dBm against tmax 1 ps, reltol 1e-4): tmax 2 ps
* -0.06 dB, 0.5 ps +0.04 dB; reltol 1e-5 +0.05 dB, 1e-6 +0.07 dB; IIP3
* within 0.06 dB. Empty 0.1 GHz bins of the 10 ns DFT sit 39 dB below IM3.
* About 32 s a point at tt on the extracted core with KLU, 47 s without
* (two 20 ns runs, tmax 1 ps, a 0.25 ps DFT grid).
.include ip/lna_top.sp
* KLU in place of ngspice's default sparse solver: at tt, 1.5 V, 27 C it
* printed the same figures to 6 digits (im3_window_db 0.0002 dB apart) in
* a third less time (32 s against 47 s, signoff sim; the noise bench keeps
* the default: kit notes)
.option klu
.param pdbm=-35
* open-circuit amplitude of each tone for pdbm available from 50 ohm
.param pa={sqrt(8*50*1e-3*pwr(10,pdbm/10))}
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the bench's reference: 100 uA pushed into iref
iref 0 iref dc 100u
v1 s1 0 dc 0 sin(0 {pa} 5.4e9)
v2 src s1 dc 0 sin(0 {pa} 5.6e9)
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
* DFT settings: grid dt, 5 ns periods of n points; 10..20 ns analysed
let dt = 0.25e-12
let n = 5e-9/dt
let ia = 10e-9/dt
let ib = ia + n
let ie = ib + n - 1
let ia1 = ib - 1
let tstop = 20e-9
let ok = 1
let wmax = 0
foreach lev -35 -45
  alterparam pdbm = $lev
  reset
  if $lev = -35
    save v(src) v(rfout) $hbt_nodes
  else
    save v(src) v(rfout)
  end
  tran 0.25p 20n 0 1p
  * the run must have reached tstop
  let tend = time[length(time)-1]
  if tend < tstop - 1e-13
    let ok = 0
    echo "twotone: transient at $lev dBm stopped at $&tend s"
  end
  if $lev = -35
    * collector minus emitter at every time point, every HBT of
    * benches/hbts.inc, over the whole run (the tones switch on at t = 0,
    * as a burst does) and over the analysed 10..20 ns alone (steady state)
    let late = time ge 10e-9
    let vcemax = -10
    let vcemin = 10
    let ssmax = -10
    let ssmin = 10
    foreach q $hbt_vce
      if vecmax($q) > vcemax
        let vcemax = vecmax($q)
      end
      if vecmin($q) < vcemin
        let vcemin = vecmin($q)
      end
      if vecmax($q - 10*(1 - late)) > ssmax
        let ssmax = vecmax($q - 10*(1 - late))
      end
      if vecmin($q + 10*(1 - late)) < ssmin
        let ssmin = vecmin($q + 10*(1 - late))
      end
    end
    set vcemax = "$&vcemax"
    set vcemin = "$&vcemin"
    set ssmax = "$&ssmax"
    set ssmin = "$&ssmin"
  end
  linearize v(src) v(rfout)
  * window A (10..15 ns), B (15..20 ns), whole (10..20 ns)
  let ta = time[$&ia,$&ie]
  let va = v(rfout)[$&ia,$&ie]
  let sa = v(src)[$&ia,$&ie]
  * source tone at 5.4 GHz: its amplitude gives the available power per tone
  let re = 2*mean(sa*cos(2*pi*5.4e9*ta))
  let im = 2*mean(sa*sin(2*pi*5.4e9*ta))
  let pin = 10*log10((re^2 + im^2)/(8*50)/1e-3)
  if abs(pin - $lev) > 0.1
    let ok = 0
    echo "twotone: source at $&pin dBm, expected $lev"
  end
  set pin$lev = "$&pin"
  * output powers into 50 ohm over the whole 10 ns
  foreach f 5.2 5.4 5.6 5.8
    let re = 2*mean(va*cos(2*pi*$f*1e9*ta))
    let im = 2*mean(va*sin(2*pi*$f*1e9*ta))
    let p = 10*log10((re^2 + im^2)/(2*50)/1e-3)
    set p$f$lev = "$&p"
  end
  * IM3 levels in the two 5 ns windows: they must agree (settled)
  let t1 = time[$&ia,$&ia1]
  let v1w = v(rfout)[$&ia,$&ia1]
  let t2 = time[$&ib,$&ie]
  let v2w = v(rfout)[$&ib,$&ie]
  foreach f 5.2 5.8
    let r1 = 2*mean(v1w*cos(2*pi*$f*1e9*t1))
    let i1 = 2*mean(v1w*sin(2*pi*$f*1e9*t1))
    let r2 = 2*mean(v2w*cos(2*pi*$f*1e9*t2))
    let i2 = 2*mean(v2w*sin(2*pi*$f*1e9*t2))
    let dw = abs(10*log10((r1^2 + i1^2)/(r2^2 + i2^2)))
    if dw > wmax
      let wmax = dw
    end
  end
end
* results: fundamentals and IM3 at each level
let f4a = $p5.4-35
let f6a = $p5.6-35
let m2a = $p5.2-35
let m8a = $p5.8-35
let f4b = $p5.4-45
let f6b = $p5.6-45
let m2b = $p5.2-45
let m8b = $p5.8-45
let pina = $pin-35
let pinb = $pin-45
* IIP3 per sideband: Pin + (Pfund - Pim3)/2, the adjacent fundamental
let iloa = pina + (f4a - m2a)/2
let ihia = pina + (f6a - m8a)/2
let ilob = pinb + (f4b - m2b)/2
let ihib = pinb + (f6b - m8b)/2
let slo = (m2a - m2b)/(pina - pinb)
let shi = (m8a - m8b)/(pina - pinb)
let gain = f4b - pinb
let iip3 = ilob
if ihib < ilob
  let iip3 = ihib
end
let slope = slo
if abs(shi - 3) > abs(slo - 3)
  let slope = shi
end
* every level and voltage must be a finite number (a NaN fails both tests)
let chk = f4a + f6a + m2a + m8a + f4b + f6b + m2b + m8b + wmax
if chk > -1e4
  if chk < 1e4
  else
    let ok = 0
  end
else
  let ok = 0
end
let vchk = $vcemax + $vcemin + $ssmax + $ssmin
if vchk > -40
  if vchk < 40
  else
    let ok = 0
  end
else
  let ok = 0
end
if ok = 1
  echo "pout_5p4_35_dbm = $&f4a"
  echo "pout_5p6_35_dbm = $&f6a"
  echo "pim3_5p2_35_dbm = $&m2a"
  echo "pim3_5p8_35_dbm = $&m8a"
  echo "pout_5p4_45_dbm = $&f4b"
  echo "pout_5p6_45_dbm = $&f6b"
  echo "pim3_5p2_45_dbm = $&m2b"
  echo "pim3_5p8_45_dbm = $&m8b"
  echo "gain_5p4_db = $&gain"
  echo "im3_window_db = $&wmax"
  echo "vce_max_v = $vcemax"
  echo "vce_min_v = $vcemin"
  echo "vce_max_settled_v = $ssmax"
  echo "vce_min_settled_v = $ssmin"
  echo "im3_slope_low = $&slo"
  echo "im3_slope_high = $&shi"
  echo "im3_slope = $&slope"
  if wmax < 0.2
    echo "iip3_low_35_dbm = $&iloa"
    echo "iip3_high_35_dbm = $&ihia"
    echo "iip3_low_dbm = $&ilob"
    echo "iip3_high_dbm = $&ihib"
    if abs(slo - 3) <= 0.3
      if abs(shi - 3) <= 0.3
        echo "iip3_dbm = $&iip3"
      else
        echo "twotone: im3 slope (5.8 GHz) $&shi is not 3 +- 0.3, no iip3_dbm"
      end
    else
      echo "twotone: im3 slope (5.2 GHz) $&slo is not 3 +- 0.3, no iip3_dbm"
    end
  else
    echo "twotone: IM3 moved $&wmax dB between the two 5 ns windows (not settled), no IM3 figures"
  end
else
  echo "twotone: a run failed or gave a non-finite level, nothing printed"
end
.endc
.end
