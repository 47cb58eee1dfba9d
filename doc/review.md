# liawake-lna: review table

One line per finding of the plan's design review (R1..R15, N1) and of its
second round (R16..R20): the bench, row or printed figure that shows it,
and what it showed at this stage.
Run named here: **CI**, `.ci/run` (`make check`: the core drawn and
extracted, `signoff run signoff/core.toml`, then the whole `signoff run
signoff/liawake.toml`) on a clean clone of commit c223b59, 2026-12-23;
R17, R18 and R20 name the CI run of 856a1d7 (21.3 min, SIGNOFF PASS for
the core and the macro), and R4's settled_db and R15 the CI run of
85345bc (41.8 min on a slower machine, SIGNOFF PASS for both), whose
wake bench is 150 ns shorter (design note 27). 85345bc's row figures are
the README's table now; the figures quoted below equal its own to the
digits given but for R4's settled_db, R6's wake VCE and R15, which it
moved.
The figures named here are printed by those runs' benches (each point's run.log), over the vdd {1.35, 1.65} x temp
{-40, 85} box at tt, slow and fast, the tt point and the mismatch samples
(off and misuse: their own points). Every figure is on the macro with
lna_input and lna_bias extracted (capacitance only) and the other blocks
as schematic.

| finding | shown by | at this stage |
|---|---|---|
| R1 stage 2 loading Cd | sparams `rin2_3_ohm` against `rin2_need_ohm` = 10/(w Cd); rows s11, stability | missed as a rule: Rin2 384..607 ohm against 927..1188 ohm (CI). Since design note 18 Rin2's real part is mostly the emitter coil's wT Le2, which makes no noise; what R1 protected holds: S11 <= -9.84 dB, mu >= 1.080 over the box (CI). Listed in signoff/pending |
| R2 large Ls breaks Re[Zin] | rows s11 (box), s11_tt | met: worst S11 -9.84 dB (fast, 1.35 V, -40 C, CI). The rule w gm Ls <= 1 is not followed (Ls 0.3 nH, w gm Ls ~ 2 at 5.5 GHz): the match needs the lag, see design note 1 |
| R3 match pins Av1 | sparams `av1_3_db`, `av1_5p5_db`, `av1_8_db`; twotone | Av1 13.8, 8.2, 4.6 dB at 3, 5.5, 8 GHz (tt point, CI); IIP3 -7.93 dBm at the tt point |
| R4 no inductive collector load | row stability (mu_min >= 1, box); wake `settled_db` | met: mu_min >= 1.080 (fast, 1.35 V, -40 C, CI); RC1 is a resistor; settled_db <= 0.023 dB over the box (slow, 1.35 V, 85 C, CI of 85345bc, whose second on period is 250 ns: design note 27; the limit of the wake bench's own check is 0.1 dB) |
| R5 Re[Zin] > 0 to 20 GHz | sparams `rezin_min_ohm`, `mu_min` | met: Re[Zin] >= 6.66 ohm from 0.5 to 20 GHz (slow, 1.65 V, -40 C, CI); mu >= 1.080 |
| R6 VCE <= 1.5 V in every state | rows vce (wake, box), iref_loss_vce, iref_loss_rail, noiref_rail, noiref_edge_rail (misuse); pulse2/pulse20/drop2/drop20 (englitch) and ramp1/ramp10 (vddramp) rows | met: wake vce_max_v <= 1.444 V (fast, 1.65 V, -40 C, CI; 1.443 V in 85345bc's); iref lost while on: VCE <= 1.414 V, the rail 0.002 V 100 ns later; no iref: rail <= 1.1e-5 V. En pulses, en drops and vdd ramps: the rows of the README's table (CI) |
| R7 output stack headroom | sparams `margin_vb1_v`, `margin_vb2_v`, `margin_vb4_v`, `m4_vds_v`, `m4_vds_margin_v`; s21, iip3 at 1.35 V, -40 C | met: every PMOS-fed bias node >= 0.36 V below vdd, M4 at least 0.17 V above VDSAT (box, CI); S21 >= 15.9 dB, IIP3 -8.46 dBm at slow, 1.35 V, -40 C |
| R8 precharge of vb1 and the base node | wake (box) incl. the re-wake after 100 ns of sleep; lna_bias alone: row bias_vb1_settle (signoff/core.toml) | met: wake_ns <= 62.9 ns (slow, 1.35 V, 85 C, CI); vb1 within 2 mV of final 67..111 ns after en, lna_bias alone and extracted (CI). The precharge is leg B (the mirror at 3x while the header is off); no device touches b1 |
| R9 wake_ns compared the output with itself | wake's definition (gain over the source, final from a separate en-high run, settled and moved checks); planted faults header_held_off and slow_vb1 (fails = spec:wake_tt) | both planted faults are run by CI on the extracted core (slow_vb1 patches lna_bias, which is drawn: its build redraws the GDS); their verdicts are in the README |
| R10 VCE windows under signal | row vce_signal (twotone, box) | met by 74 mV: 1.426 V at fast, 1.65 V, -40 C (CI), Q2, the tones' first cycle; 1.350 V settled. The lowest VCE under the tones is 0.427 V (Q2, slow, 1.35 V, 85 C): stage 2's feed (design note 19) |
| R11 stage 2's IIP3 line | row iip3 (box), iip3_mismatch; design note 4 | met: worst -8.96 dBm (slow, 1.35 V, 85 C, CI); mismatch: the README's table. Per-stage IIP3 in design note 4 |
| R12 wake budget as delays | row wake (box), wake_mismatch | met: worst 62.9 ns (slow, 1.35 V, 85 C, CI); mismatch: the README's table |
| R13 NF at 8 GHz, slow, 85 C | row nf (box), nf_mismatch, nf_stretch | nf met: worst 4.03 dB (slow, 1.35 V, 85 C, CI, extracted core); nf_stretch missed there, in signoff/pending. Margin bought on the schematic first: design note 18 |
| R14 gain slope paid from S11 | sparams `s21_min_db`, `s21_max_db`, `rezin_8_ohm`; row s11 | met: Re[Zin] at 8 GHz 53..66 ohm over the box (CI), under 75 ohm; S21 12.82..18.52 dB band minimum, 21.6..24.0 dB band maximum |
| R15 bias current | row power; wake `ic1_ma`, `ic2_ma`, `ic3_ma` | met: 28.97 mW at tt (limit 30); Q1, Q2, Q3 at 5.07, 5.22, 8.06 mA (wake bench over 300..400 ns, tt point, CI of 85345bc) |
| N1 self-heating | sparams `ic1_ma` over the box against 5 mA | Q1 4.50..6.00 mA over the box and the mismatch samples (CI); its replica is one Nx=1 instance at Q1's current density and heat per instance |
| R16 no bench probes inside a drawn device | benches/sparams.sp takes Cd from Ld's branch current over v(cd) (no vector inside XCD); every bench runs on the extracted lna_input and lna_bias | met: every sparams run of CI printed s21_min_db on the extracted core (43 runs: box, tt point, 30 mismatch samples) |
| R17 the model's simple equations describe another circuit | the model bench, row model_s21; its av1 and rezin against the sparams bench's | met (CI of 856a1d7): the band gain is a nodal analysis of the circuit as built on physical parameters (model/params_*.svh, from op vectors, resistor and capacitor values and the extracted wiring; no gain is a parameter); s21_err_db 0.0007, 0.0185, 0.0025 dB at tt, slow, fast, and 0.020..0.070 dB at 3 and 8 GHz; Av1 within 0.022 dB and rezin_8_ohm within 0.07 ohm of the sparams bench at each corner (model/params.py's runs). The simple Cd/(Gm Ccb) stays for the Zin tests (rezin_simple_ohm) |
| R18 the planned Zin faults could not be caught | the Zin tests (make zin-tests, in make check) and the faults swapped_ls_ld and parameter_default | met (CI of 856a1d7): zin tests 4 passed, 0 failed; swapped_ls_ld (Ld where f_low takes Ls) caught by the crossings case, which also asserts that f_L does not move with Ld; parameter_default (RC1 given a working default) caught by the missing-parameter case, which leaves out each of the 180 parameters in turn and wants the model's own $fatal naming it |
| R19 the margin run left out the b1-c1 load and the strap | noise and sparams at slow, 1.35 V, 85 C on the extracted core; layout/core.py's printed strap | met: NF 4.03 dB, S21 12.82 dB there (CI). The margin was bought with b1-c1 10 fF and 0.3 ohm (design note 18); as drawn, b1-c1 is 2.1 fF and the strap 0.032 ohm, plus 0.234 ohm of via farms at their worst: 0.27 ohm in lna_top's RSTRAP and in RE1R |
| R20 a datasheet from the rows' figures | scripts/datasheet.py, doc/datasheet.md | met (from the CI run of 856a1d7): every printed figure from each run's log, S21 at 5.5 GHz 16.46 / 18.70 / 19.98 dB (min / typ / max), its band maximum up to 24.04 dB (the largest s21_max_db of the run), S22 up to -4.95 dB in band and -1.36 dB over 0.5..20 GHz (from the Touchstone files) |
