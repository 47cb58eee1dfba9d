* modelparams: small-signal quantities of lna_top's devices at the operating point
* Every figure is a device quantity at the corner and its temperature, never
* a gain, and model/params.py makes the model's parameters of them. The
* devices are read by their schematic names, so the blocks are the
* schematic ones (signoff sim --schematic in make model-params, ip/*.sp in
* the model bench). The drawn cells' extraction is capacitance only and
* moves no DC current, and model/params.py adds its wiring.
.include ip/lna_top.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the bench's reference: 100 uA pushed into iref (as in sparams)
iref 0 iref dc 100u
* the RF ports, DC-blocked inside: 50 ohm each
rs rfin 0 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
op
.include hbts.inc
*
* the HBTs, lumped by stage
* each stage's instances in parallel (benches/hbts.inc), rbi from the
* summed gx
foreach g 1 2 3
  if $g = 1
    set lst = ( $hbt_q1 )
  end
  if $g = 2
    set lst = ( $hbt_q2 )
  end
  if $g = 3
    set lst = ( $hbt_q3 )
  end
  let n = 0
  let ic = 0
  let gm = 0
  let go = 0
  let gpi = 0
  let gmu = 0
  let gx = 0
  let cbe = 0
  let cbex = 0
  let cbc = 0
  let cbcx = 0
  let cbep = 0
  let cbcp = 0
  let cbeo = 0
  let cbco = 0
  let grbx = 0
  let gre = 0
  let grcx = 0
  let grci = 0
  let grbp = 0
  let grs = 0
  let gsub = 0
  let csub = 0
  let dtk = 0
  foreach i $lst
    let n = n + 1
    let ic = ic + @q.{$i}.qnpn13g2[ic]
    let gm = gm + @q.{$i}.qnpn13g2[gm]
    let go = go + @q.{$i}.qnpn13g2[go]
    let gpi = gpi + @q.{$i}.qnpn13g2[gpi]
    let gmu = gmu + @q.{$i}.qnpn13g2[gmu]
    let gx = gx + @q.{$i}.qnpn13g2[gx]
    let cbe = cbe + @q.{$i}.qnpn13g2[cbe]
    let cbex = cbex + @q.{$i}.qnpn13g2[cbex]
    let cbc = cbc + @q.{$i}.qnpn13g2[cbc]
    let cbcx = cbcx + @q.{$i}.qnpn13g2[cbcx]
    let cbep = cbep + @q.{$i}.qnpn13g2[cbep]
    let cbcp = cbcp + @q.{$i}.qnpn13g2[cbcp]
    let cbeo = cbeo + @{$i}:npn13g2_nx_vbic[cbeo]
    let cbco = cbco + @{$i}:npn13g2_nx_vbic[cbco]
*   the device's own temperature: ambient plus the thermal node's rise
    let rise = v({$i}.t)
    let dtk = dtk + rise
    let rt = (@q.{$i}.qnpn13g2[temp] + 273.15 + rise)/(@{$i}:npn13g2_nx_vbic[tnom] + 273.15)
    let xrb = @{$i}:npn13g2_nx_vbic[xrb]
    let xre = @{$i}:npn13g2_nx_vbic[xre]
    let xrc = @{$i}:npn13g2_nx_vbic[xrc]
    let xrs = @{$i}:npn13g2_nx_vbic[xrs]
    let grbx = grbx + 1/(@{$i}:npn13g2_nx_vbic[rbx]*rt^xrb)
    let gre = gre + 1/(@{$i}:npn13g2_nx_vbic[re]*rt^xre)
    let grcx = grcx + 1/(@{$i}:npn13g2_nx_vbic[rcx]*rt^xrc)
    let grci = grci + 1/(@{$i}:npn13g2_nx_vbic[rci]*rt^xrc)
    let grbp = grbp + 1/@{$i}:npn13g2_nx_vbic[rbp]
    let grs = grs + 1/(@{$i}:npn13g2_nx_vbic[rs]*rt^xrs)
    let gsub = gsub + 1/@r.{$i}.rsub[resistance]
    let csub = csub + @c.{$i}.csub[capacitance]
  end
  let rbi = 1/gx
  let rbx = 1/grbx
  let re = 1/gre
  let rcx = 1/grcx
  let rci = 1/grci
  let rbp = 1/grbp
  let rsu = 1/grs
  let rsub = 1/gsub
  let dtk = dtk/n
  echo "q{$g}_n = $&n"
  echo "q{$g}_ic = $&ic"
  echo "q{$g}_dt_k = $&dtk"
  echo "q{$g}_gm = $&gm"
  echo "q{$g}_go = $&go"
  echo "q{$g}_gpi = $&gpi"
  echo "q{$g}_gmu = $&gmu"
  echo "q{$g}_cbe = $&cbe"
  echo "q{$g}_cbex = $&cbex"
  echo "q{$g}_cbc = $&cbc"
  echo "q{$g}_cbcx = $&cbcx"
  echo "q{$g}_cbep = $&cbep"
  echo "q{$g}_cbcp = $&cbcp"
  echo "q{$g}_cbeo = $&cbeo"
  echo "q{$g}_cbco = $&cbco"
  echo "q{$g}_rbx = $&rbx"
  echo "q{$g}_rbi = $&rbi"
  echo "q{$g}_re = $&re"
  echo "q{$g}_rcx = $&rcx"
  echo "q{$g}_rci = $&rci"
  echo "q{$g}_rbp = $&rbp"
  echo "q{$g}_rs = $&rsu"
  echo "q{$g}_rsub = $&rsub"
  echo "q{$g}_csub = $&csub"
end
*
* rsil and rppd
* r_dc, not r_ac: r_ac leaves out the end resistances and read 3 to 15 %
* low against an ac run of the resistor alone (design note 24); the end
* capacitance is the kit's ca times a1 plus cp times p1
* RE1 is Q1's 16 ballasts, lumped like Q1: in parallel, end caps summed
set rnames = ( rb1 rc1 rd rb2 re2 rf rl2 rs2 rb3 ro )
set rinst = ( x1.xin.xrb1 x1.xin.xrc1 x1.xin.xrd x1.xs2.xrb2 x1.xs2.xre2 x1.xs2.xrf x1.xs2.xrl2 x1.xrs2 x1.xout.xrb3 x1.xout.xro )
set rmods = ( res_rppd rmod_rsil rmod_rsil res_rppd rmod_rsil rmod_rsil rmod_rsil rmod_rsil res_rppd res_rppd )
let k = 0
foreach i $rinst
  let k = k + 1
  set kk = "$&k"
  set md = $rmods[$kk]
  let r = @n.{$i}.nr1[r_dc]
  let ce = @{$i}:{$md}[ca]*@n.{$i}.nr1[a1]*1e12 + @{$i}:{$md}[cp]*@n.{$i}.nr1[p1]*1e6
  echo "$rnames[$kk]_r = $&r"
  echo "$rnames[$kk]_cend = $&ce"
end
let gre1 = 0
let ce = 0
foreach s a b c d e f g h i j k l m n o p
  set i = x1.xin.xre1{$s}
  let gre1 = gre1 + 1/@n.{$i}.nr1[r_dc]
  let ce = ce + @{$i}:rmod_rsil[ca]*@n.{$i}.nr1[a1]*1e12 + @{$i}:rmod_rsil[cp]*@n.{$i}.nr1[p1]*1e6
end
let r = 1/gre1
echo "re1_r = $&r"
echo "re1_cend = $&ce"
*
* cmims and wire loads
set cnames = ( cin cfb cd cc2 cf cs2 csh cc3 cout )
set cinst = ( x1.xin.xcin x1.xin.xcfb x1.xin.xcd x1.xs2.xcc2 x1.xs2.xcf x1.xcs2 x1.xcsh x1.xout.xcc3 x1.xout.xcout )
let k = 0
foreach i $cinst
  let k = k + 1
  set kk = "$&k"
  let c = @c.{$i}.c1[capacitance]
  echo "$cnames[$kk]_c = $&c"
end
echo "cw_b2_c = $&@c.x1.xs2.cw_b2[capacitance]"
echo "cw_o2_c = $&@c.x1.xs2.cw_o2[capacitance]"
echo "cw_b3_c = $&@c.x1.xout.cw_b3[capacitance]"
echo "cw_e3_c = $&@c.x1.xout.cw_e3[capacitance]"
*
* coils and the emitter strap
foreach c ls ld le2 lp lsh lo
  set i = x1.x{$c}
  let l = @l.{$i}.l1[inductance]
  let r = @r.{$i}.r1[resistance]
  echo "{$c}_l = $&l"
  echo "{$c}_r = $&r"
end
echo "rstrap_r = $&@r.x1.rstrap[resistance]"
*
* PSP devices in the signal path
* m4: the output sink, drain on e3, gate on vb4; hdr: the rail's header,
* drain on vddsw, gate on sw_n (it carries every collector's signal current
* to vdd, so vddsw is not an AC ground: ~1 ohm at 5.5 GHz with the decap).
* Their resistors are per finger in the op vectors (lp_*); nf in parallel
set pnames = ( m4 hdr )
set pdevs = ( n.x1.xout.xm4.nsg13_hv_nmos n.x1.xsw.xmh.nsg13_hv_pmos )
let k = 0
foreach dev $pdevs
  let k = k + 1
  set kk = "$&k"
  set pn = $pnames[$kk]
  foreach q gm gmb gds cdd cdg cdb cgd cgg cgb cbd cbg cbb cgdol cgsol cjd cjs
    let x = @{$dev}[$q]
    echo "{$pn}_$q = $&x"
  end
  let nf = @{$dev}[nf]
  foreach q rg rbulk rwell rjund rjuns
    let x = @{$dev}[lp_$q]/nf
    echo "{$pn}_$q = $&x"
  end
end
* the rail's decap, the pulldown's drain on vddsw, and what else is on
* sw_n: the drains of XPSW, XMPU (PMOS, off) and XSNS (the header's slew
* mirror, a cascode: its conductance is left out), and XMPD's gate
echo "cr_c = $&@c.x1.xsw.xcr.c1[capacitance]"
set dev = n.x1.xsw.xmpd.nsg13_hv_nmos
let cv = @{$dev}[cdd] + @{$dev}[cjd]
let cs = @{$dev}[cgg] + @{$dev}[cgdol] + @{$dev}[cgsol]
let gs = 0
foreach dev n.x1.xb.xpsw.nsg13_hv_pmos n.x1.xb.xmpu.nsg13_hv_pmos n.x1.xb.xsns.nsg13_hv_nmos
  let cs = cs + @{$dev}[cdd] + @{$dev}[cgdol] + @{$dev}[cjd]
end
let gs = @n.x1.xb.xpsw.nsg13_hv_pmos[gds] + @n.x1.xb.xmpu.nsg13_hv_pmos[gds]
echo "vddsw_c = $&cv"
echo "swn_c = $&cs"
echo "swn_g = $&gs"
* vb4 besides M4: M4R, a diode (gate and drain on vb4: its conductance
* gm + gds and the charge of both terminals against vb4), and XMP4's drain
set dev = n.x1.xb.xm4r.nsg13_hv_nmos
let g4 = @{$dev}[gm] + @{$dev}[gds]
let c4 = @{$dev}[cgg] - @{$dev}[cgd] + @{$dev}[cdd] - @{$dev}[cdg] + @{$dev}[cgsol] + @{$dev}[cjd]
set dev = n.x1.xb.xmp4.nsg13_hv_pmos
let g4 = g4 + @{$dev}[gds]
let c4 = c4 + @{$dev}[cdd] + @{$dev}[cgdol] + @{$dev}[cjd]
echo "vb4_g = $&g4"
echo "vb4_c = $&c4"
.endc
.end
