* misuse: review case 2 (iref lost while on) and R6 (en high, no iref)
* Prints: iref_loss_vce_max_v (every HBT of x1, whole run),
* iref_loss_vddsw_v (the rail 100 ns after iref stops), iref_loss_rail_ns
* (iref's edge to the rail below vdd/2), iref_on_ic1_ma and iref_on_vddsw_v
* (the on state just before the loss); noiref_vddsw_max_v and
* noiref_vce_max_v (en high from t=0, no iref), noiref_edge_vddsw_max_v
* (en rising at 20 ns, no iref).
* Three macros in one transient, each on its own en and iref:
*   x1  en high from t=0 (an en-high operating point), iref 100 uA until
*       200 ns, then stopped with a 1 ns fall
*   x2  en high from t=0, iref pin open (a 0 A source)
*   x3  en low at t=0, rising at 20 ns (1 ns edge), iref pin open
* A figure that could not be measured is not printed: the run must reach
* its end, x1 must be on before the loss (Q1 above 2.5 mA and the rail
* within 0.1 V of vdd), or no iref_loss figure is printed.
.include ip/lna_top.sp
vdd vdd 0 {vdd}
ven1 en1 0 {vdd}
iref1 0 iref1 pwl(0 100u 200n 100u 201n 0)
ven2 en2 0 {vdd}
iref2 0 iref2 dc 0
ven3 en3 0 pwl(0 0 20n 0 21n {vdd})
iref3 0 iref3 dc 0
* rfin grounded through 50 ohm, rfout into 50 ohm: no tone, the bias only
rs1 rfin1 0 50
rl1 rfout1 0 50
rs2 rfin2 0 50
rl2 rfout2 0 50
rs3 rfin3 0 50
rl3 rfout3 0 50
x1 vdd 0 rfin1 rfout1 en1 iref1 lna_top
x2 vdd 0 rfin2 rfout2 en2 iref2 lna_top
x3 vdd 0 rfin3 rfout3 en3 iref3 lna_top
* save only the HBT pins, the rails and Q1's collector currents
.save v(vdd) v(x1.vddsw) v(x2.vddsw) v(x3.vddsw)
.save v(x1.c1) v(x1.xin.ea) v(x1.xin.eb) v(x1.xin.ec) v(x1.xin.ed)
.save v(x1.xin.ee) v(x1.xin.ef) v(x1.xin.eg) v(x1.xin.eh)
.save v(x1.out2) v(x1.xs2.e2) v(x1.xout.e3) v(x1.vb1) v(x1.xb.xe1)
.save v(x1.vb2) v(x1.xb.xe2)
.save v(x2.c1) v(x2.xin.ea) v(x2.out2) v(x2.xs2.e2) v(x2.xout.e3)
.save @q.x1.xin.xq1a.qnpn13g2[ic] @q.x1.xin.xq1b.qnpn13g2[ic]
.save @q.x1.xin.xq1c.qnpn13g2[ic] @q.x1.xin.xq1d.qnpn13g2[ic]
.save @q.x1.xin.xq1e.qnpn13g2[ic] @q.x1.xin.xq1f.qnpn13g2[ic]
.save @q.x1.xin.xq1g.qnpn13g2[ic] @q.x1.xin.xq1h.qnpn13g2[ic]
.control
* npts and tend are set first in the const plot, so a transient that
* failed (no time vector, or an empty one) still reads as zero points
let npts = 0
let tend = 0
* 20 ps steps: the loss detector and the header edge act within ns
tran 20p 400n 0 20p
let npts = length(time)
if npts > 1
  let tend = time[length(time)-1]
end
if tend < 399.9e-9
  echo "misuse: the transient did not reach 400 ns, nothing measured"
  quit
end
let vddv = v(vdd)[0]
* every HBT of x1: Q1 (8), Q2 (4, one collector and one emitter node),
* Q3 (3, likewise), Q1R, Q2R
let vce = 0*vector(12)
let vce[0] = vecmax(v(x1.c1)-v(x1.xin.ea))
let vce[1] = vecmax(v(x1.c1)-v(x1.xin.eb))
let vce[2] = vecmax(v(x1.c1)-v(x1.xin.ec))
let vce[3] = vecmax(v(x1.c1)-v(x1.xin.ed))
let vce[4] = vecmax(v(x1.c1)-v(x1.xin.ee))
let vce[5] = vecmax(v(x1.c1)-v(x1.xin.ef))
let vce[6] = vecmax(v(x1.c1)-v(x1.xin.eg))
let vce[7] = vecmax(v(x1.c1)-v(x1.xin.eh))
let vce[8] = vecmax(v(x1.out2)-v(x1.xs2.e2))
let vce[9] = vecmax(v(x1.vddsw)-v(x1.xout.e3))
let vce[10] = vecmax(v(x1.vb1)-v(x1.xb.xe1))
let vce[11] = vecmax(v(x1.vb2)-v(x1.xb.xe2))
let vcemax = vecmax(vce)
* the on state before the loss
let ic1 = 1000*(@q.x1.xin.xq1a.qnpn13g2[ic] + @q.x1.xin.xq1b.qnpn13g2[ic] + @q.x1.xin.xq1c.qnpn13g2[ic] + @q.x1.xin.xq1d.qnpn13g2[ic] + @q.x1.xin.xq1e.qnpn13g2[ic] + @q.x1.xin.xq1f.qnpn13g2[ic] + @q.x1.xin.xq1g.qnpn13g2[ic] + @q.x1.xin.xq1h.qnpn13g2[ic])
* (find at a time inside the run cannot fail; -1 marks a missing value)
let m_ic1on = -1
let m_vswon = -1
meas tran m_ic1on find ic1 at=190n
meas tran m_vswon find v(x1.vddsw) at=190n
let ic1on = m_ic1on
let vswon = m_vswon
* the rail 100 ns after the loss
let m_vsw300 = -1
meas tran m_vsw300 find v(x1.vddsw) at=300n
let vsw300 = m_vsw300
* first time after iref's edge (200.5 ns) with the rail below vdd/2; a
* rail that never falls leaves tfall at 1 s and no figure is printed
let below = (time gt 200.5e-9) * (v(x1.vddsw) lt vddv/2)
let tfall = vecmin(time + (1 - below))
* x2 and x3: the rail must stay off with no iref
let sw2max = vecmax(v(x2.vddsw))
let sw3max = vecmax(v(x3.vddsw))
let vce2 = 0*vector(3)
let vce2[0] = vecmax(v(x2.c1)-v(x2.xin.ea))
let vce2[1] = vecmax(v(x2.out2)-v(x2.xs2.e2))
let vce2[2] = vecmax(v(x2.vddsw)-v(x2.xout.e3))
let vce2max = vecmax(vce2)
if ic1on > -0.5
  echo "iref_on_ic1_ma = $&ic1on"
end
if vswon > -0.5
  echo "iref_on_vddsw_v = $&vswon"
end
let ison = 0
if ic1on > 2.5
  if vswon > vddv - 0.1
    let ison = 1
  end
end
if ison > 0.5
  echo "iref_loss_vce_max_v = $&vcemax"
  if vsw300 > -0.5
    echo "iref_loss_vddsw_v = $&vsw300"
  end
  if tfall < 399.9e-9
    let tns = (tfall - 200.5e-9)*1e9
    echo "iref_loss_rail_ns = $&tns"
  end
else
  echo "misuse: x1 was not on before the loss, no iref_loss figure"
end
echo "noiref_vddsw_max_v = $&sw2max"
echo "noiref_vce_max_v = $&vce2max"
echo "noiref_edge_vddsw_max_v = $&sw3max"
.endc
.end
