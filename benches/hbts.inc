* hbts.inc: the HBTs of lna_top (instance x1) for every bench, in one place
* Included inside a .control block, it only sets lists: each HBT's collector
* node minus its emitter node, by stage (hbt_vce_q1 .. hbt_vce_q2r) and all
* together (hbt_vce); the nodes those use (hbt_nodes, for save); each stage's
* collector currents (hbt_ic1 .. hbt_ic3); and each stage's instances
* (hbt_q1 .. hbt_q3) for op vectors. Q1 is 16 Nx=1 instances, each on its
* own ballast (emitters ea..ep); Q2's four and Q3's three share their pins.
set hbt_vce_q1 = ( v(x1.c1)-v(x1.xin.ea) v(x1.c1)-v(x1.xin.eb) v(x1.c1)-v(x1.xin.ec) v(x1.c1)-v(x1.xin.ed) v(x1.c1)-v(x1.xin.ee) v(x1.c1)-v(x1.xin.ef) v(x1.c1)-v(x1.xin.eg) v(x1.c1)-v(x1.xin.eh) v(x1.c1)-v(x1.xin.ei) v(x1.c1)-v(x1.xin.ej) v(x1.c1)-v(x1.xin.ek) v(x1.c1)-v(x1.xin.el) v(x1.c1)-v(x1.xin.em) v(x1.c1)-v(x1.xin.en) v(x1.c1)-v(x1.xin.eo) v(x1.c1)-v(x1.xin.ep) )
set hbt_vce_q2 = ( v(x1.out2)-v(x1.xs2.e2) )
set hbt_vce_q3 = ( v(x1.vddsw)-v(x1.xout.e3) )
set hbt_vce_q1r = ( v(x1.vb1)-v(x1.xb.xe1) )
set hbt_vce_q2r = ( v(x1.vb2)-v(x1.xb.xe2) )
set hbt_vce = ( $hbt_vce_q1 $hbt_vce_q2 $hbt_vce_q3 $hbt_vce_q1r $hbt_vce_q2r )
set hbt_nodes = ( v(x1.c1) v(x1.xin.ea) v(x1.xin.eb) v(x1.xin.ec) v(x1.xin.ed) v(x1.xin.ee) v(x1.xin.ef) v(x1.xin.eg) v(x1.xin.eh) v(x1.xin.ei) v(x1.xin.ej) v(x1.xin.ek) v(x1.xin.el) v(x1.xin.em) v(x1.xin.en) v(x1.xin.eo) v(x1.xin.ep) v(x1.out2) v(x1.xs2.e2) v(x1.vddsw) v(x1.xout.e3) v(x1.vb1) v(x1.xb.xe1) v(x1.vb2) v(x1.xb.xe2) )
set hbt_ic1 = ( @q.x1.xin.xq1a.qnpn13g2[ic] @q.x1.xin.xq1b.qnpn13g2[ic] @q.x1.xin.xq1c.qnpn13g2[ic] @q.x1.xin.xq1d.qnpn13g2[ic] @q.x1.xin.xq1e.qnpn13g2[ic] @q.x1.xin.xq1f.qnpn13g2[ic] @q.x1.xin.xq1g.qnpn13g2[ic] @q.x1.xin.xq1h.qnpn13g2[ic] @q.x1.xin.xq1i.qnpn13g2[ic] @q.x1.xin.xq1j.qnpn13g2[ic] @q.x1.xin.xq1k.qnpn13g2[ic] @q.x1.xin.xq1l.qnpn13g2[ic] @q.x1.xin.xq1m.qnpn13g2[ic] @q.x1.xin.xq1n.qnpn13g2[ic] @q.x1.xin.xq1o.qnpn13g2[ic] @q.x1.xin.xq1p.qnpn13g2[ic] )
set hbt_ic2 = ( @q.x1.xs2.xq2a.qnpn13g2[ic] @q.x1.xs2.xq2b.qnpn13g2[ic] @q.x1.xs2.xq2c.qnpn13g2[ic] @q.x1.xs2.xq2d.qnpn13g2[ic] )
set hbt_ic3 = ( @q.x1.xout.xq3a.qnpn13g2[ic] @q.x1.xout.xq3b.qnpn13g2[ic] @q.x1.xout.xq3c.qnpn13g2[ic] )
set hbt_q1 = ( x1.xin.xq1a x1.xin.xq1b x1.xin.xq1c x1.xin.xq1d x1.xin.xq1e x1.xin.xq1f x1.xin.xq1g x1.xin.xq1h x1.xin.xq1i x1.xin.xq1j x1.xin.xq1k x1.xin.xq1l x1.xin.xq1m x1.xin.xq1n x1.xin.xq1o x1.xin.xq1p )
set hbt_q2 = ( x1.xs2.xq2a x1.xs2.xq2b x1.xs2.xq2c x1.xs2.xq2d )
set hbt_q3 = ( x1.xout.xq3a x1.xout.xq3b x1.xout.xq3c )
