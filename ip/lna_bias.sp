* lna_bias: reference mirror, replicas, precharge and header drive, on vdd.
* Ports: vdd en iref vb1 vb2 vb4 sw_n gnd
*   iref  100 uA pushed in by the bench's reference (returns through XMN0)
*   en    0 or vdd; drives gates only
*   vb1, vb2  replica bias for Q1, Q2 (through RB1, RB2)
*   vb4   gate of the output sink M4     sw_n  header gate (vdd off, gnd on)
* Wake: en and iref rise; leg B runs the PMOS mirror at 3x while sw_n is
* still high, so vb1, vb2, vb4 and, through RB1, Q1's base come up before
* the header conducts (~20 ns after en at tt; the rail is up ~40 ns after
* en): no collector sits on a full rail without current. Sleep: en low
* pulls sw_n up in ~4 ns and the rail falls below vdd/2 in ~7 ns, while
* the bases still hold charge. iref lost with en high: a current
* comparator sees the mirror die and pulls sw_n up (rail below vdd/2
* ~17 ns after iref stops at tt); with no iref at all the rail stays off.
.subckt lna_bias vdd en iref vb1 vb2 vb4 sw_n gnd
*
* reference and en-gated NMOS mirror
* reference diode: 100 uA at VGS ~ 0.95 V; L = 1 um for matching
XMN0 iref iref gnd gnd sg13_hv_nmos w=20u l=1u ng=2
* leg A: 100 uA (1:1) into the PMOS diode; XSNA cuts it while en is low.
* At 1.35 V the diode leaves pg at ~0.3 V: XSNA is 40 um (~20 mV drop),
* so XMNA keeps its VDS (at 10 um Q1 lost 14 % at slow, 85 C, 1.35 V)
XMNA na iref gnd gnd sg13_hv_nmos w=20u l=1u ng=2
XSNA pg en na gnd sg13_hv_nmos w=40u l=0.45u ng=4
* leg S: 0.4 mA (1:4) slews the header gate (~25 pF) down at ~16 mV/ns,
* so the header conducts ~20 ns after en, behind the bias (at 1 mA the
* rail led Q1's base at slow, -40 C, 1.65 V: VCE1 1.63 V)
XMNS ns iref gnd gnd sg13_hv_nmos w=80u l=1u ng=8
XSNS sw_n en ns gnd sg13_hv_nmos w=40u l=0.45u ng=4
* leg B: the precharge. 200 uA more into the PMOS diode while en and sw_n
* are both high (rail still off), so every PMOS leg runs at 3x its current:
* pg, vb1, vb2, vb4 slew 3x faster, each clamped by its own replica
* (Q1R, Q2R, M4R) a few tens of mV above its final value, and vb1 fills
* Q1's base node through RB1 faster. As sw_n falls (header opening) the
* leg lets go and the replicas pull the nodes back. Switches below the
* mirror device, so sw_n cuts it at its own VT.
XMNB pg iref nb gnd sg13_hv_nmos w=40u l=1u ng=4
XSNB1 nb en nb2 gnd sg13_hv_nmos w=20u l=0.45u ng=2
XSNB2 nb2 sw_n gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2
*
* PMOS mirror on vdd
* diode: 100 uA; L = 1 um; every leg keeps >= 0.25 V of VSD at 1.35 V
XMP0 pg pg vdd vdd sg13_hv_pmos w=40u l=1u ng=4
* en low: pg pulled to vdd, so every PMOS leg is off and no bias flows
XSP0 pg en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
* 312 uA into Q1's replica (1:3.12)
XMP1 vb1 pg vdd vdd sg13_hv_pmos w=136u l=1u ng=12
* 312 uA into Q2's replica (1:3.12)
XMP2 vb2 pg vdd vdd sg13_hv_pmos w=137u l=1u ng=12
* 100 uA into M4's mirror diode (1:1)
XMP4 vb4 pg vdd vdd sg13_hv_pmos w=40u l=1u ng=4
*
* replicas
* Q1R: one Nx=1 instance at 1/16 of Q1's current, so the current density
* (0.31 mA per Nx) and the heat per instance match Q1's (note N1);
* RB1R = 16 RB1 copies the base drop; RE1R = 16 (RE1/16 + strap and via
* farms 0.27 + Ls's 1.04 ohm) = 27.2 ohm copies the emitter drop;
* so xb1 is the voltage b1 must reach
XQ1R vb1 xb1 xe1 gnd npn13G2 Nx=1
XRB1R vb1 xb1 gnd rppd w=1u l=124u
XRE1R xe1 gnd gnd rsil w=1u l=2.6u
* 1 pF across RB1R shorts its noise at RF (32 kohm would add 23 nV/rtHz)
XCB1R vb1 xb1 cap_cmim w=26u l=26u
* vb1 decoupling 2 pF: filters the replica's noise; 6 ns to fill at 312 uA
XCV1 vb1 gnd cap_cmim w=36.5u l=36.5u
* Q2R: Nx=1 at 1/16 of Q2's 5 mA (0.31 mA per Nx, Q2's density);
* RB2R = 16 RB2 (80 kohm); RE2R = 16 (RE2 + Le2's 1.9 ohm) = 94 ohm
XQ2R vb2 xb2 xe2 gnd npn13G2 Nx=1
XRB2R vb2 xb2 gnd rppd w=1u l=306u
XRE2R xe2 gnd gnd rsil w=1u l=12.3u
XCB2R vb2 xb2 cap_cmim w=26u l=26u
XCV2 vb2 gnd cap_cmim w=26u l=26u
* M4R: 6.3 um against the output sink M4's 600 um; at M4's lower VDS
* 100 uA sets 8 mA in Q3 (tt)
XM4R vb4 vb4 gnd gnd sg13_hv_nmos w=6.3u l=0.45u ng=1
*
* iref-loss detector
* current comparator: an iref mirror leg (up to 100 uA) pulls k down
* against a fixed ~12 uA from XPK (gate at gnd, 1/1 um); when iref stops,
* the reference diode discharges its gate line and k passes 0.8 V ~8 ns
* later (tt). XSNK: no current while en is low. Static cost ~12 uA on.
XMNK k iref nk gnd sg13_hv_nmos w=20u l=1u ng=2
XSNK nk en gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1
XPK k gnd vdd vdd sg13_hv_pmos w=1u l=1u ng=1
* driver for XMPU's ~0.5 pF gate: y low while k is high
XNY y k gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
XPY y k vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
* XMPU: pulls the ~25 pF header gate past 1 V ~3 ns after y falls when
* iref is missing or lost with en high (no rail without iref); it holds
* sw_n up at the start of a wake until the mirror is alive; off while on
XMPU sw_n y vdd vdd sg13_hv_pmos w=200u l=0.45u ng=20
*
* header drive
* en low: sw_n past 1 V within ~4 ns (header off, rail pulldown on). Of
* 40, 80, 160 and 400 um, 160 um gave the lowest VCE over a wake and sleep
* at fast, -40 C, 1.65 V (1.39 V; 400 um 1.41 V): faster, the falling rail
* kicks Q2's base down through Cc2 while the rail is still high; slower,
* Q1's current decays before the rail has gone
XPSW sw_n en vdd vdd sg13_hv_pmos w=160u l=0.45u ng=16
* No wire loads: this cell is drawn (layout/core.py), and its extraction
* supplies them
.ends lna_bias
