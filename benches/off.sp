* off: supply current of lna_top with en low
* Prints (locked name): off_ua, the mean vdd current over the last 100 ns of
* a 300 ns transient from an en-low operating point with iref on (100 uA);
* and off_iref0_ua, the same with iref stopped.
* Taken from a transient, not from the operating point: a failed operating
* point silently turns into a transient one in ngspice.
.include ip/lna_top.sp
* irefon = 1: the reference's 100 uA flows into iref; 0: stopped
.param irefon=1
vdd vdd 0 {vdd}
ven en 0 0
iref 0 iref dc {irefon*100u}
* RF ports terminated in 50 ohm, no tone
rs rfin 0 50
rl rfout 0 50
x1 vdd 0 rfin rfout en iref lna_top
.save v(vdd) i(vdd)
.control
* 1. iref on
tran 1n 300n
meas tran ioff avg i(vdd) from=200n to=300n
let offua = -1e6*ioff
echo "off_ua = $&offua"
* 2. iref stopped
alterparam irefon=0
reset
tran 1n 300n
meas tran ioff0 avg i(vdd) from=200n to=300n
let off0ua = -1e6*ioff0
echo "off_iref0_ua = $&off0ua"
.endc
.end
