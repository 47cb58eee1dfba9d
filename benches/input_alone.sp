* input_alone: lna_input by itself with ideal neighbours, S11 at 5.5 GHz
* The drawn input stage must still match apart from the rest of the macro.
* Q1 is biased by its replica as in lna_bias (an ideal 312 uA into Q1R,
* RB1R and RE1R), the rail is vdd less the header's drop, Ls and Ld are
* ideal coils with their Q = 10 loss beside the emitter strap, and stage 2's
* input at cd is 0.2 pF in parallel with 1 kohm.
vsw vddsw 0 {vdd - 0.03}
ib vddsw vb1 dc 312u
XQ1R vb1 xb1 xe1 0 npn13G2 Nx=1
XRB1R vb1 xb1 0 rppd w=1u l=124u
XRE1R xe1 0 0 rsil w=1u l=2.7u
cv1 vb1 0 2p
* Ls 0.3 nH with 1.04 ohm (Q = 10 at 5.5 GHz) and the 0.3 ohm strap
rstrap e1 e1s 0.3
rls e1s e1l 1.04
lls e1l 0 0.3n
* Ld 0.1 nH with 0.35 ohm
rld ld1 ldm 0.35
lld ldm cd 0.1n
* stage 2's input, through Cc2
c2 cd 0 0.2p
r2 cd 0 1k
* the 50 ohm port
vs src 0 dc 0 ac 1
rs src rfin 50
x1 rfin vb1 e1 c1 ld1 cd vddsw 0 lna_input
.control
op
let ic1 = -1000*i(vsw) - 0.312
echo "ic1_ma = $&ic1"
ac lin 3 3e9 8e9
let zin = v(rfin)/((v(src) - v(rfin))/50)
let g = (zin - 50)/(zin + 50)
let s11 = db(g)
let s = s11[1]
let rz = real(zin[1])
let iz = imag(zin[1])
echo "s11_5p5_db = $&s"
echo "rezin_5p5_ohm = $&rz"
echo "imzin_5p5_ohm = $&iz"
.endc
.end
