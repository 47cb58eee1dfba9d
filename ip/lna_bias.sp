* lna_bias: reference mirror, replicas, precharge and header drive, on vdd.
* Ports: vdd en iref vb1 vb2 vb4 sw_n b1 gnd
*   iref  100 uA pushed in by the bench's reference (returns through XMN0)
*   en    0 or vdd; drives gates only
*   vb1, vb2  replica bias for Q1, Q2 (through RB1, RB2)
*   vb4   gate of the output sink M4     sw_n  header gate (vdd off, gnd on)
*   b1    Q1's base, precharged at wake
.subckt lna_bias vdd en iref vb1 vb2 vb4 sw_n b1 gnd
*
* --- reference and en-gated NMOS mirror --------------------------------
* reference diode: 100 uA at VGS ~ 0.95 V; L = 1 um for matching
XMN0 iref iref gnd gnd sg13_hv_nmos w=20u l=1u ng=2
* leg A: 100 uA (1:1) into the PMOS diode; XSNA cuts it while en is low
XMNA na iref gnd gnd sg13_hv_nmos w=20u l=1u ng=2
XSNA pg en na gnd sg13_hv_nmos w=10u l=0.45u ng=1
* leg S: 1 mA (1:10) slews the header gate down: ~25 ns for its 25 pF
XMNS ns iref gnd gnd sg13_hv_nmos w=200u l=1u ng=20
XSNS sw_n en ns gnd sg13_hv_nmos w=40u l=0.45u ng=4
*
* --- PMOS mirror on vdd -------------------------------------------------
* diode: 100 uA; L = 1 um; every leg keeps >= 0.25 V of VSD at 1.35 V (R7)
XMP0 pg pg vdd vdd sg13_hv_pmos w=40u l=1u ng=4
* en low: pg pulled to vdd, so every PMOS leg is off and no bias flows
XSP0 pg en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
* 312 uA into Q1's replica (1:3.12)
XMP1 vb1 pg vdd vdd sg13_hv_pmos w=136u l=1u ng=12
* 250 uA into Q2's replica (1:2.5)
XMP2 vb2 pg vdd vdd sg13_hv_pmos w=110u l=1u ng=10
* 100 uA into M4's mirror diode (1:1)
XMP4 vb4 pg vdd vdd sg13_hv_pmos w=40u l=1u ng=4
*
* --- replicas -----------------------------------------------------------
* Q1R: one Nx=1 instance at 1/16 of Q1's current, so the current density
* (0.31 mA per Nx) and the heat per instance match Q1's (note N1);
* RB1R = 16 RB1 copies the base drop; RE1R = 16 (RE1/8 + Ls's 1.0 ohm)
* = 23 ohm copies the emitter drop
XQ1R vb1 xb1 xe1 gnd npn13G2 Nx=1
XRB1R vb1 xb1 gnd rppd w=1u l=92u
XRE1R xe1 gnd gnd rsil w=1u l=2u
* 1 pF across RB1R shorts its noise at RF (23 kohm would add 23 nV/rtHz)
XCB1R vb1 xb1 cap_cmim w=26u l=26u
* vb1 decoupling 2 pF: filters the replica's noise; 6 ns to fill at 312 uA
XCV1 vb1 gnd cap_cmim w=36.5u l=36.5u
* Q2R: Nx=1 at 1/16 of Q2's 4 mA (0.25 mA per Nx), RE2R = 16 RE2, RB2R = 16 RB2
XQ2R vb2 xb2 xe2 gnd npn13G2 Nx=1
XRB2R vb2 xb2 gnd rppd w=1u l=164u
XRE2R xe2 gnd gnd rsil w=1u l=34u
XCB2R vb2 xb2 cap_cmim w=26u l=26u
XCV2 vb2 gnd cap_cmim w=26u l=26u
* M4R: 1:60 of the output sink M4 (300 um), 100 uA sets 6 mA in Q3
XM4R vb4 vb4 gnd gnd sg13_hv_nmos w=4.2u l=0.45u ng=1
*
* --- precharge ----------------------------------------------------------
* at wake (en high, sw_n still high) two stacked hv NMOS followers lift vb1
* and Q1's base to ~ vdd - 2 VT of an NMOS, below their final value; they
* stop as sw_n falls and the rail comes up
XPA1 pa1 en vdd gnd sg13_hv_nmos w=10u l=0.45u ng=1
XPB1 vb1 sw_n pa1 gnd sg13_hv_nmos w=10u l=0.45u ng=1
XPA2 pa2 en vdd gnd sg13_hv_nmos w=10u l=0.45u ng=1
XPB2 b1 sw_n pa2 gnd sg13_hv_nmos w=4u l=0.45u ng=1
*
* --- header drive -------------------------------------------------------
* en low: sw_n to vdd at once (header off, rail pulldown on)
XPSW sw_n en vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
* wire loads (estimated wiring capacitance)
CW_VB1 vb1 gnd 20f
CW_VB2 vb2 gnd 20f
CW_VB4 vb4 gnd 50f
CW_SWN sw_n gnd 50f
.ends lna_bias
