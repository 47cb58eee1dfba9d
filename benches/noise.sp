* noise: noise figure of lna_top from .noise, 3 to 8 GHz
* The source and load resistors are noiseless and the source's 290 K noise
* is added by hand, F = 1 + inoise^2 / (4 k 290 K 50 ohm), because ngspice
* 45 takes a resistor's noise temperature as temp in C plus TNOM in K. At tt
* a source made noisy at a true 290 K gave the same NF to 1e-4 dB. The
* default matrix solver stays, since KLU breaks .noise. nf.dat (NF against
* frequency) is left in the run folder.
.include ip/lna_top.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the bench's reference: 100 uA pushed into iref (a current source is noiseless)
iref 0 iref dc 100u
* 50 ohm source, noiseless (its 290 K noise is added in the control block)
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
* 50 ohm load, noiseless
rl rfout 0 50 noisy=0
x1 vdd 0 rfin rfout en iref lna_top
.control
* 0.1 GHz steps: index 0 is 3 GHz, 25 is 5.5 GHz, 50 is 8 GHz
noise v(rfout) vs lin 51 3e9 8e9
setplot noise1
let npts = length(frequency)
let fsrc = 4*1.380649e-23*290*50
let fnum = 1 + inoise_spectrum^2/fsrc
let nf = 10*log10(fnum)
* NF against frequency for the datasheet: nf.dat in the run folder
set wr_singlescale
set wr_vecnames
wrdata nf.dat nf
let nfmax = vecmax(nf)
let nfmid = nf[25]
let nf3 = nf[0]
let nf8 = nf[50]
let f25 = frequency[25]
* print nothing unless the sweep has all its points, 5.5 GHz at index 25,
* and every NF is a finite positive number below 100 dB
let nfmin = vecmin(nf)
* a NaN anywhere makes the mean NaN, which fails both tests below
let nfmean = mean(nf)
if nfmean > 0
else
  let nfmin = -1
end
if nfmean < 100
else
  let nfmin = -1
end
if npts = 51
  if abs(f25 - 5.5e9) < 1e3
    if nfmin > 0
      if nfmax < 100
        echo "nf_max_db = $&nfmax"
        echo "nf_5p5_db = $&nfmid"
        echo "nf_3_db = $&nf3"
        echo "nf_8_db = $&nf8"
      else
        echo "noise: NF out of range, nothing printed"
      end
    else
      echo "noise: NF not positive, nothing printed"
    end
  else
    echo "noise: 5.5 GHz not at index 25, nothing printed"
  end
else
  echo "noise: sweep incomplete, nothing printed"
end
.endc
.end
