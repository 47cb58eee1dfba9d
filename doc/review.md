# liawake-lna: review table

One line per finding of the plan's design review (R1..R15, N1): the bench,
row or printed figure that shows it, and what it showed at this stage.
Runs named here:
- **box runs**: `signoff sim signoff/liawake.toml BENCH --corner C --samples 0`
  for each bench and each corner tt, slow, fast, which runs each row's
  vdd {1.35, 1.65} x temp {-40, 85} box (off and misuse: their own points);
  "worst" is the worst of those 12 points. Same decks, netlists and seeds
  as `make check`.
- **tt point**: the same at `--at vdd=1.5 --at temp=27`.
- **mismatch**: `signoff sim ... --corner tt --at vdd=1.5 --at temp=27`
  (sparams, noise: 30 samples; twotone: 20).
- **CI**: `.ci/run` (`make check`, the whole `signoff run`) on clean clones
  of commits 178bc21 and 6c63594 (the same table); its rows are the README's table.

All figures are from the schematic with estimated wire loads; nothing is
drawn yet.

| finding | shown by | at this stage |
|---|---|---|
| R1 stage 2 loading Cd | sparams `rin2_3_ohm` against `rin2_need_ohm` = 10/(w Cd); rows s11, stability | met at the tt point (1013 >= 994 ohm); missed at 85 C: worst 821 against 910 ohm (slow, 1.35 V, 85 C, box run), listed in signoff/pending. S11 <= -10.2 dB and mu >= 1.09 over the box |
| R2 large Ls breaks Re[Zin] | rows s11 (box), s11_tt | met: worst S11 -10.2 dB (fast, 1.35 V, -40 C, box run). The rule w gm Ls <= 1 is not followed (Ls 0.3 nH, w gm Ls ~ 2 at 5.5 GHz): the match needs the lag, see design note 1 |
| R3 match pins Av1 | sparams `av1_3_db`, `av1_5p5_db`, `av1_8_db`; twotone | Av1 14.5, 8.4, 4.1 dB at 3, 5.5, 8 GHz (tt point), below the plan's 12..15 dB at 5.5 GHz; IIP3 -7.9 dBm at the tt point |
| R4 no inductive collector load | row stability (mu_min >= 1, box); wake `settled_db` | met: mu_min >= 1.09 (worst fast, 1.35 V, -40 C, box run); RC1 is a resistor; settled_db <= 0.0044 dB over the box |
| R5 Re[Zin] > 0 to 20 GHz | sparams `rezin_min_ohm`, `mu_min` | met: Re[Zin] >= 12.1 ohm from 0.5 to 20 GHz (worst slow, -40 C, box run) |
| R6 VCE <= 1.5 V in every state | rows vce (wake, box), iref_loss_vce, iref_loss_rail, noiref_rail, noiref_edge_rail (misuse) | met: wake vce_max_v <= 1.44 V (slow, 1.65 V, -40 C, box run); iref lost while on: VCE <= 1.39 V, rail 0.002 V 100 ns later; no iref: rail <= 1.1e-5 V. En glitches and a vdd ramp with en high are not run yet |
| R7 output stack headroom | sparams `margin_vb1_v`, `margin_vb2_v`, `margin_vb4_v`, `m4_vds_v`, `m4_vds_margin_v`; s21, iip3 at 1.35 V, -40 C | met: every PMOS-fed bias node >= 0.36 V below vdd (slow, 1.35 V, 85 C, box run); M4 VDS 0.44 V, 0.22 V above VDSAT (fast, 1.35 V, -40 C, sparams at that point); S21 >= 16.9 dB, IIP3 -8.8 dBm at slow, 1.35 V, -40 C |
| R8 precharge of vb1 and the base node | wake (box) incl. the re-wake after 100 ns of sleep | met: wake_ns <= 56.6 ns (slow, 1.35 V, -40 C, box run; the same in CI); wake_mismatch 39.7..41.0 ns at tt (20 samples, CI). The precharge is leg B (the mirror at 3x while the header is off); no device touches b1 |
| R9 wake_ns compared the output with itself | wake's definition (gain over the source, final from a separate en-high run, settled and moved checks); planted faults header_held_off and slow_vb1 (fails = spec:wake_tt) | by hand: the header held off gave no wake_ns (final gain -71 dB); vb1's decoupling x100 gave no wake_ns (on period ended at 3.4 dB). In CI both planted faults failed wake_tt as they must (faults: 3 of 3 passed) |
| R10 VCE windows under signal | row vce_signal (twotone, box) | met by 6 mV: 1.494 V at fast, 1.65 V, -40 C (box run), Q2 under the -35 dBm two-tone; 1.451 V once the tones' start-up has passed |
| R11 stage 2's IIP3 line | row iip3 (box), iip3_mismatch; design note 4 | met: worst -9.7 dBm (fast, 1.35 V, -40 C, box run); mismatch worst -8.4 dBm at tt (20 samples). Per-stage IIP3 in design note 4 |
| R12 wake budget as delays | row wake (box), wake_mismatch | met: worst 56.6 ns (box run and CI); wake_mismatch worst 41.0 ns (CI, 20 samples) |
| R13 NF at 8 GHz, slow, 85 C | row nf (box), nf_mismatch, nf_stretch | nf met: worst 4.40 dB (slow, 1.35 V, 85 C, box run); mismatch worst 3.14 dB at tt (30 samples); nf_stretch missed (4.40 > 3.5 dB), in signoff/pending |
| R14 gain slope paid from S11 | sparams `s21_min_db`, `s21_max_db`, `rezin_8_ohm`; row s11 | S21 16.8..22.1 dB at the tt point (5.3 dB slope, Lp 2 nH); S11 <= -11.8 dB there; Re[Zin] at 8 GHz 76.4 ohm at the tt point (bound 75 ohm: missed by 1.4 ohm) and 86.8 ohm at fast, 1.65 V, -40 C; in signoff/pending |
| R15 bias current | row power; wake `ic1_ma`, `ic2_ma`, `ic3_ma` | met: 28.7 mW at tt (limit 30); Q1, Q2, Q3 at 5.04, 5.00, 7.97 mA (wake bench, tt point); the bias cell takes ~0.9 mA with iref |
| N1 self-heating | sparams `ic1_ma` over the box against 5 mA | Q1 4.59..5.40 mA over the box (box run); its replica is one Nx=1 instance at Q1's current density and heat per instance |
