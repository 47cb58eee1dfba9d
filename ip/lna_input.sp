* lna_input: npn13G2 common-emitter input stage, matched through its Ccb
* Yin = jw Ccb (1 + Gm ZL) + jw Cpi + 1/RB1, with Gm = gm/(1 + jw gm Ls) and
* ZL = RC1 || (Rd + jw Ld + 1/(jw Cd)). Gm ZL lags by 90 + phi degrees:
* G ~ w (Ccb + Cpi) cot(phi) is the noiseless real part (Cd/(Gm Ccb) in
* series form) and the Miller term turns inductive enough to cancel Cpi.
* Typical Q1 current 5 mA (16 x 0.31 mA), set by the replica in lna_bias.
.subckt lna_input rfin vb1 e1 c1 ld1 cd vddsw gnd
* DC block: 5 pF, 10.6 ohm at 3 GHz; RB1 (Cin + Cpi) ~ 10 ns at wake;
* top plate (first) on b1: the Metal5 bottom plate's ~30 fF to substrate
* lands on rfin, not on b1 (layout/core.py)
XCIN  b1 rfin  cap_cmim w=57.7u l=57.7u
* base feed 2 kohm: ~0.1 dB of NF and 0.5 mS of Re[Yin] (1.5 kohm cost
* 0.04 dB more at 8 GHz); the replica copies its drop (RB1R = 16 RB1)
XRB1  vb1 b1 gnd rppd w=1u l=7.5u
* Cfb 150 fF: with Q1's own ~15 fF it makes Ccb; more lowers Av1 and Re[Zin]
XCFB  b1 c1 cap_cmim w=10u l=10u
* Q1: 16 separate Nx=1 instances (not m=), the kit's drawn npn13G2 cell
* having Nx=1 only; 4 x 4 common centroid in the layout; 0.31 mA per Nx
* (fT ~ 200 GHz), rb ~ 7 ohm in all
XQ1A c1 b1 ea gnd npn13G2 Nx=1
XQ1B c1 b1 eb gnd npn13G2 Nx=1
XQ1C c1 b1 ec gnd npn13G2 Nx=1
XQ1D c1 b1 ed gnd npn13G2 Nx=1
XQ1E c1 b1 ee gnd npn13G2 Nx=1
XQ1F c1 b1 ef gnd npn13G2 Nx=1
XQ1G c1 b1 eg gnd npn13G2 Nx=1
XQ1H c1 b1 eh gnd npn13G2 Nx=1
XQ1I c1 b1 ei gnd npn13G2 Nx=1
XQ1J c1 b1 ej gnd npn13G2 Nx=1
XQ1K c1 b1 ek gnd npn13G2 Nx=1
XQ1L c1 b1 el gnd npn13G2 Nx=1
XQ1M c1 b1 em gnd npn13G2 Nx=1
XQ1N c1 b1 en gnd npn13G2 Nx=1
XQ1O c1 b1 eo gnd npn13G2 Nx=1
XQ1P c1 b1 ep gnd npn13G2 Nx=1
* RE1: 6.2 ohm ballast per instance (0.39 ohm in all) shares current and
* heat between instances; more would cut the Gm lag that the match needs
XRE1A ea e1 gnd rsil w=2u l=0.5u
XRE1B eb e1 gnd rsil w=2u l=0.5u
XRE1C ec e1 gnd rsil w=2u l=0.5u
XRE1D ed e1 gnd rsil w=2u l=0.5u
XRE1E ee e1 gnd rsil w=2u l=0.5u
XRE1F ef e1 gnd rsil w=2u l=0.5u
XRE1G eg e1 gnd rsil w=2u l=0.5u
XRE1H eh e1 gnd rsil w=2u l=0.5u
XRE1I ei e1 gnd rsil w=2u l=0.5u
XRE1J ej e1 gnd rsil w=2u l=0.5u
XRE1K ek e1 gnd rsil w=2u l=0.5u
XRE1L el e1 gnd rsil w=2u l=0.5u
XRE1M em e1 gnd rsil w=2u l=0.5u
XRE1N en e1 gnd rsil w=2u l=0.5u
XRE1O eo e1 gnd rsil w=2u l=0.5u
XRE1P ep e1 gnd rsil w=2u l=0.5u
* RC1 98 ohm resistive feed, never a choke: 0.5 V at 5 mA keeps
* VCE1 >= 0.7 V at 1.35 V; 210 ohm saturated Q1 (design note 2)
XRC1  vddsw c1 gnd rsil w=2u l=27u
* Rd 2 ohm: damps the Ld-Cd branch, so Re[Zin] > 0 up to 20 GHz;
* 10 ohm made ZL lead and the input capacitive (design note 1)
XRD   c1 ld1 gnd rsil w=10u l=1.5u
* Cd: 300 fF of cmim; stage 2's input through Cc2 adds ~0.25 pF, the
* wiring ~30 fF. 340 fF with stage 2's coil degeneration left S11 -9.9 dB at fast,
* 1.35 V, -40 C and 0.1 dB more NF at 8 GHz (design note 18)
XCD   cd gnd cap_cmim w=14u l=14u
* No wire loads: this cell is drawn (layout/core.py), and its extraction
* supplies them (b1 36.5 fF, b1-c1 2.1, c1 28.8, e1 23.8, cd 4.6 fF; the
* margin was bought with 40, 10, 30, 25 and 30 fF, design note 18)
.ends lna_input
