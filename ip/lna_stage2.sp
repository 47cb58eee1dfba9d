* lna_stage2: second common-emitter stage with rsil shunt feedback
* Typical Q2 current 5 mA. Its noise reaches rfin through Av1, which is
* least at 8 GHz, so its degeneration is mostly a coil (noiseless) and
* partly RE2. Rin2 at 3 GHz is about half of 10/(w Cd) since design note
* 18: its real part is mostly the coil's wT Le2, which makes no noise.
.subckt lna_stage2 cd out2 vb2 lp2 le2 vddsw gnd
* Cc2 1.35 pF: > 5x Q2's degenerated input capacitance
XCC2 cd b2 cap_cmim w=30u l=30u
* RB2 5 kohm base feed: high against 1/(w Cd) ~ 100 ohm at 3 GHz
XRB2 vb2 b2 gnd rppd w=1u l=19u
* Q2: 4 x Nx=4 (Nx 16, 0.31 mA per Nx): rb ~ 7 ohm
XQ2A out2 b2 e2 gnd npn13G2 Nx=4
XQ2B out2 b2 e2 gnd npn13G2 Nx=4
XQ2C out2 b2 e2 gnd npn13G2 Nx=4
XQ2D out2 b2 e2 gnd npn13G2 Nx=4
* RE2 4.7 ohm in series with Le2 (0.35 nH, 12 ohm at 5.5 GHz): Le2 was
* 0.55 nH until the flat band took its rise at 8 GHz (design note 37);
* RE2 + R(Le2) stays 5.9 ohm, so RE2R in lna_bias still copies the DC
* emitter path (design notes 5 and 18)
XRE2 e2 le2 gnd rsil w=4u l=1.4u
* Rf 13.7 kohm in series with Cf 0.2 pF: shunt feedback, AC only (the
* replica alone sets b2's DC; corner 58 MHz); kept weak so that Rin2 stays
* >= 10/(w Cd). Cf 1 pF, Miller-multiplied by stage 2's gain, held b2's
* wake settling at ~40 ns tau through RB2 (design note 17)
* Rf in rsil, as the specification asks: its ~70 fF to the substrate on
* out2 and fb (design note 7) costs 0.15 dB of NF and 1.1 dB of S21 at
* slow, 85 C, 8 GHz against an rppd Rf (design note 18)
XRF  out2 fb gnd rsil w=0.5u l=1000u
XCF  fb b2 cap_cmim w=11.5u l=11.5u
* RL2 81 ohm: 0.4 V drop at 5 mA; Lp in lna_top lifts the top of the band
XRL2 lp2 out2 gnd rsil w=2u l=22u
* wire loads (estimated wiring capacitance)
CW_B2 b2 gnd 10f
CW_O2 out2 gnd 10f
.ends lna_stage2
