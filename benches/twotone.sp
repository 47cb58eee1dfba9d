* twotone: third-order intermodulation of lna_top, tones at 5.4 and 5.6 GHz
* Two tones from a 50 ohm source into rfin, rfout into 50 ohm, at -35 and
* -45 dBm available per tone. Each level is a 20 ns transient of the same
* macro (alterparam and reset keep a mismatch sample's draw). The first
* 10 ns settle, and the rest is read by DFT on whole 5 ns periods, on which
* every product of the two tones falls into a 0.2 GHz bin. IIP3 counts only
* when both sidebands' IM3 rises at 3 +- 0.3 dB/dB and the two 5 ns windows
* agree within 0.2 dB. VCE is taken under the -35 dBm tones, over the whole
* run (the tones switch on at t = 0, as a burst does) and over the analysed
* span alone.
.include ip/lna_top.sp
* KLU: the default solver's figures in less time (not for .noise)
.option klu
.param pdbm=-35
* open-circuit amplitude for pdbm available from 50 ohm
.param pa={sqrt(8*50*1e-3*pwr(10,pdbm/10))}
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref dc 100u
v1 s1 0 dc 0 sin(0 {pa} 5.4e9)
v2 src s1 dc 0 sin(0 {pa} 5.6e9)
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc

* DFT grid: the step itself, 5 ns windows of n points, 10..20 ns analysed
let dt = 3.125e-12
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

  * fixed 3.125 ps steps, 58 a period: IIP3 within 0.05 dB and VCE within
  * 1.1 mV of 1 ps steps at the three corners' own points (design note 29).
  * The steps must stay uniform, because a cut step leaks the fundamentals'
  * interpolation error into the IM3 bins.
  tran 3.125p 20n 0 3.125p
  let tend = time[length(time)-1]
  if tend < tstop - 1e-13
    let ok = 0
    echo "twotone: transient at $lev dBm stopped at $&tend s"
  end

  * every step over 10..20 ns but the last, which lands on 20 ns
  let nt = length(time)
  let i0 = nt - floor(mean(time ge 10e-9 - dt/2)*nt + 0.5)
  let i1 = i0 + 1
  let i2 = nt - 3
  let i3 = nt - 2
  let steps = time[$&i1,$&i3] - time[$&i0,$&i2]
  let sdev = vecmax(abs(steps - dt))
  if sdev > dt/100
    let ok = 0
    echo "twotone: steps cut at $lev dBm, $&sdev s off the grid"
  end

  * VCE over the whole run and over 10..20 ns
  if $lev = -35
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
  * both windows together
  let ta = time[$&ia,$&ie]
  let va = v(rfout)[$&ia,$&ie]
  let sa = v(src)[$&ia,$&ie]
  * available power per tone, from the source's 5.4 GHz amplitude
  let re = 2*mean(sa*cos(2*pi*5.4e9*ta))
  let im = 2*mean(sa*sin(2*pi*5.4e9*ta))
  let pin = 10*log10((re^2 + im^2)/(8*50)/1e-3)
  if abs(pin - $lev) > 0.1
    let ok = 0
    echo "twotone: source at $&pin dBm, expected $lev"
  end
  set pin$lev = "$&pin"
  * output powers into 50 ohm
  foreach f 5.2 5.4 5.6 5.8
    let re = 2*mean(va*cos(2*pi*$f*1e9*ta))
    let im = 2*mean(va*sin(2*pi*$f*1e9*ta))
    let p = 10*log10((re^2 + im^2)/(2*50)/1e-3)
    set p$f$lev = "$&p"
  end
  * IM3 in each 5 ns window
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

* fundamentals and IM3 at each level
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
* IIP3 per sideband, against the adjacent fundamental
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
* every level and voltage finite (a NaN fails both tests)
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
