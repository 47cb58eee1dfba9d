* coil: lumped on-chip coil, L in series with R for Q = 10 at 5.5 GHz
* The coils stay outside the drawn core; R = 2 pi 5.5e9 L / 10.
.subckt coil a b l=1n
l1 a m {l}
r1 m b {2*3.14159265*5.5e9*l/10}
.ends coil
