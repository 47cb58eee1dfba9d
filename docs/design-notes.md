# liawake-lna: design notes

One short note per design failure met on the way, with its cause and fix.
Each figure names the run that made it. "Scratch" runs are ngspice decks
of the development folder, outside the repository, with the kit's models
at the named corner; they are not committed and are not sign-off figures.

## 1. The first input match was capacitive (S11 -5.7 dB)
Run: scratch deck of the signal path with ideal bias sources, tt, 1.5 V, 27 C.
Zin was 61 - j54 ohm at 5.5 GHz; S11 -5.7 dB at 3 GHz.
Cause: the synthesized input needs Gm ZL to lag by more than 90 degrees, so
that the Miller term jw Ccb (1 + Gm ZL) turns inductive and cancels Cpi.
Rd = 10 ohm, RC1 = 92 ohm and RE1 = 2 ohm in all gave ZL a 13 degree lead
and cut Gm's lag: Re(Gm ZL) = +0.3, a capacitive Miller term.
Fix: Rd 2 ohm, RE1 0.4 ohm in all (3.1 ohm ballast per instance), Ls 0.3 nH
for the lag, Cfb 150 fF, Cd 340 fF: S11 <= -11 dB from 3 to 8 GHz.
The input obeys G ~ w (Ccb + Cpi) cot(phi) and Av1 ~ (1 + Cpi/Ccb)/sin(phi),
phi being the lag beyond 90 degrees; R2's rule w gm Ls <= 1 does not hold
here (w gm Ls ~ 2 at 5.5 GHz with the undegenerated gm), and S11 and mu at
every corner are what show the match.

## 2. A larger RC1 saturated Q1
Run: the same scratch deck. RC1 = 210 ohm made ZL more capacitive (S11
-9 dB at 3 GHz) but left vc1 at 0.39 V at 1.5 V: Q1 saturated.
Cause: 5 mA through 210 ohm. Fix: RC1 98 ohm (0.5 V drop): VCE1 >= 0.75 V
at 1.35 V.

## 3. Q1 ran 18 % below its replica's ratio
Run: scratch transient of lna_top to its on state, tt, 1.5 V, 27 C: Q1 4.2 mA
against 5.0 mA planned.
Cause: the lumped Ls has 1.0 ohm of series loss (Q = 10 at 5.5 GHz), 5 mV
at 5 mA that the replica did not copy. Fix: RE1R = 16 (RE1/8 + R(Ls)).

## 4. IIP3 -11.5 dBm at tt, and the output follower's share
Run: scratch two-tone transient of lna_top, -35 dBm per tone, tt.
IIP3 referred to rfin was +1 dBm at Cd, -7.3 dBm at out2 and -11.3 dBm at
rfout: stage 2 and the follower each set about -6 dBm.
Causes: RE2 15 ohm; Q3 at 5.6 mA with 2 x Nx=4 (re 3.6 ohm: the follower
lost 1.9 dB into 50 ohm); M4 at 300 um with Vdsat 0.33 V and its drain
capacitance on rfout (an ideal sink gave 1.5 dB more IIP3).
Fix: see note 6 for stage 2; Q3 3 x Nx=6 at 8 mA, M4 600 um; Q2 at 5 mA.

## 5. NF at the slow corner, 85 C, 8 GHz
Runs: scratch .noise of lna_top at slow, 1.35 V, 85 C; the noise bench
(helper run, `signoff sim ... noise --corner slow --at vdd=1.35 --at temp=85`)
gave 4.60 dB on the first cut (limit 4.5).
Cause: Av1 is least at 8 GHz (3.4 dB at slow, 85 C), so stage 2's noise
(RE2, Q2, RL2: 43 % of the output noise there) reaches the input nearly
undivided; the slow HBT corner adds 0.6 dB and 85 C another 0.75 dB.
Attempts (scratch, slow, 1.35 V, 85 C, 8 GHz):
1. PTAT iref (constant gm): 0.1 dB better; IIP3 at fast, -40 C 1.8 dB worse
   (Q3's current fell with temperature). Not taken.
2. Ld 0.1 -> 0.3 nH (f_H down to ~12 GHz): 0.5 dB better, but S11 -7.7 dB
   at tt and IIP3 -12.4 dBm at fast, 1.35 V, -40 C. Not taken.
3. RE2 replaced in part by an emitter coil Le2 (0.4 nH with RE2 12.7 ohm):
   0.15 dB better at the same IIP3, see note 6.

## 6. A coil in stage 2's emitter, and mu below 1 at 0.5 GHz
Run: scratch sparams of lna_top, fast, 1.35 V, -40 C: mu_min 0.987 at
0.5 GHz once Le2 was in.
Cause: at 0.5 GHz both ports are nearly lossless (S11 -0.8 dB, S22
-0.6 dB through the follower's 3 ohm and Cout) while S21 is 27 dB, so the
feedback term |S12 S21| decides mu.
Fix: a 10 ohm rsil in series with the follower's output (XRO): mu_min 1.10
at that point, S22 better in band, 1 dB less gain.
