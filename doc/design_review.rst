liawake-lna: design review
==========================

Each fault that a review of the plan showed with a failing case, what was
done, and the test or run that covers it. R1..R15 and N1 are the first
review of the plan (before any circuit), S1..S4 the cases of its second
reading that held on the first-cut blocks, R16..R20 the review of the
drawn core and the model, R21..R25 the review of the plan after the
specification (the plan's section "After the specification"), and C1 the
crossings that the specification asks for. Severity:
serious (a locked row or the sign-off fails), moderate (a margin or a
figure is lost), minor. No limit was eased for any of them.

CI is `.ci/run` on a clean clone of f8329a7 with ../shared beside it and
an empty HOME, 2026-12-24, under `taskset -c 0,1` (19.2 min, 2,262
CPU-s); its figures are
each point's run log, over the vdd {1.35, 1.65} x temp {-40, 85} box at
tt, slow and fast unless a row says otherwise, on the macro with lna_input
and lna_bias extracted.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - failing case
     - severity
     - fix, or the reason for none
     - covered by, and what CI showed
   * - R1 stage 2's shunt-feedback input loads Cd: Rin2 30..100 ohm against 1/(w Cd) of 140..370 ohm, S11 at 3 GHz -0.2..-1.3 dB
     - serious
     - RE2 and Le2 in stage 2's emitter, Cd ~1 pF, the rule Rin2 >= 10/(w Cd) at 3 GHz. Since design note 37 (Lsh-Csh on out2) Rin2's real part passes through zero at 3 GHz, so Cd sees less loading than the rule allows, but a negative part at some points
     - sparams rin2_3_ohm against rin2_need_ohm: -70.4 k..+32.4 k ohm against 1054..1276 ohm (listed in signoff/pending); rows s11 and stability: S11 <= -9.04 dB, mu >= 1.334
   * - R2 Re[Zin] = Cd/(Gm Ccb) breaks with a large Ls: S11 at 8 GHz -2.5 dB with Ls 0.3 nH
     - serious
     - the general Yin equation in the plan; Ls kept at 0.3 nH (w gm Ls ~2 at 5.5 GHz), since the match needs its lag (design note 1)
     - rows s11 (box) and s11_tt: worst -9.04 dB (slow, 1.35 V, 85 C)
   * - R3 the match pins Av1 = 1/(w Re[Zin] Ccb): with the device's own Ccb, Av1 28..36 dB and IIP3 out of reach
     - serious
     - Cfb so that Ccb ~100..150 fF, Cd ~1 pF, Av1 ~8 dB at 5.5 GHz
     - sparams av1_3_db, av1_5p5_db, av1_8_db: 15.12, 8.74 and 3.89 dB at tt's point; row iip3: worst -10.10 dBm
   * - R4 a collector choke made the load inductive and the input negative: S11 > 0 dB at 1..2 GHz, mu < 1
     - serious
     - a resistive feed RC1; no inductive collector load from 0.5 to 20 GHz
     - row stability (mu from 0.5 to 20 GHz): mu >= 1.334; wake settled_db <= 0.062 dB (its own limit 0.1)
   * - R5 Ld does not lift the top of the band; above f_H the input goes negative (S11 +4..+10 dB at 15..20 GHz)
     - serious
     - f_H at 10..14 GHz with Ld ~0.1 nH, Rd's damping, the top of the band lifted by stage 2's Lp
     - sparams rezin_min_ohm (0.5 to 20 GHz): >= 7.74 ohm; row stability
   * - R6 VCE <= 1.5 V at 1.65 V hung on a sequence the plan could not deliver (a rail with no current, no iref with en high)
     - serious
     - a soft-start header pulled down by an en-gated mirror of iref and opened at once by an hv PMOS on en; misuse cases
     - rows vce (wake), iref_loss_vce, iref_loss_rail, noiref_rail, noiref_edge_rail (misuse), pulse2/20 and drop2/20 (englitch), ramp1/10 (vddramp): wake VCE <= 1.435 V; the rest in the README's table
   * - R6b the VCE rule's conditions went unstated: larger tones, faster vdd ramps and slower en edges than the benches run fail it
     - minor
     - pins table and datasheet state them; iref loss timed at 1.65 V only
     - README, doc/datasheet.md
   * - R7 the output stack had no headroom at 1.35 V, -40 C: Q4 saturates
     - serious
     - an hv NMOS sink M4 in place of the npn sink; every PMOS-fed bias node at least 0.25 V below vdd
     - sparams margin_vb1_v, margin_vb2_v, margin_vb4_v, m4_vds_margin_v: >= 0.357 V and >= 0.173 V over the box; s21 at slow, 1.35 V, -40 C 14.45 dB
   * - R8 the precharge filled vb1's decoupling but not the input DC block behind RB1: vb1 sags ~0.3 V after release
     - serious
     - the precharge is the mirror at 3x while the header is off; vb1 and the base node charge together
     - rows wake (both wakes, the second after 100 ns of sleep) and wake_mismatch: worst 73.41 (box), 47.39 (mismatch) ns; signoff/core.toml row bias_vb1_settle (lna_bias alone): 111.2 (limit 130) ns at the corners' own points, missed at 1.65 V at the crossings (C1)
   * - R9 wake_ns compared the output with itself, so a macro that never wakes passed
     - serious
     - gain as output over source; the final gain from a separate run started at the en-high point; a transition, a settled end and a second wake required, or no figure
     - planted faults header_held_off and slow_vb1 (fails spec:wake_tt): caught in CI
   * - R10 the VCE windows left no room for signal swing: the follower at ~1.6 V peak under -30 dBm tones
     - serious
     - DC windows [0.4 V + v_pk, 1.5 V - v_pk]; twotone prints VCE over its whole run
     - row vce_signal (twotone, box): 1.342 V
   * - R11 stage 2's IIP3 line was ~10 dB optimistic: cascade below -12 dBm
     - serious
     - each stage budgeted in volts at its base, referred through Av1; RE2 and Le2; Av1 ~8 dB (design note 4)
     - rows iip3 (box) and iip3_mismatch: worst -10.10 dBm
   * - R12 the wake budget added time constants as if they were delays: ~180 ns
     - moderate
     - settling budgeted to 2 mV (6 tau); RB1 Cin <= 15 ns; the precharge drives the base node
     - rows wake and wake_mismatch: worst 73.41 (box), 47.39 (mismatch) ns
   * - R13 NF at 8 GHz, slow, 85 C needs the Av1 that IIP3 cannot afford: NF ~4.3..4.7 dB
     - serious
     - one Av1 at both corners; Q2 Nx >= 8; the margin bought on the schematic first (design note 18). nf_stretch is out of reach, as the review expected
     - rows nf (box) and nf_mismatch: worst 3.98 dB; nf_stretch missed at slow, listed in signoff/pending
   * - R14 the gain slope was paid from the S11 budget: Re[Zin] ~100 ohm at 8 GHz, S11 ~-7.7 dB hot
     - moderate
     - shunt peaking Lp in stage 2's load; Re[Zin] <= 75 ohm at 8 GHz
     - sparams rezin_8_ohm: 61.9..80.6 ohm; S21 band minimum 13.06 dB; the band flat within 1.28 dB since design note 37 (R25)
   * - R15 the bias cell's 0.6 mA was not real: replicas at full density cost 1.4..2.4 mA
     - moderate
     - Q1's replica by area, Q2's by emitter-resistor ratio, Q3's current from the sink's mirror
     - row power at tt: 28.93 mW; wake ic1_ma, ic2_ma, ic3_ma: 5.07, 5.21 and 8.05 mA at tt's point
   * - N1 self-heating: Q1 ~9..12 K above its replica, +25..35 % Ic
     - minor
     - Q1's replica one instance at Q1's current density and heat per instance
     - sparams ic1_ma over the box and the mismatch samples: 4.50..6.00 mA
   * - S1 a slowly settling gain passed the wake bench: a 1 us drift moves < 0.1 dB between the last windows
     - serious
     - the final gain from a separate run started at the en-high point
     - planted fault slow_vb1 (vb1's decoupling 100 times larger; fails spec:wake_tt): caught in CI
   * - S2 with iref lost while on, the rail stayed up: 1.649 V 100 ns later, VCE 1.646 V
     - serious
     - a current comparator in lna_bias drives an hv PMOS (XMPU) that opens the header when the mirror dies
     - rows iref_loss_vce, iref_loss_rail, noiref_rail, noiref_edge_rail; planted fault no_iref_loss_pullup (fails spec:iref_loss_rail): caught in CI
   * - S3 the follower's sink had no headroom at 1.35 V, -40 C: M4 in triode, Q3 at 5.8 mA for 6.6
     - serious
     - RB3 to vddsw, RC3 removed: VCE3 = VBE3 + IB3 RB3 in every state
     - sparams m4_vds_margin_v: >= 0.173 V over the box
   * - S4 wake was proven with iref flowing during sleep, not from zero bias
     - moderate
     - the wake bench switches iref with en; off prints off_ua and off_iref0_ua; the pin table allows no iref while en is low
     - row wake (box); off rows at 85 C
   * - R16 the sparams bench probed inside a device of a drawn cell
     - serious
     - Cd's voltage and Ld's branch current only; every bench runs on the extracted cells
     - every sparams run of CI printed on the extracted core (box, tt's point, 30 mismatch samples)
   * - R17 the model's simple equations describe another circuit
     - serious
     - the model's band gain is a nodal analysis of the circuit as built, on physical parameters; no gain is a parameter
     - row model_s21: s21_err_db 0.023, 0.008 and 0.026 dB at tt, slow, fast
   * - R18 the planned Zin faults could not be caught: f_H is symmetric in Ls and Ld
     - serious
     - Ls and Ld swapped where f_low takes them; a crossings case and a missing-parameter case
     - make zin-tests on tests/cases/zin.toml: 4 passed, 0 failed; the case-file tests 8 passed, 0 failed; planted faults swapped_ls_ld and parameter_default: caught in CI
   * - R19 the margin run left out the b1-c1 load and the emitter strap
     - moderate
     - margin bought with b1-c1 10 fF and 0.3 ohm on the schematic (design note 18); as drawn 2.1 fF and 0.27 ohm
     - rows nf and s21 at slow, 1.35 V, 85 C on the extracted core: 3.98 dB, 13.06 dB
   * - R20 a datasheet from the rows' figures misstates gain and omits S22
     - moderate
     - scripts/datasheet.py reads every figure from each run's log and S22 from the Touchstone files
     - doc/datasheet.md, made from CI
   * - R21 the CPU budget could not be met by shorter runs, and its target ignored the slower machine
     - serious
     - the saving taken from the cost of a step and the grid: the wake at 20 points a period with trap and a window's own source amplitude (design note 28); the short transients at RF only where a tone is read (design note 29)
     - CI under taskset -c 0,1 against 365ea98's beside it: 20.3 min and 2,382 CPU-s against 42.8 min and 5,063 CPU-s, SIGNOFF PASS both; the wake's 33 runs 1,583 against 2,941 CPU-s; with the flat band, f8329a7 19.2 min and 2,262 CPU-s against 41.9 min and 4,971 CPU-s (design note 39) (design note 31)
   * - R22 parameters made in CI would probe devices that the extraction renames
     - serious
     - the model bench runs modelparams on the schematic blocks and adds the extracted wiring; WAKE_* from the committed file; the shipped parameters held by their S21 within 1 dB
     - rows model_s21, model_gain, model_shipped at each corner's point: shipped_s21_err_db 0.023, 0.008 and 0.026 dB; planted fault ro_tenfold (fails spec:model_gain): model S21 3.86, 1.90 and 5.14 dB against the transistors' 3.89, 1.91 and 5.17 dB at tt, slow and fast
   * - R23 a new DC emitter resistance in stage 2 breaks the bias replica (~9 % of Q2's current an ohm)
     - serious
     - the flat band keeps stage 2's coil degeneration: RE2 4.7 ohm with Le2 0.35 nH holds RE2 + R(Le2) at 5.9 ohm, so RE2R in lna_bias copies it unchanged and no drawn cell changed (design note 37)
     - row ic2 (4.5 to 5.5 mA, box): 4.67..5.43 mA; at the crossing fast_wcs 5.62 mA, listed in signoff/pending
   * - R24 the 3.0 dB of IIP3 margin was spent more than once: an RC equaliser with 5 pF costs ~9 dB of stage 2's IIP3
     - serious
     - an RC equaliser was tried and dropped: with 1.3 pF it still spent 2.5 dB, because Av1 rose as Rin2 turned negative (design note 36). The output match spent 0.24 dB and the flat band 0.14 dB at slow, 1.35 V, 85 C (design notes 35 and 37)
     - row iip3 (box): worst -10.10 dBm (fast, 1.35 V, -40 C); -9.34 dBm at slow, 1.35 V, 85 C
   * - R25 the flat-band levers were mis-sized: a fixed 9 dB rise tilts the flattest points the other way
     - moderate
     - the rise comes from high-pass sections (Lsh-Csh on out2, Cout-Lo at the output) whose rise follows the corner (5.3 to 9.3 dB added, design note 37); RS2 kept, Q2's lowest VCE under the tones stays above 0.44 V; Lp not grown; S22 by a back termination RO
     - rows s21_ripple, s21_below and s22 (box): at worst 1.28 dB, -1.44 dB and -11.50 dB; twotone vce_min_v at slow, 1.35 V, 85 C 0.441 V
   * - C1 the crossings of passives against transistors (slow transistors with bcs passives, fast with wcs) were not run
     - moderate
     - `make crossings` runs each block's shortest bench there, outside CI (design note 38); lna_bias alone misses its settling row at 1.65 V and Q2's current is 5.62 mA at fast_wcs, 85 C, 1.65 V, both listed in signoff/pending; the macro's wake stays under 76 ns there
     - make crossings on f16de71: every other row met at slow_bcs and fast_wcs
