Second review of the plan: the cases that held
==============================================

The cases below came from a second reading of the plan and the
specification (an issue of the project, filed by a person). Each was
checked by the shortest simulation that could show it, on the first-cut
blocks. Only the cases that held for the plan are entered here, each with
what it was, what showed it and what was done. Figures name the runs that
made them; "scratch" runs are development decks outside the repository.

Case 1: a slowly settling gain could pass the wake bench
--------------------------------------------------------
The plan took the final gain from the last 100 ns of each on period of the
wake run itself. A bias that drifts with a 1 us time constant moves less
than 0.1 dB between the last two 50 ns windows and sits within 1 dB of its
own late mean at 150 ns, so both tests pass while the true wake time is
about 1 us. This follows from the plan's definition alone, by arithmetic.

Done: benches/wake.sp takes the final gain from a separate transient that
starts at the en-high operating point (same corner, supply, temperature and
tone) and judges both wakes, and each on period's end, against it. The
planted fault tests/faults/slow_vb1.patch (vb1's decoupling made 100 times
larger) must fail the row wake_tt.

Case 2: with iref lost while on, the rail stayed up
---------------------------------------------------
In the plan only the en-gated PMOS could raise the header gate sw_n, so
with en high and iref gone the header stayed on while the bases decayed.
Shown by benches/misuse.sp on a copy without the pull-up added below
(tests/faults/no_iref_loss_pullup.patch applied; `signoff sim ... misuse
--corner tt --at vdd=1.65 --at temp=27 --samples 0`): 100 ns after iref
stopped the rail was still at 1.649 V, and the highest VCE reached 1.646 V
against the 1.5 V limit.

Done: lna_bias has a current comparator (an iref mirror leg against a fixed
~12 uA pull-up) driving a 200 um hv PMOS on sw_n (XMPU), which opens the
header when the mirror dies and keeps the rail off with no iref at all.
benches/misuse.sp and the rows iref_loss_vce, iref_loss_rail, noiref_rail
and noiref_edge_rail (1.65 V, -40 and 85 C, every corner) hold it; the
planted fault tests/faults/no_iref_loss_pullup.patch must fail
iref_loss_rail.

Case 3: the follower's sink had no headroom at 1.35 V, -40 C
-----------------------------------------------------------
With Q3's base fed from a PMOS-made vb3 (at most vdd - 0.25 V) and RC3 in
its collector, a scratch sparams deck at slow, 1.35 V, -40 C (vb3 = 1.10 V,
the plan's bound) put Q3's emitter at 0.19 V: M4 in triode (VDS 0.19 V
against a VDSAT of 0.22 V), Q3's current 5.8 mA instead of 6.6 mA.

Done, as suggested: RB3 goes to vddsw and RC3 is gone; VCE3 = VBE3 + IB3
RB3 in every state. At the same point the sparams bench prints
m4_vds_v = 0.44 V with 0.22 V over VDSAT (fast, 1.35 V, -40 C).

Case 4: wake was proven with iref flowing during sleep
------------------------------------------------------
The plan's wake and off benches kept iref at 100 uA while en was low, so
the reference diode was already biased when en rose, which is not the
zero-bias off state; a user who stops iref in sleep was not covered.

Done: benches/wake.sp switches iref on and off with en, so the iref line's
charging is inside every wake; benches/off.sp prints off_ua with iref on
and off_iref0_ua with it stopped; the README's pin table says that iref may
be zero while en is low, and that power counts vdd times iref.
