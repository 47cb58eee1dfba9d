* sparams: S-parameters of lna_top, 50 ohm ports, 0.5 to 20 GHz
* The band figures are taken from 3 to 8 GHz by band.inc, which adds S21's
* ripple there and its highest from 0.5 to 2.4 GHz against the band; the
* stability figures (Rollett K, Edwards-Sinsky mu) over the whole sweep.
* lna.s2p is left in the run folder. An ac run from port 1 adds stage 1's
* gain to cd and the input resistance of stage 2 at 3 GHz.
.include ip/lna_top.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the bench's reference: 100 uA pushed into iref
iref 0 iref dc 100u
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
op
let vsw = v(x1.vddsw)
* each stage's collector current, from the one list of HBTs
.include hbts.inc
let ic1 = 0
foreach q $hbt_ic1
  let ic1 = ic1 + 1000*$q
end
let ic2 = 0
foreach q $hbt_ic2
  let ic2 = ic2 + 1000*$q
end
let ic3 = 0
foreach q $hbt_ic3
  let ic3 = ic3 + 1000*$q
end
let vddv = v(vdd)
let m1 = vddv - v(x1.vb1)
let m2 = vddv - v(x1.vb2)
let m4 = vddv - v(x1.vb4)
echo "ic1_ma = $&ic1"
echo "ic2_ma = $&ic2"
echo "ic3_ma = $&ic3"
echo "vddsw_v = $&vsw"
echo "margin_vb1_v = $&m1"
echo "margin_vb2_v = $&m2"
echo "margin_vb4_v = $&m4"
* the output sink's headroom: M4's VDS against its VDSAT
let m4vds = @n.x1.xout.xm4.nsg13_hv_nmos[vds]
let m4sat = @n.x1.xout.xm4.nsg13_hv_nmos[vdss]
let m4mar = m4vds - m4sat
echo "m4_vds_v = $&m4vds"
echo "m4_vds_margin_v = $&m4mar"
sp lin 196 0.5e9 20e9 0
let Rbase = 50
wrs2p lna.s2p
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
let s12 = db(s_1_2)
let zin = 50*(1+s_1_1)/(1-s_1_1)
let rzin = real(zin)
let dd = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(dd)^2)/(2*mag(s_1_2*s_2_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - dd*conj(s_1_1)) + mag(s_1_2*s_2_1))
.include band.inc
* 0.1 GHz steps: index 25 is 3 GHz, 50 is 5.5 GHz, 75 is 8 GHz
let b12 = s12[25,75]
let s12max = vecmax(b12)
let kmin = vecmin(k)
let mumin = vecmin(mu)
let rzmin = vecmin(rzin)
let s21mid = s21[50]
echo "s12_max_db = $&s12max"
echo "s21_5p5_db = $&s21mid"
echo "k_min = $&kmin"
echo "mu_min = $&mumin"
echo "rezin_min_ohm = $&rzmin"
let rz8 = rzin[75]
echo "rezin_8_ohm = $&rz8"
* Av1 and Rin2: an ac run driven from port 1 (50 ohm source)
ac lin 3 3e9 8e9
let av1 = db(v(x1.cd)/v(x1.xin.b1))
* stage 2's input admittance: the current through the kit's 55 mohm series
* resistor inside Cc2's cap_cmim (its node 1), over v(cd)
let yin2 = (v(x1.cd) - v(x1.xs2.xcc2.1))/0.055/v(x1.cd)
let rin2 = 1/real(yin2)
* Cd: the cmim, the wiring and stage 2's input, w Cd = Im(Ycd), Ycd the
* admittance from cd to gnd: Ld's current (the lumped coil of lna_top)
* over v(cd), since no vector inside a device of a drawn cell survives
* extraction
let ycd = i(l.x1.xld.l1)/v(x1.cd)
let rneed = 10/imag(ycd)
let a3 = av1[0]
let a5 = av1[1]
let a8 = av1[2]
let r3 = rin2[0]
let n3 = rneed[0]
echo "av1_3_db = $&a3"
echo "av1_5p5_db = $&a5"
echo "av1_8_db = $&a8"
echo "rin2_3_ohm = $&r3"
echo "rin2_need_ohm = $&n3"
.endc
.end
