* lna_top: liawake-lna, a 3 to 8 GHz wideband LNA macro
* The input stage is matched through Q1's Ccb by its Rd-Ld-Cd load, stage 2
* is a common emitter with rsil shunt feedback, Q3 follows into 50 ohm
* through a high-pass match, and lna_bias wakes the whole from zero bias
* behind the rail header.
.subckt lna_top vdd gnd rfin rfout en iref
XIN  rfin vb1 e1 c1 ld1 cd vddsw gnd lna_input
XS2  cd out2 vb2 lp2 le2 vddsw gnd lna_stage2
XOUT out2 rfout vb4 vddsw gnd lna_output
XB   vdd en iref vb1 vb2 vb4 sw_n gnd lna_bias
XSW  vdd vddsw sw_n gnd lna_switch
* coils: lumped, Q = 10 at 5.5 GHz, outside the drawn core
* Ls 0.3 nH: the Gm lag that makes the input's real part and cancels Cpi
* (w gm Ls ~ 2 at 5.5 GHz, see design note 1)
XLS  e1s gnd coil l=0.3n
* the emitter strap from Q1's array to Ls's port as drawn: 0.27 ohm, the
* worst strap (0.032 ohm, TopMetal1) plus the worst via farms (0.234 ohm),
* which layout/core.py prints; extraction is capacitance only, so it stands
* here; RE1R in lna_bias copies it
RSTRAP e1 e1s 0.27
* Ld 0.1 nH: with Cd (~0.55 pF) puts f_H above 20 GHz; 0.3 nH gave 0.5 dB
* less NF at 8 GHz but S11 -7.7 dB (design note 5)
XLD  ld1 cd coil l=0.1n
* Le2 0.35 nH: stage 2's noiseless emitter degeneration, with RE2 4.7 ohm
* (design notes 18 and 37)
XLE2 le2 gnd coil l=0.35n
* Lp 2 nH: shunt peaking of RL2 against stage 1's falling gain
XLP  vs2 lp2 coil l=2n
* stage 2's feed: 30 ohm drops ~0.14 V at 5 mA, so Q2's collector sits
* lower (VCE under the two-tone at fast, 1.65 V, -40 C 1.44 V against
* 1.54 V without it); 10 pF makes Lp's top an RF ground (design note 19)
XRS2 vddsw vs2 gnd rsil w=4u l=16u
XCS2 vs2 gnd cap_cmim w=81.6u l=81.6u
* Lsh 3 nH in series with Csh 4 pF, out2 to gnd: a high-pass against RL2
* that cuts 2.4 GHz below the band's lowest S21 and gives the band its rise
* at 8 GHz; Csh blocks Q2's DC and sets the series notch near 1.5 GHz
* (design note 37)
XLSH out2 sh2 coil l=3n
XCSH sh2 gnd cap_cmim w=51.6u l=51.6u
* Lo 2 nH: the output's shunt coil, with Cout a high-pass into 50 ohm; it
* cuts S21 from 0.5 to 2.4 GHz by ~10 dB and puts rfout at DC ground
XLO  rfout gnd coil l=2n
.ends lna_top
