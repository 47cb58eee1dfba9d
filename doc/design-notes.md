# liawake-lna: design notes

One short note per design failure met on the way, with its cause and fix.
Each figure names the run that made it. "Scratch" runs are ngspice decks of
the development folders, outside the repository, with the kit's models at
the named corner; "box runs" are `signoff sim signoff/liawake.toml BENCH
--corner C --samples 0` of this commit (doc/design_review.rst lists them).

## Signal path

### 1. The first input match was capacitive (S11 -5.7 dB)
Run: scratch deck of the signal path with ideal bias sources, tt, 1.5 V,
27 C: Zin 61 - j54 ohm at 5.5 GHz, S11 -5.7 dB at 3 GHz.
Cause: the input's real part needs Gm ZL to lag by more than 90 degrees, so
that the Miller term jw Ccb (1 + Gm ZL) turns inductive and cancels Cpi.
Rd = 10 ohm, RC1 = 92 ohm and RE1 = 2 ohm in all gave ZL a 13 degree lead
and cut Gm's lag: Re(Gm ZL) = +0.3, a capacitive Miller term.
Fix: Rd 2 ohm, RE1 0.4 ohm in all, Ls 0.3 nH for the lag, Cfb 150 fF, Cd
340 fF: S11 <= -11.8 dB from 3 to 8 GHz at tt (tt point). The input obeys
G ~ w (Ccb + Cpi) cot(phi) and Av1 ~ (1 + Cpi/Ccb)/sin(phi), phi the lag
beyond 90 degrees. R2's rule w gm Ls <= 1 is not kept (w gm Ls ~ 2 at
5.5 GHz); S11 and mu over the box are what show the match.

### 2. A larger RC1 saturated Q1
Run: the same scratch deck. RC1 = 210 ohm made ZL more capacitive (S11
-9 dB at 3 GHz) but left Q1's collector at 0.39 V at 1.5 V.
Cause: 5 mA through 210 ohm. Fix: RC1 98 ohm (0.5 V).

### 3. Q1 ran 18 % below its replica's ratio
Run: scratch transient of lna_top to its on state, tt: Q1 4.2 mA against
5.0 mA planned.
Cause: the lumped Ls has 1.0 ohm of series loss (Q = 10 at 5.5 GHz), 5 mV at
5 mA that the replica did not copy. Fix: RE1R = 16 (RE1/8 + R(Ls)).

### 4. IIP3 -11.5 dBm at tt: stage 2 and the follower
Run: scratch two-tone transient of lna_top at tt (-35 dBm per tone), the
first cut. IIP3 referred to rfin: +1 dBm at Cd, -7.3 dBm at out2, -11.3 dBm
at rfout, so stage 2 and the follower each set about -6 dBm.
Causes: RE2 15 ohm; Q3 at 5.6 mA in 2 x Nx=4 (re 3.6 ohm, 1.9 dB lost into
50 ohm); M4 at 300 um with VDSAT 0.33 V and its drain capacitance on the
output (an ideal sink gave 1.5 dB more IIP3).
Fix: Q2 at 5 mA with RE2 12.7 ohm plus Le2 (note 5); Q3 3 x Nx=6 at 8 mA;
M4 600 um. IIP3 -7.9 dBm at the tt point, worst -9.7 dBm over the box (fast,
1.35 V, -40 C, box run).

### 5. NF at the slow corner, 85 C, 8 GHz
Runs: the noise bench on the first cut at slow, 1.35 V, 85 C (helper run of
`signoff sim ... noise`): 4.60 dB against 4.5 dB.
Cause: Av1 is least at 8 GHz (3.4 dB there), so stage 2's noise (RE2, Q2,
RL2: about half of the output noise at 8 GHz) reaches the input nearly
undivided; the slow HBT corner adds ~0.6 dB and 85 C ~0.75 dB.
Attempts (scratch .noise at slow, 1.35 V, 85 C, 8 GHz; their absolute NF
read ~0.2 dB high, see note 9, the differences hold):
1. PTAT iref (constant gm): 0.1 dB better; IIP3 at fast, -40 C 1.8 dB worse
   as Q3's current fell with temperature. Not taken.
2. Ld 0.1 -> 0.3 nH (f_H down to ~12 GHz): 0.5 dB better, but S11 -7.7 dB at
   tt and IIP3 -12.4 dBm at fast, 1.35 V, -40 C. Not taken.
3. Stage 2's degeneration mostly a coil: Le2 0.4 nH with RE2 12.7 ohm
   (|Ze| ~ 19 ohm at 5.5 GHz): 0.45 dB better at the same IIP3. Taken, with
   notes 6 and 7.
Then XSNA widened (note 10) and RB1 1.5 -> 2 kohm: 4.40 dB (box run).

### 6. mu below 1 at 0.5 GHz once Le2 was in
Run: scratch sparams of lna_top at fast, 1.35 V, -40 C: mu_min 0.987 at
0.5 GHz.
Cause: at 0.5 GHz both ports are nearly lossless (S11 -0.8 dB, S22 -0.6 dB
through the follower's 3 ohm and Cout) while S21 is 27 dB, so the term
|S12 S21| decides mu.
Fix: a 10 ohm rsil in series with the follower's output (XRO): mu_min >=
1.09 over the box (box run), S22 better in band, 1 dB less gain.

### 7. A long rsil Rf loads its own nodes
Run: scratch sparams with Rf = 0.5 x 100000 um to probe Rin2's bound: S21
fell to -13 dB.
Cause: the kit's rsil model carries area and perimeter capacitance to the
substrate (~70 fF for the 1000 um, 13.7 kohm Rf in use). Fix: none needed
at 1000 um; Rf stays at 13.7 kohm, the weakest feedback that keeps Rin2
near 10/(w Cd) (R1).

### 8. Q2's VCE under the two-tone at 1.65 V
Run: twotone bench on the first cut at fast, 1.65 V, -40 C (helper run):
vce_max_v 1.511 V against 1.5 V; Q2's DC VCE 1.27 V with a 0.21 V swing,
twice the plan's v_pk.
Fix in part: Q2 at 5 mA across RL2 81 ohm: 1.494 V (box run), 1.451 V after
the tones' start-up. A supply filter for stage 2 (24 ohm and 6..20 pF)
lowered Q2's DC collector by 0.09 V but cut Rin2 at tt from 1016 to
889..958 ohm (R1), so it was left out (scratch operating points and sparams).

## Benches

### 9. The noise source's temperature
Run: the noise bench's author varied a resistor's temp= in a scratch deck:
with temp=16.85 the source made noise at 317 K, not 290 K (ngspice 45 takes
temp + TNOM for noise), reading NF 0.2..0.25 dB high at tt.
Fix: the source is noiseless and its 290 K noise is added in the control
block (F = 1 + inoise^2 / (4 k 290 K 50 ohm)); a source made noisy at a
true 290 K gave the same NF to 1e-4 dB. The line in kit-notes.md is listed
in signoff/pending (the project can't change that file).

## Bias cell and rail switch

### 10. Q1's current fell 14 % at 1.35 V
Run: scratch operating point at slow, 1.35 V, 85 C: the PMOS diode left pg
at 0.31 V, and XSNA (10 um) took 0.09 V of it, so XMNA's VDS was 0.22 V and
leg A gave 84 uA instead of 100 uA.
Fix: XSNA 40 um (20 mV): Q1 4.58 mA there instead of 4.34 mA.

### 11. The rail came up ahead of the bias (VCE1 1.62 V)
Run: wake bench on the first cut at tt and fast, 1.65 V (helper run):
vce_max_v 1.618 V, Q1.
Cause: the 1 mA slew opened the header ~10 ns after en, while the NMOS
follower precharge had taken Q1's base only to ~0.5 V: a follower gated at
or below vdd, with ~0.2 V of body effect, cannot reach 0.85 V at 1.35 V.
Fix: leg B (the PMOS mirror at 3x while sw_n is high) and a 0.4 mA slew:
vce_max_v <= 1.44 V over the box (box run).

### 12. A precharge burst at sleep (VCE2 1.58 V)
Run: helper's scratch wake decks, an intermediate current precharge.
Cause: en falling and sw_n rising overlapped for ~1 ns with both series
switches on, pushing ~0.3 pC into Q1's base and kicking Q2's base through
Cc2. Fix: that precharge was replaced by leg B, which has no device on b1.

### 13. Positive feedback on sw_n broke the operating point
Run: helper's scratch operating points over 15 corner points: 2 failed
(slow, 85 C) with a hold transistor on sw_n driven by the precharge leg.
Cause: a loop through sw_n. Fix: removed; the slew timing alone orders the
wake.

### 14. Slow release of the iref-loss detector at wake
Run: helper's scratch wake decks: the detector's driver node, pulled up by
a weak fixed PMOS, took ~45 ns to release the pull-up's gate, holding the
rail off. Fix: a two-device driver (XNY, XPY).

### 15. Any device on Q1's base costs S11
Run: scratch sparams at tt: a 24 um PMOS drain on b1 cost 0.08 dB of S11, a
4 um one 0.03 dB and was too weak to precharge. Fix: no device on b1.

### 16. Coarse time steps moved the rail by 25 ns
Run: helper's scratch wake decks: a 0.5 ns maximum step put the rail ~25 ns
earlier than 20 ps steps. Fix: transients of this cell use <= 20 ps steps
(the wake bench steps at 1/32 of the tone's period, 5.7 ps).

### 17. Q2's bias settled ~150 ns after the gain
Run: a scratch copy of the wake bench's deck (signoff's run.sp of `signoff
sim ... wake --corner tt --at vdd=1.5 --at temp=27`), the wake run alone,
out2, b2, vb2, fb and the supply current saved. The gain was within 1 dB
40 ns after en, but out2 was 0.75 V at 100 ns and 1.01 V at 250 ns (final
1.014 V), Q2 7.9 mA at 100 ns against 5.17 mA final, and the supply 21.3 mA
at 100 ns falling to 18.9 mA: the wake bench's idd_settle_ns (1 %) read
152 ns at the tt point.
Cause: b2 is charged through RB2 (5 kohm) alone, and leg B's precharge
leaves it ~90 mV high; Cf (1 pF) from b2 to fb, which follows out2 through
Rf, is Miller-multiplied by stage 2's low-frequency gain (~4.6), so b2 saw
~7 pF: a ~40 ns time constant.
Fix: Cf 1 -> 0.2 pF (the feedback's corner 12 -> 58 MHz, far below the
band). The same scratch deck: Q2 5.04 mA at 150 ns, the supply within 1 %
of its final value ~80 ns after en. At the tt point (sparams, noise and
twotone benches, with the raised wire loads) S21 +0.06 dB, S11 -10.53 dB
against -10.45 dB, Rin2 at 3 GHz 1056 ohm against 1013 ohm, IIP3 -7.58 dBm
against -7.55 dBm. Harmless
before, since the gain (the wake row) was within 1 dB at 40 ns; the
datasheet gives idd_settle_ns.

### 18. NF and S21 without margin once the wire loads were in
Run: the noise and sparams benches at slow, 1.35 V, 85 C (`signoff sim
signoff/liawake.toml noise --corner slow --at vdd=1.35 --at temp=85
--samples 0`, and sparams) on the schematic with a first placement's wire
loads and emitter strap (R19) and Cf 0.2 pF (note 17): NF 4.67 dB and S21
12.43 dB at 8 GHz, against the margin asked for before drawing (NF <= 4.2
dB, S21 >= 12.5 dB there).
Cause: a .noise run of the same point, read by device (8 GHz): of F - 1 ~
2.0, RE2 gave 0.55, Q2 0.48, RL2 0.19, RC1 0.12, all of Q1 0.48. Stage 2's
12.7 ohm of RE2 was noisier than Q2 itself, and reaches rfin through an Av1
of only 3.2 dB there. The 1000 um rsil Rf carried ~70 fF to the substrate
(note 7), which loads out2 at 8 GHz.
Attempt 1 (taken): stage 2's degeneration a coil: RE2 12.7 -> 4 ohm, Le2
0.4 -> 0.55 nH (|Ze| ~ 20 ohm at 5.5 GHz, as before, so IIP3 holds),
RE2R 225 -> 94 ohm to keep Q2's replica ratio. Scratch runs at the same
points (signoff's decks, ngspice): NF 4.08 dB, S21 13.54 dB; S11 -9.99 dB
and IIP3 -9.08 dBm at fast, 1.35 V, -40 C (-9.28 dB and -9.33 dBm before);
the two-tone VCE rose to 1.53 V (note 19), mu 1.06.
Attempt 2 (taken): Rf in rppd (52 squares, 13.5 kohm) in place of 1000 um
of rsil: NF 3.92 dB, S21 14.70 dB (alone, on the loaded first cut: NF
4.48 dB, S21 13.74 dB); an ideal 13.7 kohm gave the same as the rppd.
Attempt 3 (taken): Cd's cmim 340 -> 300 fF (15 -> 14 um), giving back what
CW_CD and the larger input of the less degenerated Q2 add to the node: NF
3.83 dB, S21 14.94 dB, S11 at slow -11.8 dB. Then RO 10 -> 15 ohm for mu
(mu 1.05 -> 1.11 at fast, 1.35 V, -40 C, where it is least, at 0.5 GHz:
stage 2's gain below the band rose 4 dB without the resistive
degeneration), and the feed of note 19.
Result, box runs (`signoff sim ... BENCH --corner C --at vdd=1.35,1.65
--at temp=-40,85 --samples 0`, C = tt, slow, fast): NF 3.85 dB and S21
13.91 dB at slow, 1.35 V, 85 C; S11 at most -10.27 dB (fast, 1.65 V,
-40 C); IIP3 at least -8.98 dBm (slow, 1.35 V, 85 C); mu at least 1.075
(fast, 1.35 V, -40 C). The wake is 6..8 ns slower (68.5 ns against 60.9 ns
at slow, 1.35 V, 85 C, scratch copies of the wake deck), not isolated:
likely the gain following Q2's current more closely with less resistive
degeneration while b2 still settles through RB2 (note 17). Power at tt 28.70 mW, as before.
Rin2 at 3 GHz is now 496 ohm at tt against R1's 10/(w Cd) of 1039 ohm:
most of its real part is the coil's wT Le2, which makes no noise; S11 and
NF are what R1 protected, and both are better than before.
Attempt 2 undone: the specification asks for a second stage with rsil
shunt feedback, so Rf is 1000 um of rsil again. With both drawn cells
extracted (sparams and noise benches, `signoff sim` at the point named,
commit c223b59): NF 4.03 dB and S21 12.82 dB at slow, 1.35 V, 85 C; S11
-9.84 dB at fast, 1.65 V, -40 C (the stretch -10 dB missed there by
0.16 dB); mu 1.08 at fast, 1.35 V, -40 C. The rppd Rf stays the known
0.15 dB of NF and 1.1 dB of S21, should the specification allow it.

### 19. Q2's VCE under the two-tone, 1.48 V, mostly from its DC collector
Run: twotone bench at fast, 1.65 V, -40 C (`signoff sim ... twotone
--corner fast --at vdd=1.65 --at temp=-40 --samples 0`): vce_max_v 1.482 V,
vce_max_settled_v 1.440 V on the first cut with the wire loads; 1.53 V with
note 18's stage 2.
Cause: Q2's collector sits at 1.25 V DC there and swings ~0.19 V per side
at -35 dBm per tone; the first peak (t = 0.11 ns) is 0.04..0.08 V higher
than the settled ones. That is no artefact: with zero tones the deck stays
at its operating point; the tones switch on at t = 0 from the DC state and
the difference from the steady state at the same phase (0.14 V on VCE2 at
t = 0) dies within ~0.3 ns. A burst's first cycle does the same, so the row
keeps it.
Fix: a feed for stage 2 in lna_top, 30 ohm of rsil from vddsw to Lp's top
with 10 pF of cmim there to gnd: Q2's collector 0.14 V lower, vce_max_v
1.445 V (settled 1.364 V) at that point; the lowest VCE under the two-tone
is Q2's 0.43 V at slow, 1.35 V, 85 C (0.60 V before; DC 0.57 V against
the plan's 0.4 V + v_pk). The feed costs mu 0.03 at 0.5 GHz (taken back by
RO, note 18) and nothing in band. The wake bench's VCE rose from 1.41 to
1.45 V at fast, 1.65 V, -40 C (Q2, both times at sleep, ~3 ns after en
falls: Q2's current is gone while the rail is still at 1.44 V, so the
feed's drop is gone too; scratch copy of the wake deck). Note 8's filter (24 ohm) was left out
for Rin2; with note 18's stage 2 it moves Rin2 by 8 %.

## The drawn core

### 20. The wake bench ran 3.5x slower on the extracted bias cell
Run: `signoff sim signoff/liawake.toml wake --corner tt --at vdd=1.5
--at temp=27 --samples 0` with both cells extracted: 14 min 15 s, against
3 min 52 s on the schematic (a less loaded machine) and 7 min 10 s for the
merged netlist below at the same load.
Cause: Magic extracts each gate finger as a device, so lna_bias's 21 MOS
became 112 PSP instances; a CI with ~33 wake runs would not fit its 30
minutes.
Fix: layout/merge_fingers.py merges parallel fingers (same model, gate,
bulk, L and source/drain pair) back into one device of nf fingers, W and
the junction areas and perimeters summed; signoff/liawake.toml simulates
that file (`extracted`), and signoff checks that it matches the schematic
and holds Magic's capacitance. Same run: wake_ns 40.284 against 40.29 ns,
power 28.865 mW both, vce_max_v 1.1373 against 1.1374 V.

### 21. A shorter RE2R came loose from the replica's ring
Run: `make extracted` after note 18 cut RE2R from 31.2 to 12.3 um: LVS of
lna_bias failed, "port gnd lacks 1 rsil end".
Cause: the drawing put an emitter resistor of up to 16 um in one segment,
whose foot then lay below Q2R's ptap ring, where its Metal1 strap ended.
Fix: one segment only up to 5 um (RE1R, 2.6 um); longer ones fold in two
segments, both ends at the top. LVS matched again (the same command).

### 22. A fault's build failed when two KLayout runs started together
Run: `.ci/run` on a clean clone of aba5bec: the slow_vb1 fault's build
(`make extracted`) stopped in the kit's PCell library with "No such file
or directory: '/tmp/bondpad_code_pre.py'", while no_iref_loss_pullup's
build ran beside it; signoff counts a failed build as no catch.
Cause: the kit's PCell library writes each preprocessed module to the
temporary folder under a fixed name and deletes it after loading, so one
KLayout run deleted the other's file.
Fix: `make gds` and `make png` give KLayout a temporary folder of the
checkout's own (build/gds/tmp, through TMPDIR). Two clones drawing at the
same moment both wrote their GDS (the check named in the closing note);
the whole CI was not run again.

## The model

### 23. The model's S21 0.92 dB high with vddsw as an AC ground
Run: the first cut of model/params.py at tt's own point (the modelparams
bench, `signoff sim signoff/liawake.toml modelparams --corner tt --at
vdd=1.5 --at temp=27 --samples 0 --schematic`, and the model under Icarus)
against the sparams bench at the same point: S21 at 5.5 GHz 19.62 dB
against 18.70 dB, Av1 at 5.5 GHz 8.53 against 8.17 dB, Re[Zin] 54.98
against 57.17 ohm.
Cause: a scratch ac run of lna_top on the same netlists (1 A into rfin,
50 ohm on rfout, 5.5 GHz) put 17 V on vddsw per A, against 145 V on c1 and
747 V on out2: the follower's collector current (~10 A per A into rfin)
flows through the rail's ~1 ohm (the 20 pF decap beside the header's
on-resistance), and RC1, RB3 and RS2 feed from that node.
Fix: vddsw is a node of the model, with the decap, the header XMH as its
PSP small-signal circuit (a 15 ohm gate resistance onto sw_n, the bulk
network) and sw_n's other loads; the PSP stamp was first checked on the
header alone (Y parameters of a scratch ac run, within 0.01 %). Same runs:
Av1 +0.05 dB, Re[Zin] 57.19 ohm; S21 still +0.76 dB (note 24). vb1 and vb2
stay AC grounds: 0.44 and 0.56 V per A in that run, against 59 and 134 V
on b1 and b2.

### 24. Resistors 3 to 72 % low from the r_ac op vector
Run: as note 23, after its fix: S21 +0.76 dB; node by node against the
scratch ac run, stage 2 (out2 over b2) +0.39 dB and the RO-Cout divider
+0.30 dB, the rest within 0.1 dB.
Cause: the kit's resistors are r3_cmc devices, and their op vector r_ac
leaves out the two end resistances (rc/W each): RO read 12.82 ohm against
its 15.07 (r_dc), RE2 1.75 against 3.99, Rd 1.05 against 1.95, the 16 RE1
ballasts 0.108 against 0.390 ohm in parallel. An ac run of one rsil (2 by
27 um at 1 V, 4 by 7.36 um at 20 mV) and one rppd (1 by 7.5 um at 0.5 V)
alone gave 1/Re(Y) equal to r_dc to five digits.
Fix: benches/modelparams.sp reads r_dc. Same runs: S21 18.701 dB against
18.700 dB, Av1 within 0.011 dB at 3, 5.5 and 8 GHz, rezin_8_ohm within
0.05 ohm.

### 25. One exponential, fitted freely, put the slow corner's wake 17 ns early
Run: model/params.py's first wake fit (least squares on the amplitude over
both wakes of wake.dat, delay and time constant free) on the wake bench at
each corner's own point (`signoff sim signoff/liawake.toml wake --corner C
--at vdd=V --at temp=T --samples 0`): the envelope's 1 dB point 44.50 ns
at tt against the bench's wake_ns of 44.82 ns, 46.33 against 62.91 ns at
slow, 49.45 against 50.06 ns at fast.
Cause: at slow, 1.35 V, 85 C the first wake (from zero bias, with iref's
line charging) comes within 1.3 dB of the final 16.31 dB in ~45 ns and
creeps over the last 0.3 dB until 62.9 ns (15.00 dB at 95 ns, 15.31 dB at
113 ns), while the re-wake after 100 ns of sleep is done in 42.3 ns. One
exponential follows the fast part and misses the tail.
Fix: the fit pins the envelope's 1 dB point to the bench's wake_ns (the
later of the two wakes, the one the row judges) and fits the delay alone,
by least squares over that wake; the wake time a receiver model waits for
is then the circuit's, and at slow the envelope's early part is the
slower one (-3.8 dB 45 ns after en, where the circuit is at -1.3 dB). A
second, slow term would follow both parts; not done.

### 30. Parameters made in CI: the extraction renames what modelparams reads
Run: the model bench with its parameters made in its own run, `signoff
sim signoff/liawake.toml model --corner tt --at vdd=1.5 --at temp=27
--samples 0`, where $SIGNOFF_NETLIST holds lna_input and lna_bias as
their extraction.
Cause: in the extraction the devices are named by the extractor, so the
modelparams deck's @device[...] reads of Q1's cells, Cd, Cfb and the
replicas find nothing there; the wiring that the committed files add
(b1-c1, the emitter strap) exists only in the extraction.
Fix: benches/model.sh runs modelparams on the schematic blocks of every
subcircuit that the netlist names (ip/NAME.sp, which must exist), under
$SIGNOFF_HEADER at the bench's corner, adds the drawn cells' wiring from
the extraction as make model-params does, and runs model/params.py on
that. The wake envelope's constants (WAKE_*) come from the committed
model/params_<corner>.svh, because a command bench cannot share the wake
bench's run; the bench says so, and S21 does not use them. The bench
prints s21_err_db for the made parameters (row model_s21) and
shipped_s21_err_db for the committed ones (row model_shipped, within 1 dB
at each corner), so a circuit changed without `make model-params` fails.
The first planted circuit fault, RL2 at half its length, failed no row:
S21 at 5.5 GHz moved 0.7 to 0.9 dB and stayed above 12 dB at every corner.
ro_tenfold takes its place: RO 73.6 um long for 7.36 (130 ohm for 15), a
slip of the decimal point. CI of 02f3182, the fault's log: S21 at 5.5 GHz
on the transistors 10.350, 6.972 and 13.089 dB at tt, slow and fast; the
model with the parameters made in the same run 10.348, 6.989 and 13.083
dB; row model_gain (at least 12 dB) fails at tt and slow. The clean run:
s21_err_db and shipped_s21_err_db 0.0007, 0.0185 and 0.0025 dB.

## The sign-off's time

### 26. CI took 58.5 min against the drawn core's 30
Run: `.ci/run` on a clean clone of c223b59 (58.5 min) and of aba5bec
(59.7 min), 8 cores. A tt run of the wake bench with ngspice's rusage
(`signoff sim`, extracted core): the reference run 26,418 steps in 33 s,
the wake run 202,439 steps in 242 s, ~1.2 ms a step (3.0 Newton
iterations), 63 % of it loading the devices and 26 % factoring the matrix.
Cause: a run's time is its simulated length over the 5.68 ps step that
the 32-point DFT grid sets (ngspice's own step choice, ~7.3 ps with
rejections, was no faster and read the gain 0.12 dB low); ~35 wake runs
(box, mismatch, typical point, two faults) are two thirds of the CPU time.
Fix: the wake bench's reference run is 110 ns (final gain over 10..110 ns)
in place of 150, its second on period ends at 900 ns in place of 1050 and
the last sleep is 50 ns (its highest VCE came 3..6 ns after en fell and its
last 50 ns stayed 0.3 V below); the first on period keeps 450 ns (the power
window at 400..500 ns, a creeping bias). KLU in place of the default sparse
solver in wake, twotone, englitch, vddramp and misuse (not noise: kit
notes). At the three corners' own points (signoff sim) the wake figures
moved by at most 0.0001 dB (wake_gain_db), 0 ns (wake_ns), 0.03 mV
(vce_max_v) and 0 mW (power_mw), in 157..165 s a run against 266..312 s;
at three other box points wake_ns moved at most 0.15 ns. slow_vb1 and
header_held_off, each patched into a copy with `make extracted`, still
gave no wake_ns at tt. twotone 32 s against 47 s, englitch 109 against
157 s, vddramp 67 against 95 s, misuse 50 against 60 s, their figures the
same to 6 digits. A replay of the spec check's 176 runs in its order with
those times estimated the whole CI at ~37..44 min (a coarser grid, 28
points a period, would be 15 % faster with the gain 0.03..0.05 dB lower;
not taken). `.ci/run` on a clean clone of 856a1d7, with these benches and
the model's bench and Zin faults added, took 21.3 min (1,280 s): spec
1,023 s, faults 217 s, SIGNOFF PASS. The estimate had scaled from the
earlier CI runs' times, which were slower per run than this one.

### 27. The same CI took 47.7 min on another machine
Run: `.ci/run` on a clean clone of 050ccb6 (the tree of 856a1d7 plus
documents), 8 cores, empty HOME: 2,861 s (47.7 min), SIGNOFF PASS, every
figure as in 856a1d7's run; spec 2,262 s, faults 513 s. Its wake runs took
364 s each on average against 157..165 s in note 26: this machine is ~2.2
times slower a run, so a CI time is the machine's as much as the
project's. From its run folders' file times, the spec check's CPU time was
~17,700 s, of which the 33 wake runs 12,000 s (68 %), twotone 1,980 s,
englitch 1,890 s, vddramp 1,150 s, misuse 615 s.
Cause: the wake run is still the bulk. Its steps are held at the 5.68 ps
grid, so its time is its simulated length, and each step took ~3 Newton
iterations at the project's reltol of 1e-4 (note 26's rusage).
Fix: the wake run is 800 ns in place of 950: the first on period ends at
400 ns with the power's window at 300..400 ns (the supply current was
settled to 1 % at most 217 ns after en over the box, slow, 1.35 V, 85 C,
in 050ccb6's run), R9's 100 ns of sleep, a second on period of 250 ns
(its wake within 150 ns and its two 50 ns windows), 50 ns of last sleep;
and reltol 1e-3 in this bench alone (the step is fixed, so the tolerance
sets only the iterations). Against the old bench, `signoff sim ... wake
--samples 0 -j 1` at four points (tt's, slow's and fast's own points and
slow, 1.35 V, -40 C), each against 050ccb6's CI: wake_ns moved at most
0.023 ns, wake_gain_db 0.0009 dB, vce_max_v 0.5 mV, power_mw at tt 28.934
-> 28.965 mW (0.014 mW of it the tolerance alone, at tt); settled_db rose
to at most 0.023 dB (slow, 85 C; its limit 0.1) and idd_settle_ns moved by
up to -20 ns at slow, 85 C, against the later window. The planted faults
slow_vb1 (the first on period ends 0.72 dB against a final 18.58 dB) and
header_held_off (final gain -69.3 dB) still gave no wake_ns. The old and
the new bench run side by side at tt: 295 s against 192 s (35 % less).
`.ci/run` on a clean clone of 85345bc (this bench and the model's
parameters regenerated from it), same machine as 050ccb6's run: 2,507 s
(41.8 min), SIGNOFF PASS for the core and the macro, spec 40 of 40,
faults 5 of 5; spec 2,052 s, faults 386 s. Its 33 wake runs took ~9,800
CPU-s against ~12,000 (297 s a run against 364: under eight runs at once
the cut was 18 %, not the 35 % of two side by side), and twotone, whose
bench did not change, took 2,690 against 1,980 CPU-s: the same runs vary
by a third from one CI to the next here. CI's 30 minutes stood in
signoff/pending (ci-time) with both machines' figures. Not taken: a
28-point grid (note 26: ~12 % fewer steps, the gain 0.03..0.05 dB low);
fewer wake runs (the box and the 20 mismatch samples are the lock's).

### 28. The wake bench was still two thirds of CI's CPU time
Run: `.ci/run` on a clean clone of 365ea98 under `taskset -c 0,1`, 2026-12-24:
59.7 min and 6,804 CPU-s; from its run folders, the 33 wake runs took
3,894 s (118 s a run), 57 % of the macro's configuration.
Cause: the wake run's steps were held at the 5.68 ps grid (gear, 32 points
a 5.5 GHz period) over 910 ns. Gear damps the tone: at tt the reference
read 18.577 dB at 32 points and 18.670 dB at 64. Fewer points with one
source amplitude for the whole run failed for another reason: linearize
interpolates between the simulator's points, which sit off the grid after
every breakpoint, and at 16 points that costs up to 0.17 dB of amplitude,
so the reference's two halves disagreed by 0.091 dB (trap at 16 points).
Fix: trap at 20 points a period. Each window's gain is its output
amplitude over its own source amplitude, so the interpolation divides out
(the same reference's halves then agreed within 0.0003 dB). The power and
the stage currents are read over the reference run's 10..110 ns, which
starts at the en-high operating point and so is the settled on state. The
first on period is 250 ns like the second (a wake within 150 ns, then its
two 50 ns windows), en rises at 10 ns, and the last sleep is 20 ns (the
highest VCE comes 3..6 ns after en falls). The runs are 110 + 630 ns, 65 k
steps against 160 k.
Old against new: the old bench's figures from that CI run, the new bench
by `signoff sim signoff/liawake.toml wake --corner tt,slow,fast --samples
0` (the 12 box points and the three corners' own points, 4 at a time).
Over those 13 points wake_ns moved by at most 0.28 ns (wake1_ns 0.17,
wake2_ns 0.31), vce_max_v by 2.4 mV and power_mw by 0.11 mW (tt 28.965 to
28.928 mW, the settled state). wake_gain_db rose by 0.03..0.07 dB, gear's
damping gone. settled_db reached 0.036 dB at slow, 1.35 V, 85 C (limit
0.1), since the first period's windows now sit 150..250 ns after its edge.
idd_settle_ns is now taken against the reference's settled current: up
to 33 ns later (230 ns at slow, 1.35 V, 85 C). CPU: 63 s a run against
118 s. header_held_off (final gain -69.3 dB) and slow_vb1 (first on period
ending at 0.75 dB against 18.64 dB) still give no wake_ns at tt.
What the grid cannot settle: Q2 saturates while the rail comes up (out2
at 0.12..0.36 V for about 8 ns), and its recovery depends on the step
without converging. 88 ns after the first edge at tt (a 100 ns run,
ngspice directly), out2 read 0.217, 0.226, 0.239, 0.257 and 0.278 V at
16, 32, 64, 128 and 256 points a period with trap, and 0.198 and 0.232 V
at 16 and 128 points with no tone. Over the old schedule at tt, wake2_ns
read 45.39, 44.38, 43.15 and 41.73 ns with trap at 16, 32, 64 and 128
points, and 44.82, 43.66 and 42.28 ns with gear at 32, 64 and 128; wake1_ns
moved by 0.19 ns over the same grids. So wake_ns carries a few ns of
numerical spread, always later on the coarser grids. Trap at 20 points
keeps the old bench's reading (16 points was 0.6 ns later at tt), and
reltol 3e-3 saved no time (2.5 Newton iterations a step already).

### 29. Twotone, englitch, vddramp and misuse stepped at RF where no tone was read
Run: the 365ea98 CI of note 28: twotone's 33 runs took 1,022 CPU-s,
englitch's 6 runs 609 s, vddramp's 6 runs 373 s and misuse's 6 runs 224 s.
Cause: each held one step size for the whole run. twotone's maximum step
was 1 ps (180 points a 5.5 GHz period) with a 0.25 ps DFT grid; englitch
and misuse held 20 ps over 150..400 ns, most of it with no tone (misuse
has none); vddramp held 1 ns over its whole ramp, so the solver crossed
into the tone with ramp-sized steps and then had to follow it.
Fix: twotone takes fixed 3.125 ps steps (58 a period of the 5.6 GHz tone),
the bench's DFT grid, and fails when a step was cut (a cut step leaks the
fundamentals' interpolation error into the IM3 bins). englitch's tone
runs until 40 ns after the glitch (it adds a few mV to the highest VCE,
which came up to 31 ns after the glitch at slow, 1.35 V, 85 C) and again
from 20 ns before the gain is judged, with a pwl corner on en so the
solver enters that burst with ps steps; the pulses have no tone; the
steps are capped at 0.2 ns. vddramp's tone starts 10 ns before its end,
with a pwl corner there, steps capped at 10 ns. misuse's steps are capped
at 0.2 ns and its rail time is interpolated between the points around
the crossing. englitch and vddramp fail when the tone had fewer than 10
points a period in a window they read.
Old against new, `signoff sim signoff/liawake.toml BENCH --corner C --at
vdd=V --at temp=T --samples 0 -j 1` on clean clones of e56f6f5 (old) and
ed85fe2 (new), both extracted, at tt 1.5 V 27 C, slow 1.35 V 85 C and
fast 1.65 V -40 C, seven runs at once: iip3_dbm moved by -0.027, -0.001
and +0.047 dB (a sideband by at most 0.086 dB, iip3_low_dbm at fast),
twotone's gain_5p4_db by at most 0.034 dB and its VCE figures by at most
1.0 mV; englitch's VCE by at most 0.3 mV, its gains by 0.003 dB and
gain_err by 0.0025 dB; vddramp's figures by at most 0.0001 dB and
0.6 mV; misuse's VCE by 0.3 mV, iref_loss_rail_ns by 0.024 ns and the
rails by 0.04 mV. pulse2_vddsw_v, a rail held off, went from 1.2e-5 V to
5e-8 V at tt (limit 0.1 V). CPU a run, old against new (tt, slow, fast):
twotone 48, 48, 44 s against 21, 23, 20 s; englitch 154, 169, 162 against
57, 51, 49; vddramp 92, 102, 98 against 16, 14, 13; misuse 62, 64, 57
against 12, 9, 11.
The planted fault no_iref_loss_pullup, patched into a copy of ed85fe2 and
extracted, still fails iref_loss_rail with the new misuse: the rail at
1.649 V 100 ns after iref stops (tt, 1.65 V, 85 C).

### 31. CI within two cores, measured
Run: `HOME=$(mktemp -d) CI=true taskset -c 0,1 /usr/bin/time -v bash
.ci/run` on clean clones of 02f3182 (this tree) and of 365ea98 (the tree
before notes 28 and 29), each with ../shared beside it, side by side on
cores 0-1 and 2-3 of one 8-core machine, 2026-12-24.
Result: 365ea98 took 42.8 min and 5,063 CPU-s (user 5,011.6 + sys 51.1);
02f3182 took 20.3 min and 2,382 CPU-s (user 2,347.1 + sys 35.1). Both:
SIGNOFF PASS for the core and the macro; spec 40 of 40 against 42 of 42
(the model's two new rows), faults 5 of 5 against 6 of 6 on the macro and
0 against 1 on the core, zin tests 4 passed, 0 failed. The budget, half
of the older tree's CPU for the macro's configuration with its faults
(2,532 CPU-s here) and the whole of CI within 30 min on two cores, is
met: the macro's spec step took 1,065 s of wall time on the two cores
(4,629 s of runs against 2,125 s, below) and its faults 100 s (190 s).
CPU by bench, the sum of its runs' times (each run holds one core; from
the run folders' file times), 365ea98 against 02f3182: wake 33 runs
2,941 s against 1,583 s (89 s against 48 s a run); twotone 33 runs 720
against 283 s; englitch 6 runs 471 against 146 s; vddramp 6 runs 293
against 38 s; misuse 6 runs 166 against 24 s; model 3 runs 4 against
14 s (it now makes its parameters); sparams, noise and off 34 against
34 s. The slower machine of note 27 (about 2.2 times) would take about
45 min for 02f3182 on two cores.

## Flat band and matched output

### 32. Output match: a longer rsil RO spread past the window
Run: `signoff sim signoff/liawake.toml sparams --corner C --at vdd=V --at
temp=T --samples 0 -j 1` on 8023b91 with RO as rsil 4 x 15.9 um (30 ohm),
Cout 1.5 pF and Lo 2 nH at rfout: S22 -11.93 dB at fast, 1.65 V, -40 C but
-8.37 dB at slow, 1.35 V, 85 C (3 GHz, Zout 30 + j25 ohm); S21 at 8 GHz,
tt, 14.31 dB against 16.03 dB before.
Cause: rsil moves 14 % with the corner and 3100 ppm/K, so 15 ohm of RO is
10.5 ohm at fast, 1.65 V, -40 C and 19.9 ohm at slow, 1.35 V, 85 C (RO in
8023b91's model parameters), where the follower's own part is 4.0 and 8.3
ohm (the real part of Zout at 3 GHz of the same runs on 8023b91, less RO).
Covering the low end in rsil puts the high end out of the 26 to 96 ohm
window and costs more S21 at tt than the window needs.
Fix: RO in rppd, which spreads 10 % and 170 ppm/K (note 35).

### 33. Output match: a back termination alone cost more and kept the low band
Run: as above with RO rppd 20 x 1.6 um (24.3 ohm) and 20 x 1.73 um (26
ohm), Cout 10 pF, no coil: S22 -9.99 and -10.71 dB at fast, 1.65 V, -40 C
(3 GHz); with 26 ohm, S21 at tt 22.26, 17.48 and 14.81 dB at 3, 5.5 and
8 GHz, the highest S21 from 0.5 to 2.4 GHz 32.09 dB (31.57 before) and S11
-9.75 dB at fast, 1.35 V, -40 C (-9.84 before).
Cause: ohms alone raise the real part, and every ohm costs about 0.1 dB of
S21 at 8 GHz while nothing cuts the gain below the band.
Fix: a shunt coil at rfout with a smaller Cout (note 35).

### 34. Output match: Cout 1.2 pF or Lo under 2 nH turned 3 GHz inductive
Run: as above with RO rppd 20 x 1.3 to 1.5 um, Cout 1.2 to 1.35 pF and Lo
1.5 to 2 nH (ten variants at fast, 1.65 V, -40 C, slow, 1.35 V, 85 C and
tt): worst S22 -6.5 to -9.8 dB, at 3 GHz (Zout up to 51 + j35 ohm), for
at most 0.37 dB more S21 at 8 GHz than note 35's design.
Cause: a smaller Cout or Lo moves the L-section's step-up toward 3 GHz,
where Lo's susceptance then outweighs Cout's and the output turns
inductive.

### 35. Output match: RO 23 ohm rppd, Cout 1.5 pF and Lo 2 nH
The follower feeds 50 ohm through RO (rppd 20 x 1.5 um, 22.99 ohm at tt)
and Cout (1.5 pF), and Lo (2 nH, the lumped coil, 6.9 ohm) shunts rfout to
ground in lna_top. Cout and Lo form a high-pass L-section that steps the
real part up: at tt Zout is 43 + j19 ohm at 3 GHz and 33 - j1 ohm at 8 GHz,
and 31 - j5 ohm at 8 GHz at fast, 1.65 V, -40 C. Q3's current is unchanged.
Runs: `signoff sim signoff/liawake.toml sparams --corner C --samples 0 -j
2` for tt, slow and fast (each corner's box and the tt point) on 3ae871d;
on 8023b91 the same bench at fast, 1.35 and 1.65 V, -40 C, slow, 1.35 and
1.65 V, 85 C, tt, 1.35 V, -40 C and tt's own point, whose worst S11 and mu
equal those that signoff/pending gives for the CI run of 02f3182.

| figure (sparams) | 8023b91 | 3ae871d |
|---|---|---|
| S22, highest from 3 to 8 GHz, over the box | -4.95 dB (fast, 1.65 V, -40 C) | -11.92 dB (slow, 1.35 V, 85 C, 3 GHz) |
| S22 at fast, 1.65 V, -40 C | -4.95 dB | -12.15 dB (8 GHz) |
| S21 at tt at 3, 5.5 and 8 GHz | 23.45, 18.70, 16.03 dB | 21.50, 17.78, 15.12 dB |
| highest S21 from 0.5 to 2.4 GHz, tt | 31.57 dB | 21.89 dB |
| S21 tilt from 3 to 8 GHz, tt | 7.42 dB | 6.37 dB |
| lowest S21 from 3 to 8 GHz, slow, 1.35 V, 85 C | 12.82 dB | 12.21 dB |
| mu_min over the box | 1.080 | 1.334 |
| S11, highest from 3 to 8 GHz, over the box | -9.84 dB | -9.98 dB (fast, 1.65 V, -40 C) |

S21 costs 0.91 dB at 8 GHz, 0.92 dB at 5.5 GHz and 1.95 dB at 3 GHz at tt,
and 9.7 dB below the band. The lowest S21 at slow, 1.35 V, 85 C meets the
locked 12 dB but is 0.29 dB under the 12.5 dB kept for drawing the rest of
the macro, which the equaliser's gain at the top must return. RO 21.7 ohm
(20 x 1.4 um) with Lo 2.5 nH gives 0.19 dB of it back for a worst S22 of
-11.04 dB (fast, 1.65 V, -40 C, 8 GHz), leaving less for the drawn output's
wiring.
Twotone (`signoff sim signoff/liawake.toml twotone --corner C --at vdd=V
--at temp=T --samples 0 -j 1`), 8023b91 against 3ae871d: iip3_dbm -8.96
against -9.20 dBm at slow, 1.35 V, 85 C (0.24 dB of the margin spent; the
fundamental fell 0.71 dB while the lower third-order product rose 0.54 dB
and the upper fell 0.21 dB, the cause not isolated) and -7.75 against
-8.11 dBm at fast, 1.65 V, -40 C; vce_max_v 0.953 against 0.950 V and 1.425
against 1.425 V. Noise (`noise`, same form) at slow, 1.35 V, 85 C:
nf_max_db 4.035 against 4.056 dB. Wake (`wake`, same form) at tt on
3ae871d: power_mw 28.93, wake_ns 45.06.
The model carries Lo (LO, RLO) and RO as rppd in modelparams; `make
model-params` remade its parameters (model against sparams at 5.5 GHz
within 0.02 dB at the three corners' points), and the planted fault
ro_tenfold now patches the rppd (15 um for 1.5 um, about 199 ohm): S21 at
5.5 GHz falls 11.4 to 11.9 dB, and the model bench at tt misses
model_gain at 6.10 dB. rfout is at DC ground through Lo.


### 36. An RC equaliser in stage 2 spent 2.5 dB of IIP3
Run: `signoff sim signoff/liawake.toml sparams --corner C --at vdd=V --at
temp=T --samples 0 --schematic` (and twotone the same way) on scratch
copies, all blocks as schematic; the reference is the same run of the
unchanged circuit. Three attempts, each replacing Le2 by RE2 in parallel
with CE2 (e2 to gnd) and RE2R in lna_bias by 16 RE2:
1. RE2 25 ohm, CE2 2 pF, on 8023b91: S21 at tt 21.85, 21.93 and 21.14 dB
   at 3, 5.5 and 8 GHz (flat within 0.84 dB), S11 -8.04 dB, the highest S21
   below the band 25.2 dB at 0.7 GHz; iip3_dbm at slow, 1.35 V, 85 C
   -13.74 against -9.24 dBm, vce_min_v 0.30 against 0.44 V.
2. RE2 25 to 40 ohm, CE2 0.8 to 1.6 pF, Lp 0.7 to 1.5 nH (27 variants),
   with note 35's output: at slow, 1.35 V, 85 C the band still fell by
   1.7 to 3.9 dB and S21 at 2.4 GHz stood 1.3 to 3.9 dB above the band's
   lowest. Stage by stage (ac, RE2 25 ohm, CE2 1 pF, Lp 2 nH), stage 2
   rose 5.0 dB from 3 to 8 GHz at slow, 1.35 V, 85 C and 8.9 dB at fast,
   1.65 V, -40 C, while Av1 fell 10.7 and 10.9 dB.
3. As 2 with Lsh 7 nH and 10 pF from out2 to gnd (RE2 25 ohm, CE2 1.3 pF,
   Lp 1 nH): ripple at most 1.49 dB and s21_below at most -0.83 dB at five
   points of the box, lowest S21 13.99 dB, but iip3_dbm -11.72 dBm at
   slow, 1.35 V, 85 C. Rf from 13.7 down to 2 kohm moved it by 0.3 dB, and
   0.2 to 0.35 nH in series with the RC resonated with CE2 near 7.5 GHz
   (iip3_dbm -15.13 dBm).
Cause: a capacitively degenerated Q2 shows a negative real part at its
base, so the noiseless loading that wT Le2 put on Cd went away: Av1 at
5.5 GHz rose from 8.16 to 10.0 dB at tt (rin2_3_ohm -1677 ohm), and |Ze|
at 5.5 GHz fell from about 20 to 16.6 ohm, so stage 2 met more signal with
less feedback. The equaliser may spend 1.5 dB of the 3.0 dB of IIP3
margin at slow, 1.35 V, 85 C.
Fix: Le2 stays, shorter, and the rise comes from a shunt branch at out2
(note 37).

### 37. The flat band: Le2 0.35 nH and Lsh-Csh on out2
Stage 2 keeps its coil degeneration, with Le2 0.35 nH (12 ohm at 5.5 GHz)
and RE2 4.7 ohm, so RE2 + R(Le2) stays 5.9 ohm and RE2R in lna_bias still
copies the DC emitter path (no drawn cell changed). A series Lsh (3 nH,
the lumped coil) and Csh (4 pF cmim) from out2 to gnd, in lna_top, is a
high-pass against RL2: it cuts S21 at 2.4 GHz under the band's lowest and
gives the band its rise at 8 GHz, and Csh blocks Q2's DC and puts the
branch's series notch near 1.5 GHz. With note 35's output high-pass the
highest S21 below the band falls by 16.9 to 20.6 dB over the box.
The grid that chose it (schematic, five points: fast, 1.65 V, -40 C;
slow, 1.35 V, 85 C and -40 C; fast, 1.35 V, 85 C; tt; and twotone at slow,
1.35 V, 85 C), Le2 0.3 to 0.55 nH, Lsh 2.5 to 5 nH, Csh 2 to 10 pF, Lp 1.5
and 2 nH: Csh 10 pF left s21_below at +0.46 dB at slow, -40 C (Le2 0.4
nH, Lsh 3 nH); Csh 2 pF took the ripple to 3.1 to 5.3 dB; Lp 1.5 nH tilted
the band down by 2.2 to 4.9 dB; Le2 0.3 nH gave 0.28 dB more S21 for
0.48 dB of IIP3.
Runs on f16de71, core extracted (the figures of 02f3182 from its CI run's
logs and Touchstone files): `signoff sim signoff/liawake.toml
sparams --corner C --samples 0` and `noise` the same way for tt, slow and
fast (each corner's box and its own point), twotone at slow, 1.35 V, 85 C
and fast, 1.65 V, -40 C, wake at tt. Against the CI run of 02f3182:

| figure | 02f3182 (CI) | f16de71 |
|---|---|---|
| S21 tilt from 3 to 8 GHz, over the box | -5.48 to -8.99 dB | -0.48 to +0.42 dB |
| s21_ripple_db, highest | 8.99 dB | 1.28 dB (fast, 1.35 V, 85 C) |
| s21_below_db, highest | 18.50 dB | -1.44 dB (slow, 1.65 V, -40 C) |
| S21, highest from 0.5 to 2.4 GHz | 30.3 to 32.0 dB | 10.8 to 13.8 dB |
| s22_max_db, highest | -4.95 dB | -11.50 dB (fast, 1.65 V, -40 C) |
| S21, lowest from 3 to 8 GHz | 12.82 dB | 13.06 dB (slow, 1.35 V, 85 C) |
| S11, highest from 3 to 8 GHz | -9.84 dB | -9.04 dB (slow, 1.35 V, 85 C) |
| mu, lowest from 0.5 to 20 GHz | 1.080 | 1.334 |
| NF, highest from 3 to 8 GHz | 4.03 dB | 3.98 dB (slow, 1.35 V, 85 C) |
| iip3_dbm, slow, 1.35 V, 85 C | -8.96 dBm | -9.34 dBm |
| iip3_dbm, fast, 1.65 V, -40 C | -7.75 dBm | -9.29 dBm |
| highest VCE under the two tones | 1.425 V | 1.342 V (fast, 1.65 V, -40 C) |
| ic2_ma over the box | 4.70 to 5.43 mA | 4.67 to 5.43 mA |
| power_mw, wake_ns at tt | 28.93 mW, 45.1 ns | 28.93 mW, 44.7 ns |

IIP3 at slow, 1.35 V, 85 C spent 0.38 dB of its 3.0 dB margin: 0.24 dB by
the output match (note 35) and 0.14 dB by the equaliser. Over the box
the lowest IIP3 moved to fast, 1.35 V, -40 C: -10.10 dBm against -8.86
dBm there before (CI of f8329a7 against that of 02f3182), 1.9 dB above
the limit. The added rise
(the new tilt less the old at each point) is 5.3 to 9.3 dB, not the plan's
fixed 6.0 to 8.5 dB: it follows the corner, and the band stays within 0.5
dB of flat at every point. The stretch S11 (-10 dB) is now missed over the
whole box (it was at fast, -40 C alone), and Rin2 at 3 GHz passes through
zero (rin2_3_ohm -70.4 k to +32.4 k ohm), so it loads Cd less than R1's
rule but is negative at some points; mu over the box shows it stable. The
model follows with an sh2 node (LSH, RLSH, CSH); `make model-params`
remade its parameters (model against sparams at 5.5 GHz within 0.03 dB at
the three corners' points), and the slow corner's wake envelope moved from
63.2 to 73.6 ns with the circuit.

### 38. Crossings of passives against transistors
Run: `make crossings` (scripts/crossings.sh) on f16de71, core drawn and
extracted, 2026-12-24, on one core: 269 s wall, 269 CPU-s. The first run,
on f8d5fad (the circuit of 02f3182's CI), gave the same block rows.
signoff writes one `.lib` line a model family into each run's header, and
a configuration's corner names res, cap and hbt apart from the process,
so the crossed corners are signoff corners: slow_bcs (mos_ss, hbt_wcs,
res_bcs, cap_bcs) and fast_wcs (mos_ff, hbt_bcs, res_wcs, cap_wcs).
res_bcs has sheet resistances of 6.02, 234 and 1020 ohm (rsil, rppd,
rhigh) against res_wcs's 7.98, 286 and 1700; cap_bcs scales the MIM by
0.9, cap_wcs by 1.1. The target writes the project's two configurations
with these corners added under build/crossings/, because CI signs off
every configuration in signoff/, and runs `signoff sim` on them.
lna_input and lna_bias are run by their block rows (input_alone,
bias_alone) over vdd {1.35, 1.65} V x temp {-40, 85} C at slow, fast,
slow_bcs and fast_wcs, because CI runs those rows at each corner's own
point only. lna_stage2 and lna_output are run by sparams, the shortest
bench that exercises them, and lna_switch by sparams (the rail while on)
and off (the off current), at slow_bcs and fast_wcs over each row's box.
At slow and fast these macro rows run over the same box in CI.

| block | row (limit) | slow | fast | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| lna_input | input_s11 (<= -10 dB) | -15.51 | -14.41 | -13.40 | -16.95 |
| lna_bias | bias_vb1_settle (<= 130 ns) | 168.35, missed | 116.50 | 140.45, missed | 142.09, missed |
| macro | s21 (>= 12 dB) | in CI | in CI | 12.73 | 15.00 |
| macro | s11 (<= -6 dB) | in CI | in CI | -8.91 | -9.39 |
| macro | stability, mu (>= 1) | in CI | in CI | 1.334 | 1.338 |
| macro | off_current (<= 2 uA) | in CI | in CI | 0.0083 | 0.0754 |
| macro | s21_ripple (<= 3 dB) | in CI | in CI | 1.46 | 1.58 |
| macro | s21_below (<= 0 dB) | in CI | in CI | -2.75 | -0.65 |
| macro | s22 (<= -10 dB) | in CI | in CI | -12.06 | -13.04 |
| macro | ic2 (4.5 to 5.5 mA) | in CI | in CI | 4.58 | 5.62, missed |

Each entry is the worst of the row's points. The settling misses fall at
1.65 V and 85 C (and at slow, -40 C, 1.65 V: 133.28 ns); every 1.35 V
point meets it (at most 99.03 ns). From the run's own deck at slow, 85 C,
with vb1 and sw_n written out: while the precharge runs (every PMOS leg at
3x), vb1 sits 55 mV above its final value at 1.65 V against 19 mV at 1.35
V, and the header gate slews from the higher rail (sw_n below 0.2 V 103.5
ns after en, against 88.2 ns at 1.35 V), so vb1 comes within 2 mV only 168
ns after en. The macro's gain does not wait for that tail: `signoff sim
build/crossings/liawake.toml wake --corner C --at vdd=1.65 --at temp=85
--samples 0` on f8d5fad gave wake_ns 43.01 ns at slow_bcs and 75.36 ns at
fast_wcs (limit 150). Q2's current at fast_wcs, 85 C, 1.65 V is 5.62 mA, 2
% over the row, its cause not isolated. Both misses are listed in
signoff/pending; lna_bias was not changed. The stretch S11 (-10 dB) is
missed at every point of both crossed corners.
Not run: tt's crossings, noise, twotone and wake over the box at the
crossed corners, and mismatch.

## The sign-off's time after the flat band

### 39. The flat band's circuit took the macro's CPU past its share
Run: `taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a clean clone of
62b159f (another of f58e6d9 beside it on cores 2 and 3): 23.4 min and
2,758 CPU-s, SIGNOFF PASS. The macro's configuration took about 2,720
CPU-s (its runs 2,493 s, its faults' runs and builds about 230 s) against
its share of 2,532 CPU-s, half of 365ea98's 5,063 (note 31). The wake's
33 runs took 1,833 s against 1,583 s for 02f3182, englitch's 6 runs 224
against 146 s.
Cause: each wake run costs about 5 % more with Lsh-Csh and Lo (the CI run
decks of 02f3182 and 62b159f rerun alone, one a core: 57.6 against 61.8
CPU-s at slow, 1.35 V, 85 C, 59.4 against 61.5 at fast, 1.65 V, -40 C);
the rest is the spread between CI runs.
Fix: the wake bench takes 16 points a period in place of 20. Old against
new, `signoff sim signoff/liawake.toml wake --corner C --at vdd=V --at
temp=T --samples 0 -j 1` on copies of 62b159f at 20, 18 and 16 points,
each on its own core: wake_ns at tt, slow (1.35 V, 85 C) and fast (1.65 V,
-40 C) 44.709, 73.591 and 50.227 ns at 20 points against 45.033, 73.409
and 50.419 ns at 16 (+0.32, -0.18 and +0.19 ns; the resolution is 0.5
ns), wake_gain_db by -0.010, -0.006 and -0.011 dB, vce_max_v by at most
0.1 mV, settled_db 0.0149, 0.0613 and 0.0424 against 0.0148, 0.0617 and
0.0422 dB; user CPU 52.2, 54.5 and 54.1 s against 45.0, 45.5 and 44.2 s
(18 points saved 6 %). Note 28 kept 20 points because 16 put tt's wake
0.6 ns later on that circuit; on this one it is 0.32 ns. `make
model-params` refitted the wake envelopes to the new wake_ns.
Result: `.ci/run` on clean clones of f8329a7 and 365ea98 under `taskset -c
0,1` and `taskset -c 2,3`, side by side as in note 31: 19.2 min and 2,262
CPU-s (user 2,227.4 + sys 34.8) against 41.9 min and 4,971 CPU-s, SIGNOFF
PASS for both. The macro's runs took 2,028 CPU-s (wake 1,448, twotone 281,
englitch 182) and its faults 80 s of wall time on the two cores, within
2,486 CPU-s, half of 365ea98's beside it.

### 40. Q1's base pads 0.235 um from the emitter plates (M2.e)
Found: issue 25, a KLayout check of lna_input outside signoff, 16 places
where Metal2 is 0.235 um from a line wider than 0.39 um over a run of more
than 1.0 um (M2.e asks 0.24 um). signoff's drc and the kit's full deck
(run_drc.py, sg13g2_maximal, --no_density) passed the same GDS.
Cause: each npn13G2 cell holds a Metal2 emitter plate 1.85 um wide with
its lower edge at y = -0.785 um; core.py ended the base pad above it, 1.95
um wide, at -1.02 um. The kit deck writes M2.e as a separation between
Metal2 and its own wide part, which on a test GDS flagged a wide line
0.23 um from a narrow one but not two wide lines 0.23 um apart.
Fix: the base pad ends at -1.025 um, 0.24 um from the plate, with Via1
still enclosed by 0.02 um. core.py now checks M1.e to M5.e and M1.f to
M5.f on every cell before writing it, with the kit's figures, and stops
with the rule and the places when one is broken.
Result: `make gds` with the old pad stops on 16 breaks of M2.e; with the
new one both cells are written, the kit's full deck passes them, `signoff
run signoff/core.toml` gives SIGNOFF PASS (lna_input's wiring 200.81 fF
against 200.95 fF with the old pads, --only pex), and doc/lna_input.png is
unchanged byte for byte.
