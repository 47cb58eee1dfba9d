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
* RO 15 ohm: makes the output lossy at low frequency (mu >= 1 at 0.5 GHz,
* design note 6) and S22 better in band, for 1.5 dB of gain; 10 ohm left
* mu 1.03 at fast, 1.35 V, -40 C once stage 2's gain below the band rose
* with its coil degeneration (design note 18)
XRO  e3 eo gnd rsil w=4u l=7.36u
* Cout 5 pF: 5.8 ohm at 5.5 GHz
XCOUT eo rfout cap_cmim w=57.7u l=57.7u
* wire loads (estimated wiring capacitance)
CW_B3 b3 gnd 10f
CW_E3 e3 gnd 20f
.ends lna_output
