* wake: enable transient of lna_top with a 5.5 GHz tone, -40 dBm available
* Prints (locked names): wake_ns wake_gain_db settled_db vce_max_v power_mw
* ic1_ma ic2_ma ic3_ma; and for the review table: wake1_ns wake2_ns (each
* edge), end1_db end2_db (gain over each on period's last 50 ns),
* ref_settled_db, vce_q1_v vce_q2_v vce_q3_v vce_q1r_v vce_q2r_v, iref_ua;
* and for the datasheet idd_settle_ns (the supply current's settling to 1 %
* after the first edge, averaged over each tone period).
* Writes wake.dat (the wake run's gain and supply current, one row every
* 0.2 ns) in its run folder, for the model's fit and the datasheet.
*
* Two transients, same corner, supply, temperature and tone:
* 1. reference: en and iref on from t=0 (an en-high operating point), 110 ns;
*    its mean gain over 10..110 ns is the final gain (wake_gain_db), and its
*    two 50 ns halves must agree within 0.1 dB (ref_settled_db).
* 2. wake: from an en-low operating point with iref stopped (review case 1:
*    the macro wakes from zero bias and its iref line charges inside the
*    wake): en and iref on 50..400 ns, off 400..500 ns (R9's 100 ns of
*    sleep), on 500..750 ns, off to 800 ns.
* Lengths: a run's time is its number of steps, one a grid point, so each
* period is as short as its figures allow (design notes 26 and 27). The
* first on period holds the power's window (300..400 ns: the supply current
* settled to 1 % at most 217 ns after en over the box, CI of 856a1d7) and a
* bias that creeps (the planted fault slow_vb1); the second its wake
* (<= 150 ns) and its two 50 ns windows; in the last sleep the highest VCE
* came 3..6 ns after en fell, and its last 50 ns stayed 0.3 V or more below
* that. 910 ns in all, in place of 1060 (and 1300 before note 26).
* Gain = output amplitude over the source's available amplitude (half its
* open-circuit amplitude, taken from node src), so a matched, linear macro
* reads S21. Amplitudes are one-period DFTs at 5.5 GHz on a uniform grid of
* 32 points a period, slid one point at a time (the gain of every one-period
* window that ends on a grid point). At 32 points a period the reference
* reads 0.08 dB below the sp analysis at tt on the schematic; on the
* extracted core at tt, 32 and 64 points differ by 0.093 dB.
* wake_ns is the later of the two wakes, each from en's 50 % point to the end
* of the last window outside +-1 dB of the final gain within that on period.
* It is printed only if the final gain is >= 12 dB, each edge left the band
* (the macro moved), each on period's last two 50 ns windows agree within
* 0.1 dB (settled_db, the larger of the two), and each on period ends within
* 1 dB of the final gain (review finding R9). Otherwise a line says why.
* vce_max_v: collector node minus emitter node of every npn13G2 in lna_top,
* over both runs (every state: off, waking, on, sleep, re-wake).
.include ip/lna_top.sp
* KLU in place of ngspice's default sparse solver: on the 150/1150 ns
* schedule it printed the same figures to 6 digits at the three corners'
* own points, its factor time half the default's, ~20 % less time in all
* (the noise bench keeps the default: kit notes)
.option klu
* Newton's tolerance 1e-3 in place of the project's 1e-4: the step is held
* at the grid's 5.68 ps, so the tolerance sets only the iterations a step;
* at tt's own point wake_ns moved 0.006 ns and power_mw 0.014 mW, in 16 %
* less time (design note 27)
.option reltol=1e-3
* ena = 1: en and iref high from t=0 (reference run); ena = 0: the wake run
.param ena=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 {ena*vdd} 50n {ena*vdd} 51n {vdd} 400n {vdd} 401n 0 500n 0
+ 501n {vdd} 750n {vdd} 751n 0)
* the reference's 100 uA, switched with en; viref measures it for the power
iref 0 irefs pwl(0 {ena*100u} 50n {ena*100u} 51n 100u 400n 100u 401n 0 500n 0
+ 501n 100u 750n 100u 751n 0)
viref irefs iref 0
* 5.5 GHz tone, -40 dBm available from 50 ohm: open-circuit amplitude
* 2 sqrt(2 * 50 ohm * 1e-7 W) = 6.325 mV
vs src 0 dc 0 sin(0 6.3246m 5.5g)
rs src rfin 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
* save only what the figures use (after each reset, which clears the list):
* tone, supply, en, and the HBT pins and collector currents (benches/hbts.inc)
.include hbts.inc
* grid: 32 points a 5.5 GHz period; the grid step is also the largest time
* step, so the tone is resolved (see the head of this file for its error)
let f0 = 5.5e9
let np = 32
let dt = 1/f0/np
*
* ---------------- 1. reference run: on from t=0 ----------------
alterparam ena=1
reset
save v(en) v(src) v(rfout) v(vdd) i(vdd) i(viref) $hbt_nodes $hbt_ic1 $hbt_ic2 $hbt_ic3
tran $&dt 110n 0 $&dt
* VCE of every HBT, from its pins (collector node minus emitter node)
let refvce = -10
foreach q $hbt_vce
  if vecmax($q) gt refvce
    let refvce = vecmax($q)
  end
end
* linearize makes a new plot: carry the scalars over as variables
set s_refvce = "$&refvce"
linearize v(src) v(rfout)
let n = length(time)
let k = vector(n)
let wt = 2*pi*f0*time
* one-period DFT amplitudes, windows ending at grid points np..n-1
let ia = np
let ib = n-1
let ja = 0
let jb = n-1-np
let cs = avg(v(rfout)*cos(wt))*(k+1)
let sn = avg(v(rfout)*sin(wt))*(k+1)
let ao = 2/np*sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
let cs = avg(v(src)*cos(wt))*(k+1)
let sn = avg(v(src)*sin(wt))*(k+1)
let as = 2/np*sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
* the window ending at time t has index t/dt - np; the tone starts at t=0,
* so the final gain is the mean over windows ending in 10..110 ns
let m10 = floor(10n/dt+0.5) - np
let m60 = floor(60n/dt+0.5) - np
let m110 = floor(110n/dt+0.5) - np
let ain = mean(as[m10 , m110])/2
let fin = mean(ao[m10 , m110])/ain
let fdb = 20*log10(fin)
let rs1 = 20*log10(mean(ao[m10 , m60])/ain)
let rs2 = 20*log10(mean(ao[m60 , m110])/ain)
let refset = abs(rs2-rs1)
* keep the reference's figures across the next run
set s_ain = "$&ain"
set s_fdb = "$&fdb"
set s_refset = "$&refset"
destroy all
*
* ---------------- 2. wake run: from en low, iref stopped ----------------
alterparam ena=0
reset
save v(en) v(src) v(rfout) v(vdd) i(vdd) i(viref) $hbt_nodes $hbt_ic1 $hbt_ic2 $hbt_ic3
tran $&dt 800n 0 $&dt
let refvce = $s_refvce
* en's 50 % points
let vh = v(vdd)[0]/2
meas tran t50a when v(en)=$&vh rise=1
meas tran t50b when v(en)=$&vh rise=2
* supply power and collector currents over the last 100 ns of the first on
* period; the iref pin's current counts in the power (plan)
meas tran ivdd avg i(vdd) from=300n to=400n
meas tran irefm avg i(viref) from=300n to=400n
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
meas tran ic1avg avg ic1v from=300n to=400n
meas tran ic2avg avg ic2v from=300n to=400n
meas tran ic3avg avg ic3v from=300n to=400n
let vddv = v(vdd)[0]
let pmw = 1000*vddv*(irefm - ivdd)
let ic1ma = 1000*ic1avg
let ic2ma = 1000*ic2avg
let ic3ma = 1000*ic3avg
let irefua = 1e6*irefm
* VCE of every HBT over the whole run: off, waking, on, sleep, re-wake,
* the highest of each stage (Q1 x16, Q2, Q3, Q1R, Q2R: benches/hbts.inc)
let vq_q1 = -10
let vq_q2 = -10
let vq_q3 = -10
let vq_q1r = -10
let vq_q2r = -10
foreach q $hbt_vce_q1
  if vecmax($q) gt vq_q1
    let vq_q1 = vecmax($q)
  end
end
foreach q $hbt_vce_q2
  if vecmax($q) gt vq_q2
    let vq_q2 = vecmax($q)
  end
end
foreach q $hbt_vce_q3
  if vecmax($q) gt vq_q3
    let vq_q3 = vecmax($q)
  end
end
foreach q $hbt_vce_q1r
  if vecmax($q) gt vq_q1r
    let vq_q1r = vecmax($q)
  end
end
foreach q $hbt_vce_q2r
  if vecmax($q) gt vq_q2r
    let vq_q2r = vecmax($q)
  end
end
let vq1 = vq_q1
let vq2 = vq_q2
let vq3 = vq_q3
let vq1r = vq_q1r
let vq2r = vq_q2r
let vcemax = vq1
foreach v vq2 vq3 vq1r vq2r
  if $v gt vcemax
    let vcemax = $v
  end
end
* the reference run (on from t=0) counts too
if refvce gt vcemax
  let vcemax = refvce
end
echo "vce_max_v = $&vcemax"
echo "vce_q1_v = $&vq1"
echo "vce_q2_v = $&vq2"
echo "vce_q3_v = $&vq3"
echo "vce_q1r_v = $&vq1r"
echo "vce_q2r_v = $&vq2r"
echo "power_mw = $&pmw"
echo "iref_ua = $&irefua"
echo "ic1_ma = $&ic1ma"
echo "ic2_ma = $&ic2ma"
echo "ic3_ma = $&ic3ma"
set s_t50a = "$&t50a"
set s_t50b = "$&t50b"
linearize v(rfout) i(vdd)
let ain = $s_ain
let fdb = $s_fdb
let refset = $s_refset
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
let ao = 2/np*sqrt((cs[ia , ib]-cs[ja , jb])^2 + (sn[ia , ib]-sn[ja , jb])^2)
* (1e-9: no log of zero if the output is exactly flat)
let gdb = 20*log10(ao/ain + 1e-9)
let te = time[ia , ib]
* the supply current over one tone period (the tone's ripple averaged out):
* idd_settle_ns is en's first 50 % point to the last window, within the
* first on period, more than 1 % from its mean over 300..400 ns
let ci = avg(-i(vdd))*(k+1)
let iw = (ci[ia , ib]-ci[ja , jb])/np
let m4 = floor(300n/dt+0.5) - np
let m5 = floor(400n/dt+0.5) - np
let ifin = mean(iw[m4 , m5])
let ma = ceil(t50a/dt)
let iout = abs(iw[ma , m5] - ifin) gt 0.01*ifin
let iset = 1e9*(vecmax(iout*te[ma , m5]) - t50a)
echo "idd_settle_ns = $&iset"
* the envelope for the model's fit and the datasheet's plot: wake.dat in
* the run folder, one row every 0.2 ns: the end of each one-period window
* (s), its gain (dB) and its mean supply current (A); en as in the deck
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
*
* one on period at a time: windows that start at or after en's 50 % point
* and end by the period's end (en's next fall starts at 400 and 750 ns)
let ta = t50a
let tb = 400n
let ma = ceil(ta/dt)
let mb = floor(tb/dt+0.5) - np
let out = abs(gdb[ma , mb] - fdb) gt 1
let moved1 = vecmax(out)
let wake1 = 1e9*(vecmax(out*te[ma , mb]) - ta)
let w1 = floor(300n/dt+0.5) - np
let w2 = floor(350n/dt+0.5) - np
let g1 = 20*log10(mean(ao[w1 , w2])/ain)
let g2 = 20*log10(mean(ao[w2 , mb])/ain)
let set1 = abs(g2-g1)
let gend1 = g2
let ta = t50b
let tb = 750n
let ma = ceil(ta/dt)
let mb = floor(tb/dt+0.5) - np
let out = abs(gdb[ma , mb] - fdb) gt 1
let moved2 = vecmax(out)
let wake2 = 1e9*(vecmax(out*te[ma , mb]) - ta)
let w1 = floor(650n/dt+0.5) - np
let w2 = floor(700n/dt+0.5) - np
let g1 = 20*log10(mean(ao[w1 , w2])/ain)
let g2 = 20*log10(mean(ao[w2 , mb])/ain)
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
*
* the conditions of R9; an edge's own time is printed only where they hold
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
