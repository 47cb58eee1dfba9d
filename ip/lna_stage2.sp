* lna_stage2: second common-emitter stage with rsil shunt feedback.
* Ports: cd out2 vb2 lp2 vddsw gnd
*   cd   input, AC-coupled from stage 1's Cd node   out2  output to the follower
*   vb2  bias from lna_bias, through RB2             lp2   RL2's top, to Lp in lna_top
* Typical Q2 current 4 mA; Rin2 >= 10/(w Cd) at 3 GHz so stage 2 is part of
* Cd and no load on it (R1).
.subckt lna_stage2 cd out2 vb2 lp2 vddsw gnd
* Cc2 1.35 pF: > 5x Q2's degenerated input capacitance
XCC2 cd b2 cap_cmim w=30u l=30u
* RB2 2.6 kohm base feed: high against 1/(w Cd) ~ 200 ohm at 3 GHz
XRB2 vb2 b2 gnd rppd w=1u l=10u
* Q2: 4 x Nx=4 (Nx 16, 0.25 mA per Nx): low rb, its noise is referred
* through Av1, which is least at 8 GHz (R13)
XQ2A out2 b2 e2 gnd npn13G2 Nx=4
XQ2B out2 b2 e2 gnd npn13G2 Nx=4
XQ2C out2 b2 e2 gnd npn13G2 Nx=4
XQ2D out2 b2 e2 gnd npn13G2 Nx=4
* RE2 15 ohm: gm RE2 ~ 2.3 sets stage 2's IIP3 in volts at b2 (R11);
* more costs NF at 8 GHz
XRE2 e2 gnd gnd rsil w=4u l=7.5u
* Rf 3.3 kohm in series with Cf 1 pF: rsil shunt feedback, AC only, so
* the replica alone sets b2's DC
XRF  out2 fb gnd rsil w=0.5u l=235u
XCF  fb b2 cap_cmim w=26u l=26u
* RL2 98 ohm: 0.4 V drop at 4 mA; Lp in lna_top lifts the top of the band
XRL2 lp2 out2 gnd rsil w=2u l=27u
* wire loads (estimated wiring capacitance)
CW_B2 b2 gnd 10f
CW_O2 out2 gnd 10f
.ends lna_stage2
