* bias_alone: lna_bias by itself, waking from zero bias into ideal loads
* The drawn bias cell must still wake within its share of the 150 ns: vb1
* is timed from en's 50 % point to its last excursion beyond 2 mV of its
* value at 300 ns. vb1 drives RB1 (2 kohm) into Cin plus Q1's base (5.5 pF),
* vb2 drives RB2 (5 kohm) into Cc2 plus Q2's base (1.4 pF), vb4 sees M4's
* gate (1 pF) and sw_n the header's gate (25 pF). en and iref rise at 20 ns.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 21n {vdd})
iref 0 iref pwl(0 0 20n 0 21n 100u)
rb1 vb1 b1 2k
cb1 b1 0 5.5p
rb2 vb2 b2 5k
cb2 b2 0 1.4p
c4 vb4 0 1p
csw sw_n 0 25p
x1 vdd en iref vb1 vb2 vb4 sw_n 0 lna_bias
.control
tran 20p 300n 0 20p
let tend = time[length(time)-1]
if tend < 299.9e-9
  echo "bias_alone: the transient did not reach 300 ns, nothing measured"
  quit
end
let vh = v(vdd)[0]/2
meas tran t50 when v(en)=$&vh rise=1
let n = length(time)
let f1 = v(vb1)[n-1]
let f2 = v(vb2)[n-1]
let f4 = v(vb4)[n-1]
let off = abs(v(vb1) - f1) gt 2m
let tlast = vecmax(off*time)
let tset = 1e9*(tlast - t50)
let swlo = (time gt t50) * (v(sw_n) lt 0.2)
let tsw = vecmin(time + (1 - swlo))
if tsw < 299e-9
  let tswns = 1e9*(tsw - t50)
  echo "swn_low_ns = $&tswns"
end
echo "vb1_final_v = $&f1"
echo "vb2_final_v = $&f2"
echo "vb4_final_v = $&f4"
if tlast < 250e-9
  echo "vb1_settle_ns = $&tset"
else
  echo "bias_alone: vb1 not settled by 250 ns, no settling time"
end
.endc
.end
