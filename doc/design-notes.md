# liawake-lna: design notes

One short note per design failure met on the way, with its cause and fix.
Each figure names the run that made it. "Scratch" runs are ngspice decks of
the development folders, outside the repository, with the kit's models at
the named corner; "box runs" are `signoff sim signoff/liawake.toml BENCH
--corner C --samples 0` of this commit (doc/review.md lists them).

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
