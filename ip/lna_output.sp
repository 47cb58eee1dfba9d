* lna_output: emitter follower into 50 ohm.
* Ports: out2 rfout vb4 vddsw gnd
*   out2  stage 2's output   rfout  RF output (DC-blocked by Cout)
*   vb4   gate bias of the hv NMOS sink, from lna_bias
* Q3's base is fed from vddsw through RB3 and its collector sits on vddsw,
* so VCE3 = VBE3 + IB3 RB3 in every state, and M4 keeps >= 0.3 V at
* 1.35 V, -40 C (review case 3: no vb3, no RC3).
.subckt lna_output out2 rfout vb4 vddsw gnd
* Cc3 600 fF: 48 ohm at 5.5 GHz against Q3's high input impedance
XCC3 out2 b3 cap_cmim w=20u l=20u
* RB3 2.1 kohm: 15 mV drop at IB3; 2.1k (Cc3 + Cpi3) ~ 2 ns at wake
XRB3 vddsw b3 gnd rppd w=1u l=8u
* Q3: 2 x Nx=4 at 3 mA each (0.75 mA per Nx): 1/gm ~ 4 ohm into 50 ohm
XQ3A vddsw b3 e3 gnd npn13G2 Nx=4
XQ3B vddsw b3 e3 gnd npn13G2 Nx=4
* M4: hv NMOS sink, 6 mA at Vdsat ~ 0.15 V; 1:60 mirror of M4R in lna_bias
XM4  e3 vb4 gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30
* Cout 5 pF: 5.8 ohm at 5.5 GHz
XCOUT e3 rfout cap_cmim w=57.7u l=57.7u
* wire loads (estimated wiring capacitance)
CW_B3 b3 gnd 10f
CW_E3 e3 gnd 20f
.ends lna_output
