* wake: lna_top waking from zero bias, with a 5.5 GHz tone at -40 dBm available
* The gain is the output's amplitude over the source's available amplitude
* (half the open-circuit one at src), each a one-period DFT on a uniform grid,
* window by window, so a matched linear macro reads S21 and the grid's
* interpolation divides out. A reference run starts at the en-high operating
* point: its mean gain over 10..110 ns is the final gain, its two 50 ns
* halves must agree within 0.1 dB, and its supply current over the same
* window gives the power. The wake run starts at the en-low operating point
* with iref stopped, so the iref line charges inside the wake. en and iref
* rise at 10 ns, fall at 260 ns, rise again after 100 ns of sleep and fall at
* 610 ns. wake_ns is the later of the two wakes, each from en's 50 % point to
* the end of the last window outside 1 dB of the final gain in its on period.
* It is printed only when the final gain is 12 dB or more, each edge left the
* band, each on period's last two 50 ns windows agree within 0.1 dB and each
* ends within 1 dB of the final gain; otherwise a line says why. VCE is
* taken on every HBT over both runs. wake1_energy_pj and wake2_energy_pj
* are the energy each wake draws from vdd above the settled supply current
* (wake_energy.inc).
.include ip/lna_top.sp
.option klu
* the steps are the grid, so the Newton tolerance sets only the iterations a
* step, and trap keeps the tone's amplitude that gear damps at 16 points a
* period (design notes 28 and 39)
.option reltol=1e-3 method=trap
.param ena=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 {ena*vdd} 10n {ena*vdd} 11n {vdd} 260n {vdd} 261n 0 360n 0
+ 361n {vdd} 610n {vdd} 611n 0)
iref 0 irefs pwl(0 {ena*100u} 10n {ena*100u} 11n 100u 260n 100u 261n 0 360n 0
+ 361n 100u 610n 100u 611n 0)
viref irefs iref 0
* open-circuit amplitude 2 sqrt(2 * 50 ohm * 1e-7 W)
vs src 0 dc 0 sin(0 6.3246m 5.5g)
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
.include hbts.inc
let f0 = 5.5e9
let np = 16
let dt = 1/f0/np

* reference run
alterparam ena=1
reset
save v(en) v(src) v(rfout) v(vdd) i(vdd) i(viref) $hbt_nodes $hbt_ic1 $hbt_ic2 $hbt_ic3
tran $&dt 110n 0 $&dt
let refvce = -10
foreach q $hbt_vce
  if vecmax($q) gt refvce
    let refvce = vecmax($q)
  end
end
meas tran ivdd avg i(vdd) from=10n to=110n
meas tran irefm avg i(viref) from=10n to=110n
let ic1v = 0
foreach q $hbt_ic1
  let ic1v = ic1v + $q
end
let ic2v = 0
foreach q $hbt_ic2
  let ic2v = ic2v + $q
end
let ic3v = 0
foreach q $hbt_ic3
  let ic3v = ic3v + $q
end
meas tran ic1avg avg ic1v from=10n to=110n
meas tran ic2avg avg ic2v from=10n to=110n
meas tran ic3avg avg ic3v from=10n to=110n
let vddv = v(vdd)[0]
let pmw = 1000*vddv*(irefm - ivdd)
let ic1ma = 1000*ic1avg
let ic2ma = 1000*ic2avg
let ic3ma = 1000*ic3avg
let irefua = 1e6*irefm
let ifin = -ivdd
* linearize starts a new plot: the scalars travel as variables
set s_refvce = "$&refvce"
set s_ifin = "$&ifin"
echo "power_mw = $&pmw"
echo "iref_ua = $&irefua"
echo "ic1_ma = $&ic1ma"
echo "ic2_ma = $&ic2ma"
echo "ic3_ma = $&ic3ma"
linearize v(src) v(rfout)
let n = length(time)
let k = vector(n)
let wt = 2*pi*f0*time
let ia = np
let ib = n-1
let ja = 0
let jb = n-1-np
let cs = avg(v(rfout)*cos(wt))*(k+1)
let sn = avg(v(rfout)*sin(wt))*(k+1)
let ao = sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
let cs = avg(v(src)*cos(wt))*(k+1)
let sn = avg(v(src)*sin(wt))*(k+1)
let as = sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
let gr = 2*ao/as
* the window ending at time t has index t/dt - np
let m10 = floor(10n/dt+0.5) - np
let m60 = floor(60n/dt+0.5) - np
let m110 = floor(110n/dt+0.5) - np
let fdb = 20*log10(mean(gr[m10 , m110]))
let rs1 = 20*log10(mean(gr[m10 , m60]))
let rs2 = 20*log10(mean(gr[m60 , m110]))
let refset = abs(rs2-rs1)
set s_fdb = "$&fdb"
set s_refset = "$&refset"
destroy all

* wake run
alterparam ena=0
reset
save v(en) v(src) v(rfout) v(vdd) i(vdd) $hbt_nodes
tran $&dt 630n 0 $&dt
let vh = v(vdd)[0]/2
meas tran t50a when v(en)=$&vh rise=1
meas tran t50b when v(en)=$&vh rise=2
* highest VCE of each stage, then of all
let vq1 = -10
let vq2 = -10
let vq3 = -10
let vq1r = -10
let vq2r = -10
foreach q $hbt_vce_q1
  if vecmax($q) gt vq1
    let vq1 = vecmax($q)
  end
end
foreach q $hbt_vce_q2
  if vecmax($q) gt vq2
    let vq2 = vecmax($q)
  end
end
foreach q $hbt_vce_q3
  if vecmax($q) gt vq3
    let vq3 = vecmax($q)
  end
end
foreach q $hbt_vce_q1r
  if vecmax($q) gt vq1r
    let vq1r = vecmax($q)
  end
end
foreach q $hbt_vce_q2r
  if vecmax($q) gt vq2r
    let vq2r = vecmax($q)
  end
end
let vcemax = $s_refvce
foreach v vq1 vq2 vq3 vq1r vq2r
  if $v gt vcemax
    let vcemax = $v
  end
end
echo "vce_max_v = $&vcemax"
echo "vce_q1_v = $&vq1"
echo "vce_q2_v = $&vq2"
echo "vce_q3_v = $&vq3"
echo "vce_q1r_v = $&vq1r"
echo "vce_q2r_v = $&vq2r"
set s_t50a = "$&t50a"
set s_t50b = "$&t50b"
let vsup = v(vdd)[0]
set s_vsup = "$&vsup"
linearize v(src) v(rfout) i(vdd)
let fdb = $s_fdb
let refset = $s_refset
let ifin = $s_ifin
let t50a = $s_t50a
let t50b = $s_t50b
let n = length(time)
let k = vector(n)
let wt = 2*pi*f0*time
let ia = np
let ib = n-1
let ja = 0
let jb = n-1-np
let cs = avg(v(rfout)*cos(wt))*(k+1)
let sn = avg(v(rfout)*sin(wt))*(k+1)
let ao = sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
let cs = avg(v(src)*cos(wt))*(k+1)
let sn = avg(v(src)*sin(wt))*(k+1)
let as = sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
let gr = 2*ao/as
let gdb = 20*log10(gr + 1e-9)
let te = time[ia , ib]

* supply current over each tone period, and its settling to 1 % of the
* reference's after the first edge
let ci = avg(-i(vdd))*(k+1)
let iw = (ci[ia , ib]-ci[ja , jb])/np
let ma = ceil(t50a/dt)
let mb = floor(260n/dt+0.5) - np
let iout = abs(iw[ma , mb] - ifin) gt 0.01*ifin
let ilast = vecmax(iout*te[ma , mb])
if iout[length(iout)-1] lt 0.5
  let iset = 1e9*(ilast - t50a)
  echo "idd_settle_ns = $&iset"
else
  echo "idd_settle_ns withheld: the supply current is not within 1 % at the end of the first on period"
end

* each wake's energy above the settled current, to where the current settles
let energy_vdd = $s_vsup
let energy_from = t50a
let energy_to = 260n
set energy_name = wake1_energy_pj
.include wake_energy.inc
let energy_from = t50b
let energy_to = 610n
set energy_name = wake2_energy_pj
.include wake_energy.inc

* wake.dat for the model's fit and the datasheet: the end of each window,
* its gain and its mean supply current, every 0.2 ns
set p_wake = $curplot
let tw0 = te[0]
let tw1 = te[length(te)-1]
set s_tw0 = "$&tw0"
set s_tw1 = "$&tw1"
setplot new
set p_win = $curplot
let tw = {$p_wake}.te
let gw = {$p_wake}.gdb
let iww = {$p_wake}.iw
setscale tw
setplot new
compose time_s start=$s_tw0 stop=$s_tw1 step=0.2n
let gain_db = interpolate({$p_win}.gw)
let idd_a = interpolate({$p_win}.iww)
set wr_singlescale
set wr_vecnames
wrdata wake.dat gain_db idd_a
unset wr_singlescale
unset wr_vecnames
setplot $p_wake

* each on period: windows from en's 50 % point to the period's end
let ta = t50a
let ma = ceil(ta/dt)
let mb = floor(260n/dt+0.5) - np
let out = abs(gdb[ma , mb] - fdb) gt 1
let moved1 = vecmax(out)
let wake1 = 1e9*(vecmax(out*te[ma , mb]) - ta)
let w1 = floor(160n/dt+0.5) - np
let w2 = floor(210n/dt+0.5) - np
let g1 = 20*log10(mean(gr[w1 , w2]))
let g2 = 20*log10(mean(gr[w2 , mb]))
let set1 = abs(g2-g1)
let gend1 = g2
let ta = t50b
let ma = ceil(ta/dt)
let mb = floor(610n/dt+0.5) - np
let out = abs(gdb[ma , mb] - fdb) gt 1
let moved2 = vecmax(out)
let wake2 = 1e9*(vecmax(out*te[ma , mb]) - ta)
let w1 = floor(510n/dt+0.5) - np
let w2 = floor(560n/dt+0.5) - np
let g1 = 20*log10(mean(gr[w1 , w2]))
let g2 = 20*log10(mean(gr[w2 , mb]))
let set2 = abs(g2-g1)
let gend2 = g2
let settled = set1
if set2 gt set1
  let settled = set2
end
let wake = wake1
if wake2 gt wake1
  let wake = wake2
end

* the conditions; an edge's own time is printed only where they hold
let okf = 1
if fdb lt 12
  echo "wake_ns withheld: final gain below 12 dB"
  let okf = 0
end
if refset gt 0.1
  echo "wake_ns withheld: the reference run did not settle to 0.1 dB"
  let okf = 0
end
let ok1 = okf
if moved1 lt 0.5
  echo "wake_ns withheld: the gain never left the 1 dB band after the first edge"
  let ok1 = 0
end
if set1 gt 0.1
  echo "wake_ns withheld: the first on period did not settle to 0.1 dB"
  let ok1 = 0
end
if abs(gend1-fdb) gt 1
  echo "wake_ns withheld: the first on period ends outside 1 dB of the final gain"
  let ok1 = 0
end
let ok2 = okf
if moved2 lt 0.5
  echo "wake_ns withheld: the gain never left the 1 dB band after the second edge"
  let ok2 = 0
end
if set2 gt 0.1
  echo "wake_ns withheld: the second on period did not settle to 0.1 dB"
  let ok2 = 0
end
if abs(gend2-fdb) gt 1
  echo "wake_ns withheld: the second on period ends outside 1 dB of the final gain"
  let ok2 = 0
end
echo "wake_gain_db = $&fdb"
echo "ref_settled_db = $&refset"
echo "settled_db = $&settled"
echo "end1_db = $&gend1"
echo "end2_db = $&gend2"
if ok1 gt 0.5
  echo "wake1_ns = $&wake1"
end
if ok2 gt 0.5
  echo "wake2_ns = $&wake2"
end
if ok1*ok2 gt 0.5
  echo "wake_ns = $&wake"
end
.endc
.end
