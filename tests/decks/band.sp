* band: known sweeps through benches/band.inc
* Each case makes its vectors in a plot of its own, states its answer in
* "expect" lines and includes the fragment (tests/decks/deck_tests.py holds
* what it prints against them). f is the frequency in GHz.
* a netlist and an analysis, so that batch mode runs the deck
r1 1 0 1
.op
.control
let huge = 1e200*1e200
let notnum = huge - huge

* S21 30 - 2f: 24 dB at 3 GHz, 14 dB at 8 GHz, 29 dB at 0.5 GHz
echo "case falling"
echo "expect s21_min_db 14"
echo "expect s21_max_db 24"
echo "expect s21_ripple_db 10"
echo "expect s21_below_db 15"
echo "expect s11_max_db -12"
echo "expect s22_max_db -8"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

* S21 10 + 1.5f: 14.5 dB at 3 GHz, 22 dB at 8 GHz, 13.6 dB at 2.4 GHz
echo "case rising"
echo "expect s21_min_db 14.5"
echo "expect s21_max_db 22"
echo "expect s21_ripple_db 7.5"
echo "expect s21_below_db -0.9"
echo "expect s11_max_db -8"
echo "expect s22_max_db -10"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 10 + 1.5*f
let s11 = -5 - f
let s22 = f - 18
.include ../../benches/band.inc

* falling on a 0.2 GHz grid from 0.4 GHz: 0.4 GHz lies below the range,
* so the highest S21 there is 28.8 dB at 0.6 GHz
echo "case coarse"
echo "expect s21_min_db 14"
echo "expect s21_max_db 24"
echo "expect s21_ripple_db 10"
echo "expect s21_below_db 14.8"
echo "expect s11_max_db -12"
echo "expect s22_max_db -8"
setplot new
compose frequency start=0.4e9 stop=10e9 step=0.2e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

* falling, with the points at 2.4, 3 and 8 GHz a rounding outside their ranges
echo "case rounded"
echo "expect s21_min_db 14"
echo "expect s21_max_db 24"
echo "expect s21_ripple_db 10"
echo "expect s21_below_db 15"
echo "expect s11_max_db -12"
echo "expect s22_max_db -8"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let frequency[19] = 2.4e9*(1 + 1e-9)
let frequency[25] = 3e9*(1 - 1e-9)
let frequency[75] = 8e9*(1 + 1e-9)
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

* the falling sweep from 20 GHz down
echo "case descending"
echo "expect withheld: the frequency does not rise"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let frequency = 20.5e9 - frequency
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

echo "case repeated"
echo "expect withheld: the frequency does not rise"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let frequency[100] = frequency[99]
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

* frequency in GHz where Hz is read
echo "case gigahertz"
echo "expect withheld: the sweep has no point from 3 to 8 GHz"
setplot new
compose frequency start=0.5 stop=20 step=0.1
let f = frequency
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

echo "case band-gap"
echo "expect withheld: the sweep has no point from 3 to 8 GHz"
setplot new
compose frequency values 0.5e9 1e9 2.4e9 8.5e9 20e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

echo "case below-gap"
echo "expect withheld: the sweep has no point from 0.5 to 2.4 GHz"
setplot new
compose frequency values 0.3e9 2.6e9 3e9 5e9 8e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

echo "case late-start"
echo "expect withheld: the sweep does not span 0.5 to 8 GHz"
setplot new
compose frequency start=1e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

echo "case early-stop"
echo "expect withheld: the sweep does not span 0.5 to 8 GHz"
setplot new
compose frequency start=0.5e9 stop=7.9e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

* S22 not a number at 15.5 GHz, outside both ranges
echo "case s22-nan"
echo "expect withheld: the sweep holds a value that is not a finite number"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
let s22[150] = notnum
.include ../../benches/band.inc

* S21 minus infinity at 5.5 GHz
echo "case s21-infinite"
echo "expect withheld: the sweep holds a value that is not a finite number"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s21[50] = -huge
let s11 = f - 20
let s22 = -5 - f
.include ../../benches/band.inc

echo "case frequency-nan"
echo "expect withheld: the sweep holds a value that is not a finite number"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s22 = -5 - f
let frequency[10] = notnum
.include ../../benches/band.inc

* S11 stops at 10.5 GHz
echo "case short-s11"
echo "expect withheld: s21, s11 and s22 do not have one value at each frequency"
setplot new
compose frequency start=0.5e9 stop=20e9 step=0.1e9
let f = frequency/1e9
let s21 = 30 - 2*f
let s11 = f - 20
let s11 = s11[0 , 100]
let s22 = -5 - f
.include ../../benches/band.inc
.endc
.end
