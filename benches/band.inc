* band.inc: S21, S11 and S22 in the band and below it, by frequency
* works on the current plot's frequency and dB vectors s21, s11 and s22,
* by frequency value; a garbled sweep prints no figure, only why
let band_from = 3e9
let band_to = 8e9
let below_from = 0.5e9
let below_to = 2.4e9
* the points of a lin sweep may miss an edge by a rounding: 1 ppm slack
let band_slack = 1e-6

let band_f = real(frequency)
let band_n = length(band_f)
let band_ok = 1
if length(s21) ne band_n or length(s11) ne band_n or length(s22) ne band_n
  echo "band figures withheld: s21, s11 and s22 do not have one value at each frequency"
  let band_ok = 0
end

* x - x is 0 for a finite x only
if band_ok gt 0.5
  let band_finite = ((band_f - band_f) eq 0) * ((s21 - s21) eq 0) * ((s11 - s11) eq 0) * ((s22 - s22) eq 0)
  if vecmin(band_finite) lt 0.5
    echo "band figures withheld: the sweep holds a value that is not a finite number"
    let band_ok = 0
  end
end

if band_ok gt 0.5
  let band_in = (band_f ge band_from*(1-band_slack)) * (band_f le band_to*(1+band_slack))
  let below_in = (band_f ge below_from*(1-band_slack)) * (band_f le below_to*(1+band_slack))
  if vecmax(band_in) lt 0.5
    echo "band figures withheld: the sweep has no point from 3 to 8 GHz"
    let band_ok = 0
  else
    if vecmax(below_in) lt 0.5
      echo "band figures withheld: the sweep has no point from 0.5 to 2.4 GHz"
      let band_ok = 0
    end
  end
end

* two ranges with a point each: at least two points
if band_ok gt 0.5
  let band_step = band_f[1 , band_n-1] - band_f[0 , band_n-2]
  if vecmin(band_step) le 0
    echo "band figures withheld: the frequency does not rise from point to point"
    let band_ok = 0
  end
end

if band_ok gt 0.5
  let band_first = band_f[0]
  let band_last = band_f[band_n-1]
  if band_first gt below_from*(1+band_slack) or band_last lt band_to*(1-band_slack)
    echo "band figures withheld: the sweep does not span 0.5 to 8 GHz"
    let band_ok = 0
  end
end

* outside a range, a point takes the vector's extreme on the other side
if band_ok gt 0.5
  let band_s21_min = vecmin(band_in*s21 + (1-band_in)*vecmax(s21))
  let band_s21_max = vecmax(band_in*s21 + (1-band_in)*vecmin(s21))
  let band_s11_max = vecmax(band_in*s11 + (1-band_in)*vecmin(s11))
  let band_s22_max = vecmax(band_in*s22 + (1-band_in)*vecmin(s22))
  let below_s21_max = vecmax(below_in*s21 + (1-below_in)*vecmin(s21))
  let band_ripple = band_s21_max - band_s21_min
  let band_below = below_s21_max - band_s21_min
  echo "s21_min_db = $&band_s21_min"
  echo "s21_max_db = $&band_s21_max"
  echo "s11_max_db = $&band_s11_max"
  echo "s22_max_db = $&band_s22_max"
  echo "s21_ripple_db = $&band_ripple"
  echo "s21_below_db = $&band_below"
end
