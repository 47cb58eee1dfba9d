* lna_output: emitter follower into 50 ohm
* Q3's base is fed from vddsw through RB3 and its collector sits on vddsw,
* so VCE3 = VBE3 + IB3 RB3 in every state, and M4 keeps ~0.3 V at 1.35 V,
* -40 C (no vb3 and no RC3).
.subckt lna_output out2 rfout vb4 vddsw gnd
* Cc3 1 pF: 29 ohm at 5.5 GHz against Q3's high input impedance
XCC3 out2 b3 cap_cmim w=26u l=26u
* RB3 2.1 kohm: ~20 mV drop at IB3; 2.1k (Cc3 + Cpi3) ~ 2 ns at wake
XRB3 vddsw b3 gnd rppd w=1u l=8u
* Q3: 3 x Nx=6 at 2.7 mA each: re + 1/gm ~ 4.5 ohm; 2 x Nx=4 lost
* 1.9 dB into 50 ohm and set IIP3 (design note 4)
XQ3A vddsw b3 e3 gnd npn13G2 Nx=6
XQ3B vddsw b3 e3 gnd npn13G2 Nx=6
XQ3C vddsw b3 e3 gnd npn13G2 Nx=6
* M4: hv NMOS sink, 8 mA; 600 um keeps it saturated at VDS ~ 0.45 V
* (1.35 V, -40 C); mirrored from M4R in lna_bias
XM4  e3 vb4 gnd gnd sg13_hv_nmos w=600u l=0.45u ng=60
* RO 23 ohm, rppd: the output's real part at 8 GHz, 31 ohm at fast, 1.65 V,
* -40 C against the 26 that S22 <= -10 dB needs, and the loss below the band
* that keeps mu >= 1 (design note 6). rsil (15 ohm before) spreads +-14 % and
* 3100 ppm/K, rppd +-10 % and 170 ppm/K, so fewer ohms cover the box; each
* ohm costs ~0.1 dB of S21 at 8 GHz
XRO  e3 eo gnd rppd w=20u l=1.5u
* Cout 1.5 pF: with Lo at rfout (lna_top) a high-pass L-section that steps
* the real part up (tt: 33 ohm at 8 GHz, 43 at 3 GHz); without Lo, 10 pF
* needed 3 ohm more RO and kept the gain below the band
XCOUT eo rfout cap_cmim w=31.5u l=31.5u
* wire loads (estimated wiring capacitance)
CW_B3 b3 gnd 10f
CW_E3 e3 gnd 20f
.ends lna_output
