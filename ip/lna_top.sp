* lna_top: liawake-lna, 3 to 8 GHz wideband LNA macro.
* Ports: vdd gnd rfin rfout en iref
.subckt lna_top vdd gnd rfin rfout en iref
XIN  rfin vb1 b1 e1 c1 ld1 cd vddsw gnd lna_input
XS2  cd out2 vb2 lp2 vddsw gnd lna_stage2
XOUT out2 rfout vb4 vddsw gnd lna_output
XB   vdd en iref vb1 vb2 vb4 sw_n b1 gnd lna_bias
XSW  vdd vddsw sw_n gnd lna_switch
* coils: lumped, Q = 10 at 5.5 GHz, outside the drawn core
* Ls 0.3 nH: sets the Gm phase lag (w gm Ls ~ 1.0 at 5.5 GHz, degenerated gm)
XLS  e1 gnd coil l=0.3n
* Ld 0.1 nH: with Cd puts f_H above the band
XLD  ld1 cd coil l=0.1n
* Lp 2 nH: shunt peaking of RL2, +3 dB at 8 GHz against stage 1's slope (R14)
XLP  vddsw lp2 coil l=2n
.ends lna_top
