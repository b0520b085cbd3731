.. ---------------------------------------------------------------------------
.. design_review.rst: faults found in the plan, with fixes and coverage
.. ---------------------------------------------------------------------------

=====================================
Kosvane channel: design review record
=====================================

1. Scope
========

The plan of the channel was reviewed before design work by reviewers who had only
the specification and the plan. They worked concrete cases by hand calculation and
small behavioural models of the loop; nothing was simulated. Ten faults were found
and the plan was corrected before any circuit was drawn (section 2).

The first cut, as built, was then read by one reviewer who had no part in it,
with the specification, the plan and the netlists. Its cases were simulated on
the schematic at tt, ss_cold and ff_hot (findings 11 to 15, section 3). The THD
of the quad's pair offsets, found by reading the plan against the
specification, is finding 16.

The recovery circuits of round 2 were sketched and reviewed before they were
built, by a reviewer who had only the specification, the plan and the sketch
(findings 17 to 20, section 4). The circuits as built, which depart from the
sketch where its findings required, were reviewed again in the same way
(section 5). The supply-rejection and reset change was sketched and reviewed
the same way before it was built (section 11). No limit was eased for any
finding.

2. Review of the plan
=====================

The table below gives each failing case, its severity, the fix taken and the test
or run that covers it. A run that belongs to a later stage of the work is marked
so, and stays on the pending list of the sign-off configuration until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R1 hung on the integrating node and fed a low-impedance follower, so the
       error amplifier had a gain of 0.09, CL made a 36 kHz pole and ictrl was
       capped near 75 nA. The loop would sit at minimum gain.
     - Serious
     - erramp integrates on CL with an output range of 0.15 to 1.3 V; CL drives an
       NMOS with R1 in its source, whose drain current passes a cascode current
       follower into pwl_exp as ictrl.
     - loop (function_tt, function, regulation) at every corner. The recorded run
       of erramp's output range at ss_cold and ff_hot belongs to the corner stage.
   * - 2
     - The integrator regulates the cycle mean of the hold voltage, not its peak.
       With a 0.5 ms droop the output read 157.6 mV at typical, over the
       157.5 mV bound of function_tt.
     - Serious
     - Droop time constant of 2 to 5 ms, Cd at least 100 times the detector input
       capacitance, and the mean-to-peak factor kept in the amplitude budget.
     - loop (function_tt, function). The 10 and 50 kHz recorded runs belong to
       the corner stage.
   * - 3
     - Untrimmed pair offsets of the quad reach the output as DC, about 77 mV
       sigma, which a peak reading would take for amplitude, and which would push
       outamp out of its linear range.
     - Serious
     - Coupling capacitor Cc between vga and outamp; every amplitude is half the
       per-cycle peak-to-peak; loop prints offset_mv.
     - mismatch (mismatch_sigma); the pytest case of a sine on a DC offset.
   * - 4
     - At 400 nA, ss_cold and high Rf the VGA sees 115 mV, and its HD3 alone
       takes the whole THD limit unless the pair overdrive is near 0.23 V, which
       plain resistor loads cannot bias at 1.71 V.
     - Serious
     - lvt pairs at an overdrive near 0.23 V, with PMOS bleed sources beside the
       load resistors so that the resistors drop only about 0.4 V.
     - thd (thd_400na) and vga_law at every corner.
   * - 5
     - With fixed bias currents the VGA and outamp gains move as R times the
       square root of beta, about 6.4 dB each way, more than the law can absorb.
     - Moderate
     - A constant-gm bias whose res_high_po matches the loads, and a 34 dB law.
     - loop (regulation) and vga_law_span at every corner; startup for the
       constant-gm cell.
   * - 6
     - The gain follows ipwl plus half the tail mismatch. At ss_cold 400 nA needs
       about 0.5 uA against a 0.4 uA floor, so a tail mismatch above 0.1 uA rails
       the loop in about 2 % of parts.
     - Serious for yield
     - Quad tails as one matched pair of at least 150 um2; the 400 nA point kept
       4 dB above the floor at the highest-gain corner.
     - A recorded mismatch run of 30 samples at 40 and 400 nA at ss_cold and
       ff_hot, a make target of the corner stage.
   * - 7
     - Stability steps of 2 dB away from 40 and 400 nA left the specified range
       and would have measured clipping and wind-up.
     - Moderate
     - Steps inward: 40 to 50 to 40, 120 to 151 to 120, 400 to 318 to 400 nA.
     - loop_stability (loop_overshoot, loop_limit_cycle).
   * - 8
     - The start-up figure was zero by definition: one event was en falling, and
       100 us into a 1 ms ramp the supply is only 0.18 V.
     - Moderate
     - Measure 100 us after each ramp ends and after en rises; print off_max_pct
       for en low as a figure that is no row.
     - startup.
   * - 9
     - Seven full copies of a 10 uA ictrl and the injection mirrors took the power
       to 400 to 430 uW at full scale.
     - Moderate
     - Quarter-scale copies of ictrl in pwl_exp.
     - loop (power).
   * - 10
     - Charge left on the hold capacitor from an earlier enable held the gain low
       for several droop time constants.
     - Moderate
     - CH is discharged while en is low.
     - startup, and a recorded en toggle of the loop at typical (corner stage).

3. Second round: the first cut as built
=======================================

The table below gives the findings on the first cut. Each was simulated on the
schematic at tt, ss_cold and ff_hot before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The thd bench reached 400 nA by a 20 dB upward step 4 ms before its
       window, and the output was still at the gain floor there (47.8 mV tt, 67.7
       mV ss_cold, 31.5 mV ff_hot). The row's figures (-47.6, -39.3, -52.7 dBc)
       came from that state.
     - Serious
     - The thd bench reaches 400 nA from enable and 40 nA by a downward step,
       each held 4 ms, and prints the amplitude of each THD window; the project's
       rows thd_amplitude_400na and thd_amplitude_40na hold both inside 135 to
       165 mV.
     - thd (thd_400na, thd_40na, thd_amplitude_400na, thd_amplitude_40na) at
       every corner; section 7.
   * - 12
     - After 40 to 400 nA the hold capacitor charged to 0.17 to 0.22 V and
       drooped at 23 mV/ms while the integrator ran CL to 0.03 V; the output
       regulated 5.0 to 7.6 ms after the step.
     - Serious
     - A fast release of CH while hold is above vset by about 12 mV (findings 17
       and 18), and a clamp of CL (finding 20).
     - recovery_up20 and recovery_up6 (rows recovery_up20, recovery_up_high,
       recovery_up_low, at most 3 ms) at every corner.
   * - 13
     - ipwl had no upper limit; past pair B's tail the half copies kept sinking
       ipwl/2, and with no input for 3 ms the VGA outputs fell from 1.33 to 0.88
       V at ss_cold. When 40 nA returned the output needed 4.4 to 6.4 ms.
     - Serious
     - Each ipwl branch of the VGA sits on its own top device, units of a replica
       diode of igm_vga, so injection and sinks stop together at 0.87 of pair B's
       tail; the law of pwl_exp was scaled to stay under it (finding 19).
     - recovery_input (row recovery_no_input) at every corner; vga_law at every
       corner.
   * - 14
     - reset ended about 35 us after the ibias mirror conducted, near 1.2 V,
       while a 1 ms supply ramp still rose; outp's rise charged CH to 0.17 to
       0.19 V, and the output regulated 5.1 to 7.3 ms after the ramp.
     - Serious
     - reset is held until vdd passes a level trip from a res_high_po divider and
       while vdd still rises faster than about 1.2 to 2 V/ms (finding 22), then
       for its 45 us.
     - recovery_ramp (row recovery_ramp) and startup on the whole channel with
       its resonator at every corner; reset_trip (row reset_trip, at most 1.6 V).
   * - 15
     - outp saw Cd in series with 8 MOhm, almost no load at 20 kHz, while outn
       saw a plain 15 pF; the outputs differed by up to 5.2 % (tt), 7.9 %
       (ss_cold) and 3.3 % (ff_hot) over 10 to 50 kHz.
     - Moderate
     - A copy of the detector's input network (Cd and Rd, one subcircuit shared
       with the detector) loads outn.
     - outamp_balance, an .ac run of outamp with both real loads (the project's
       row output_balance, at most 1 %): 0.010, 0.010, 0.009 % after.
   * - 16
     - At 400 nA the VGA gain is the small difference of two nearly equal pairs,
       so a difference d of the pair offsets gives HD2 of 3 d A / (16 Vov^2)
       times Itail / ipwl. With 2 mV and the plan's figures that is -32 dBc
       against the -36 dBc limit, and the thd bench ran without mismatch.
     - Serious for yield
     - The offset difference of the quad pairs enters the THD budget; the pairs
       are W 10.5 L 20, and an AC common-mode feedback on the VGA loads removes
       the common mode of the single-ended drive.
     - thd_mismatch, the project's own row thd_400na_mismatch (30 samples at
       typical); section 6. At ss_cold the case is open (section 8).

The reviewer found the reset sound for en toggles, the Rd bias of the detector
input sound, the sign of the NMOS half copies right, the AC common-mode feedback
of the VGA stable, and R1 of 30 kOhm needed, since ff_hot at 40 nA runs near
11 uA of ictrl.

4. Review of the recovery sketch
================================

The sketch proposed a level-trip reset (an NMOS on a divider tap, trip near
1.5 V at tt), a release of CH by a comparator with 30 to 40 mV of built-in
offset and a 20 nA sink, and a series limiter of ipwl at 0.9 of pair B's tail.
The reviewer worked its cases by hand, with single-device ngspice runs and a
behavioural model of the loop. The findings and what was built follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The sketched trip is Vgs/k; sized for 1.50 V at tt it reached 1.74 to 1.78
       V at ss, -40 C, above 1.71 V, so reset would never release at ss_cold, and
       it fell to 1.15 to 1.23 V at ff, 105 C.
     - Serious
     - The detector NMOS runs near its zero-temperature-coefficient point on a
       tap at 2/3 of vdd with a res_high_po pull-up: trips of 1.29 to 1.50 V over
       the corners, skew corners and ss with resistors low. A ramp hold (a 2 pF
       capacitor into a diode) keeps reset high while vdd rises faster than about
       1.2 to 2 V/ms as built (0.4 V/ms as sketched; finding 22).
     - reset_trip (row reset_trip, at most 1.6 V) at every corner; recovery_ramp
       and startup at every corner.
   * - 18
     - With a 30 to 50 mV dead band, the integrator keeps lowering the gain while
       CH droops through it: 2.7 to 4.3 ms to regulate after 40 to 400 nA in the
       model.
     - Serious
     - Release threshold about 12 mV above vset (11.7 mV tt, 9.9 ss_cold, 12.2
       ff_hot, from a 4 to 5 pair ratio), dead band sigma 1.2 mV with the
       erramp's offset; a gain stage and an inverter drive the switch to the
       rails so it leaks at most 6 pA.
     - release_threshold (rows release_dead_band, 5 to 16 mV at every corner, and
       release_dead_band_sigma, at most 1.5 mV over 30 samples at tt);
       recovery_up20.
   * - 19
     - A limit of 0.9 of the 9 uA tail at ss_cold clips the law at 8.1 uA, where
       the vga_law sweep reaches 10 uA: 1.61 dB of fit error on an ideal law.
     - Serious
     - Slopes of segments 1 to 6 of pwl_exp at 0.8 (excess diodes W 2.5) with the
       floor scaled to match, so ipwl at 10 uA of ictrl is 7.1 uA at ss_cold, 9 %
       under the limit; segment 7 keeps its slope for the span at ff_hot.
     - vga_law (vga_law_error, vga_law_span) and pwl_law at every corner; the
       pwl_exp configuration on the redrawn block.
   * - 20
     - With no input the integrator winds CL to about 1.65 V, far above the 0.87
       to 1.08 V of full scale, and takes at least 0.5 ms to unwind.
     - Moderate
     - A clamp of CL from a 1/16 replica of the V-to-I output compared with 1 uA
       from the ib diode, engaging at 13.7 to 14.9 uA of ictrl against 10.9 uA
       needed at ff_hot and 40 nA.
     - recovery_input (row recovery_no_input) at every corner; loop at ff_hot, 40
       nA.

The reviewer found sound: the release leakage at 105 C, the release current,
the comparator's headroom at ss, -40 C, steady regulation with the release
idle, en toggles, the release at start-up, the divider on a 10 us ramp, and the
limit at tt and ff_hot. It did not check supply-ramp transients, brown-out
after release, the law's shape near the limit, skew corners or THD while the
release acts.

5. Review of the recovery circuits as built
===========================================

The circuits as built (a level trip near its zero-temperature-coefficient
point with a supply-ramp hold, a two-stage release comparator, the CL clamp on
a 1/16 replica, the ipwl limit on unit top devices, and the law of pwl_exp
scaled to 0.8) were described in a second sketch and reviewed by a reviewer
who had no part in them, with the specification, the plan and that sketch
only. Each finding below was then run on the channel where a bench allowed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The release trips 12 mV above vset, inside a +2 dB step (19 mV), and its
       current is 87 times the droop, so the cycle mean of hold is set by the
       comparator's turn-off delay; a model gave a stable point 2 dB high at 10
       kHz for a delay above 5 to 6.6 us.
     - Serious (claimed)
     - None. The loop_stability deck with the resonator retuned to 10 kHz (Q 10)
       and steps of 400 to 318 to 400 and 40 to 50 nA regulated every level to
       within 0.3 % of the others at tt (155.0 to 155.4 mV); the ss_cold run is
       recorded in section 7. A trip near 1.5 vset, as the reviewer proposes,
       brings back finding 18.
     - The 10 kHz run of section 7 (recorded, not a bench), and the band bench
       (row band, the channel at 10 and 50 kHz from 40 to 400 nA): 0.15 to
       0.16 dB from the 20 kHz, 120 nA value at every corner.
   * - 22
     - The ramp hold's copy (W 2.2 L 1) and diode (W 0.42 L 19) differ in L, so
       the ratio is 15 to 50 over corners, not 100, and the slope that holds
       reset is 1.2 to 2 V/ms; a 2 ms ramp at tt would release reset at about 1.5
       V.
     - Moderate
     - Open: give both the same L and set the ratio by units.
     - recovery_ramp (1 ms) at every corner; slower ramps are listed in
       signoff/pending.
   * - 23
     - The trip's pull-up and the ramp hold act only while reset is high, so
       after a dropout delay keeps 0.34 to 0.45 V and reset never rises on the
       next ramp.
     - Moderate
     - Open. Reproduced: after 100 us at 0 V and a 1 ms ramp back, reset stayed
       low at tt, and the release and clamp alone brought the output into its
       band 2.6 ms after the ramp. Emptying delay with an extra device was tried
       and did not raise reset.
     - A scratch run of the loop deck with the dropout, listed in
       signoff/pending.

The reviewer found sound: the level trip over five process corners, three
temperatures and the resistor spread (1.20 to 1.49 V), supply ripple and a
1.71 to 1.89 V step while running, en toggled during a ramp, the release during
steady regulation (no chatter, no THD, 6 pA off), the CL clamp (off below
13.5 uA, 150 pA of leakage, idle at start-up) and the rescaled law (floor 1.9 dB
lower, a 0.4 dB bump from segment 7). It noted that nfet_01v8 W 0.42 L 19 fails
ngspice's parameter check at ss (a negative Pclm in its bin); the sign-off runs
skip that check, and the case is listed in signoff/pending.

6. Pair offsets and THD at 400 nA
=================================

Finding 16 held. The thd bench runs without mismatch, so the project's own
configuration adds the row thd_400na_mismatch: the thd figure at 400 nA must stay
at or below -36 dBc in every one of 30 seeded mismatch samples at typical
(bench thd_mismatch). The budget of the THD limit now carries the pair offset
difference beside HD3, droop and the other stages.

The runs of that row, all at typical with 30 samples, gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Design
     - Worst sample
     - Samples over -36 dBc
   * - Quad pairs W 2 L 4 (8 um2), first cut
     - -28.8 dBc
     - 12
   * - Quad pairs W 10.5 L 20 (210 um2), tails W 400 L 9
     - -34.4 dBc
     - 3
   * - The same, with AC common-mode feedback on the VGA loads
     - -42.3 dBc
     - 0

The misses of the second run came from the common mode that the single-ended
drive left at the VGA outputs, 15 mV against 19 mV of differential signal in one
sample, which the mismatched stages turned into a second harmonic. The AC
common-mode feedback on the bleed sources removed it.

7. Before and after the round 2 repairs
=======================================

The THD rows before and after finding 11 follow, at 400 nA. The first row is
the first cut's bench, which reached 400 nA by an upward step; the second is
the new bench on the same cells (vcm at 5/9 of vdd, `signoff sim ... thd`,
2026-12-23); the third is the channel with every round 2 repair, from the
sign-off run of commit 49e49b5 (2026-12-23, pwl_exp extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - thd_400 (amplitude in the window)
     - tt
     - ss_cold
     - ff_hot
   * - First cut, upward step to 400 nA
     - -47.6 dBc (47.8 mV)
     - -39.3 dBc (67.7 mV)
     - -52.7 dBc (31.5 mV)
   * - First cut, 400 nA from enable
     - -50.7 dBc (153.9 mV)
     - -40.4 dBc (154.8 mV)
     - -54.8 dBc (153.9 mV)
   * - Round 2, 400 nA from enable
     - -50.1 dBc (154.2 mV)
     - -40.2 dBc (154.5 mV)
     - -58.9 dBc (153.3 mV)

The rows that the recovery circuits could move are compared below, before them
(commit 884b760: vcm at 3/5 of vdd and pwl_exp extracted, no reset trip,
release, clamp or limit; runs of 2026-12-23 with `signoff sim`) and after them
(the sign-off run of commit 49e49b5). The largest moves are the ripple at
ff_hot, whose last window after the 50 to 40 nA step still holds a slow,
monotonic tail because the law's slope at the new ff_hot operating point is
about 15 % lower, and power, which the limiter's replica and the release
comparator raise by 10 uW.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, before / after
     - tt
     - ss_cold
     - ff_hot
   * - function, out_120_mv
     - 154.10 / 153.98 mV
     - 154.50 / 154.37 mV
     - 153.30 / 153.04 mV
   * - regulation, reg_err_db
     - 0.0088 / 0.0093 dB
     - 0.0090 / 0.0095 dB
     - 0.0099 / 0.0253 dB
   * - loop_limit_cycle, ripple_pct
     - 0.17 / 0.15 %
     - 0.13 / 0.10 %
     - 0.27 / 0.45 %
   * - loop_overshoot, overshoot_pct
     - 0.07 / 0.05 %
     - 0.46 / 0.09 %
     - 0.08 / 0.15 %
   * - thd_40na
     - -54.9 / -55.3 dBc
     - -52.3 / -52.4 dBc
     - -58.9 / -58.9 dBc
   * - thd_400na
     - -50.1 / -50.1 dBc
     - -40.2 / -40.2 dBc
     - -59.1 / -58.9 dBc

The recovery figures before and after follow. Before, the output sat at the
gain floor at the end of each window, so the measurement gives no figure; the
review's first-cut times, from longer windows, stand beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Recovery, before / after
     - tt
     - ss_cold
     - ff_hot
   * - 1 ms supply ramp
     - 7.3 / 1.31 ms
     - 5.1 / 1.04 ms
     - 6.2 / 1.35 ms
   * - 3 ms without input, then 40 nA
     - 6.4 / 1.53 ms
     - 4.4 / 1.22 ms
     - not run / 1.01 ms
   * - 40 to 400 nA
     - 7.3 / 1.50 ms
     - 5.0 / 0.73 ms
     - 7.6 / 1.43 ms

The 6 dB upward steps took 1.5 to 2.0 ms before (1.87 and 1.85 ms at tt) and
at most 1.37 ms after. The release was also run with the resonator retuned to
10 kHz (Q 10, the loop_stability deck with steps 400, 318, 400, 40, 50 nA;
scratch runs of 2026-12-23 on the cells of commit 49e49b5): each level
regulated at 155.0 to 155.4 mV at tt and 155.9 to 156.3 mV at ss_cold, so no
level was held high by the release (finding 21).

8. Production margins
=====================

The channel of round 3 met every row at tt, ss_cold and ff_hot. It was then
read as built by one reviewer, who simulated its cases one at a time, and the
plan for production margins, the drawn core and drive mode was read by a
second reviewer against the specification and the built channel, by hand
calculation. Their findings, 24 to 32, are restated below in the project's
terms with the run or row that covers each. Finding 31 belongs to the supply
rejection stage and stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - thd_400 read -29.8 dBc at ss, 1.71 V, 105 C, resistors and capacitors
       low: the constant-gm current is highest there and vcm lowest, and the
       VGA tails sat at 0.11 to 0.18 V.
     - Serious
     - The corner ss_hot joins the locked corners. vcm moves from 3/5 to 7/10
       of vdd, which puts the tails at 0.24 to 0.34 V; thd_400 read -54.9 dBc
       there in a scratch run of the 400 nA window.
     - Every locked row at ss_hot (thd_400na, thd_40na).
   * - 25
     - The CL clamp engaged where the loop needs it at ss_hot, 40 nA (13.67 uA
       of ictrl); margin 1.16 at ff_hot.
     - Moderate
     - pwl_exp's breakpoints and erramp's bias, the clamp's reference among
       them, come from the constant-gm current, as the VGA tails do, so the
       ictrl that the loop needs and the clamp scale together.
     - make erramp-range at four corners, 10 to 50 kHz (doc/corner_runs.rst).
   * - 26
     - A proportional path sized for a double integrator would turn the hold's
       droop into gain ripple in drive mode.
     - Serious (drive mode)
     - The integrator stays; any proportional path keeps its loop gain below
       0.3.
     - The drive-mode rows, a later stage; listed in signoff/pending.
   * - 27
     - An untrimmed 1 pF replica leaves up to 0.12 pF of C0 uncancelled.
     - Serious (drive mode)
     - A roll-off above the band with the replica.
     - drive_parasitic and drive_pull, a later stage; listed in signoff/pending.
   * - 28
     - mode read only while en is low leaves power-up and supply dips undefined.
     - Serious (drive mode)
     - mode is loaded while reset is high.
     - A mode bench, a later stage; listed in signoff/pending.
   * - 29
     - The phase row allowed more pull than the frequency row.
     - Moderate (drive mode)
     - Frequency rows at Q 1000 from the loop phase, one closed-loop check.
     - drive_pull and drive_frequency, a later stage.
   * - 30
     - The fourth corner, 30 mismatch samples at ss_cold at two levels and the
       later stages did not fit CI's time.
     - Moderate
     - One mismatch bench gives the amplitude at 400, 120 and 40 nA and THD at
       400 and 40 nA in one sample, so each corner needs one set of 30; its
       step is 0.25 us with KLU (the THD of a 0.1 us step within 0.01 dB at
       ss_cold). The README gives CI's time bench by bench.
     - The README's CI table, from the last clean run.
   * - 31
     - Supply ripple on vdd reaches the detector's single-ended input; with
       30 mV at 1 kHz the amplitude fell from 154 to 130.7 mV at tt.
     - Serious
     - Open: the next stage (supply rejection and reset).
     - Listed in signoff/pending (supply_rejection).
   * - 32
     - At ss_hot the loop ran out of gain at 40 nA: ictrl beyond the law's
       full scale, where the law is linear and the loop slow, and
       loop_limit_cycle read 5.9 %.
     - Serious
     - As finding 25, and the tails' headroom of finding 24 restores the
       VGA's gain at ss_hot.
     - Every locked row at ss_hot (loop_limit_cycle, model_agreement, band);
       make erramp-range.

The VGA change was sketched (vcm at 7/10 of vdd; a half, offset-free drive
of the quad through an RC network from the TIA output; the quad at twice the
width on twice the tail current; pwl_exp's bias from the constant-gm current)
and reviewed before it was built by one reviewer who had only the
specification, the plan and the sketch. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - With both branches of the input network hung from the TIA output, vcm
       ripple (the TIA output follows vcm) reaches the quad differentially:
       with 50 mV on vdd, 16 mV at the quad at 10 kHz against 14.7 mV of
       signal.
     - Serious
     - The network was not built. A scratch prototype took its resistor to
       vcm and tied the quad's second input to vcm, as the reviewer proposed.
     - None needed for the built channel; the supply-rejection rows of the
       next stage.
   * - 34
     - A vcm step on a supply dip gives a differential kick through the same
       path.
     - Moderate
     - As finding 33.
     - As finding 33.
   * - 35
     - The quad's Cgs floats between the two inputs, so the network's ratio is
       0.42 rather than 1/2 and the TIA load rises to 1.9 to 2.9 pF.
     - Moderate
     - As finding 33. The scratch prototypes confirmed the lower ratio: the
       VGA's largest gain fell by about 5 dB.
     - None needed for the built channel.
   * - 36
     - At ss_hot, 40 nA the loop already needs 0.87 of the ipwl limit; the
       network's loss at R and C low makes it 0.92 to 0.97.
     - Serious
     - The network was not built; with vcm at 7/10 of vdd the VGA keeps its
       gain at ss_hot.
     - make erramp-range at four corners, 10 to 50 kHz.
   * - 37
     - A single reference for the law alone moves the ictrl that the loop
       needs at ss_hot to 16.4 uA, past the 13.7 to 14.9 uA clamp, and a
       vga_law sweep to a fixed 10 uA spans only about 23 dB at ss_hot.
     - Serious
     - The clamp's reference (erramp's bias) moves to the constant-gm current
       too, and vga_law sweeps ictrl to the law's full scale, five times
       pwl_exp's bias current. A scratch run of vga_law on the built cells
       read 0.50 to 0.74 dB of error and 34.0 to 36.6 dB of span over the four
       corners.
     - vga_law_error and vga_law_span at four corners; make erramp-range.
   * - 38
     - The network's resistors would add 21 uV rms of noise, 0.43 % of the
       40 nA peak.
     - Minor
     - The network was not built.
     - None needed.

The reviewer found sound: the headroom of the TIA, the quad and the ipwl
injection at vcm of 7/10 of vdd at ss_cold, the network's DC settling, the
start-up kick and the power.

Of the sketch, only vcm at 7/10 of vdd and the single reference were built.
The half drive through the network lowered the VGA's nominal THD at ss_cold and
400 nA from -37.9 to -40.9 and -42.6 dBc in two scratch prototypes, short of the
12 dB that the sketch expected, and it needed a self-biased common-mode load to
hold the VGA outputs' DC at twice the tail current; with the findings above it
was set aside.

9. The quad's distortion and outamp's pair offset
=================================================

The clean CI run of commit 940241a left THD under mismatch at ss_cold as the
channel's thinnest row: 14 of 30 samples above -36 dBc at 400 nA, worst
-28.0 dBc, HD2 the largest harmonic in every failing sample. The analysis of
the quad's distortion (architecture section 10) was checked by one reviewer
by hand calculation against the kit's model cards and then against a
scratch run of the quad's operating point; its findings, 39 to 44, are
restated below with the run that covers each. A VGA sketch answering them (a
capacitive divider of about 0.6 in front of a standard-Vt quad with its own
gate DC, loads of 0.9 MOhm) was then reviewed before it was built by one
fresh reviewer who had only the specification, the plan and the sketch, and
who checked it with single-device runs of the kit; its findings are 45 to 49.
The sketch was prototyped in scratch copies of the cells and set aside
(doc/notes/vga_quad_divider.md); outamp's pair was resized and built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The quad's input and Itail / ipwl at ss_cold were understated: the
       operating-point run reads V 109 mV, Vov 0.199 V and a ratio of 23.9,
       so K is about 25 per volt and HD3 about -40.5 dBc.
     - Serious
     - Target K of 4 to 5 per volt at ss_cold and HD3 down by two. Not met:
       the VGA of 940241a stands.
     - thd_400na_mismatch at tt and ss_cold, in signoff/pending with the
       attempts of doc/notes/vga_quad_divider.md.
   * - 40
     - Twice the overdrive and twice the tail bind at ss_hot, where the
       constant-gm bias gives the largest Vov (0.48 V).
     - Serious
     - Each lever costed at ss_hot. Confirmed by the prototype with twice
       the tail: Vov near 0.68 V at ss_hot, HD2 -42.7 dBc without mismatch,
       gain ratio 0.82.
     - thd_400na and thd_40na at ss_hot; the block-bench runs of the note.
   * - 41
     - Is all the HD2 the quad's offset term? Checked: yes, with K of 25 per
       volt the term predicts the measured worst and count.
     - None
     - None beyond 39.
     - As 39.
   * - 42
     - The Itail / ipwl floor was stated at the wrong corner, on a guess.
     - Moderate
     - Measured ratios in the plan.
     - make erramp-range; not run in this stage (signoff/pending
       gain_range_margin).
   * - 43
     - A divider with the quad's own gate DC and a standard-Vt quad were
       missing from the levers.
     - Serious
     - Prototyped: K from 13.5 to 7.1 per volt and HD3 from -37.9 to
       -46.5 dBc at ss_cold in the block bench of the note, but see 45 to 48.
     - The note's block-bench runs at four corners.
   * - 44
     - The HD2 at 40 nA is outamp's pair offset (lvt W 1.3 L 0.5, 10 mV of
       offset sigma for the pair at 30 mV peak).
     - Serious
     - outamp's pair is standard Vt at W 3.9 L 1.6 (6.2 um2 a device, W/L
       kept for the gain of 5): in a block run of outamp with 30 seeded
       samples its worst HD2 fell from -35.5 to -51.3 dBc at ss_cold and
       from -39.9 to -55.8 dBc at tt; Cc is 39 to 50 times its gate with
       the Miller part; gain 4.70 to 5.43 over the corners.
     - thd_40na_mismatch at tt and ss_cold; output_balance and
       outamp_gate_return at four corners.
   * - 45
     - The sketch's K ratio of 1.9 at ss_cold rests on the bench's K; the
       kit's gm/ID (8.5 against 8.2 per volt at 5 uA, -40 C) gives a ratio
       near 0.73 once the gain is bought back through the loads, and a
       worst sample near -38 dBc.
     - Serious
     - Not built. The block bench measured 7.1 against 13.5 per volt;
       the channel's 30 samples did not reach a regulated 400 nA window in
       every sample (finding 47), so the ratio in the channel was not read.
     - The note's runs.
   * - 46
     - The gain range at ss_hot: the bleed's own output resistance
       (1.06 MOhm at ss_hot) halves the 0.9 MOhm load there, so 40 nA at
       50 kHz needs 0.89 of the ipwl limit.
     - Serious
     - Not built. Cascoded and self-biased loads were prototyped; at ss_hot
       they ran out of headroom (the note).
     - make erramp-range on any future VGA.
   * - 47
     - With 0.45 uA of DC in the loads, a 1 % bleed error moves the output
       DC enough to cost 3.8 dB of gain at ss_hot.
     - Serious
     - Not built. Confirmed in 30 samples at ss_cold: 13 (then 5, with the
       gate switches of 48) of 30 amplitudes at 400 nA left 135 to 165 mV as
       the VGA's output DC moved after reset and kicked outamp's gates.
     - amplitude_400na_mismatch at ss_cold, on the prototype (the note).
   * - 48
     - The quad's gates charge through 10 MOhm for about 80 us after
       enable, past the end of reset.
     - Moderate
     - Prototyped with PMOS switches to the gate level while reset is high;
       not built.
     - The note's second 30-sample run.
   * - 49
     - The gate bias's high-pass adds 11 to 16 degrees of lead at 10 kHz and
       its resistors twice Rf's noise at 20 kHz.
     - Minor
     - Not built; to be budgeted in the drive mode's phase plan if the
       divider returns.
     - None.

10. The loop at the top of its range, and the model at every corner
===================================================================

The clean CI run of commit 49e8e34 left loop_limit_cycle at ss_hot (1.16 %)
and the gain-range margin, never measured on these cells, open; the model
bench had once lost a VGA figure to a simulator note at ff_hot. The cases
below were found by the project's own runs in this stage (scratch `signoff
sim` runs, `make erramp-range` and `make model`), not by a reviewer; findings
25, 32 and 42 of the earlier rounds are restated with the runs that now cover
them. No block, path or loop was added, so no sketch went to a fresh
reviewer; the changes are device ratios and R1 inside erramp and the detector.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The CL clamp engaged where the loop needs it at ss_hot. Its fix (the
       clamp's reference from the constant-gm current, with ib) moved the
       clamp to about 7.3 times ib, out of V(CL)'s reach at ff_hot and ss_hot
       (near 27 and 31 uA against 22.8 and 24.3 uA reachable): `make
       erramp-range` on e16c8b5 found no engagement there.
     - Serious
     - R1 24 kOhm and the clamp's replica at 1/14: the clamp engages at
       11.9 to 25.5 uA, about 6.3 times ib, at V(CL) of 1.06 to 1.29 V
       (doc/notes/clamp_out_of_reach.md).
     - `make erramp-range` on 1be9c08: largest ictrl 0.61 to 0.78 of the
       clamp's at four corners, 10 to 50 kHz (doc/corner_runs.rst, section 15).
   * - 32
     - At ss_hot the loop ran out of gain at 40 nA.
     - Serious
     - As 25; the law and erramp scale with the constant-gm current.
     - `make erramp-range` on 1be9c08: at ss_hot 19.88 uA of ictrl (0.781 of
       the clamp) and 14.07 uA of ipwl (0.786 of the VGA's 17.90 uA limit)
       at 40 nA and 10 kHz; loop_limit_cycle, loop_recovery_40na,
       model_agreement and band at ss_hot.
   * - 42
     - The Itail / ipwl floor was stated at the wrong corner, on a guess.
     - Moderate
     - Measured ratios in the plan (23.9 at ss_cold, 17.8 at tt, 12.1 at
       ss_hot).
     - `make erramp-range` on 1be9c08 reads ipwl at 400 nA, 20 kHz, of
       0.377 uA at ss_cold, 0.711 uA at tt, 1.310 uA at ff_hot and 1.675 uA
       at ss_hot. Scaled by the constant-gm current that sets the tails
       (1.45, 2.04 and 3.3 uA at ss_cold, tt and ss_hot), tt's 17.8 gives
       23.9 at ss_cold and 12.2 at ss_hot, the measured ratios.
   * - 50
     - The loop's crossover at 40 nA fell to about 0.6 of tt's at ss_hot, and
       the envelope recovered from the 50 to 40 nA step in 1.68 times tt's
       time. erramp's tail (W 0.42 L 8.5 from a W 2 L 2 diode) carried ib/57
       at ss_hot against ib/32 at tt while the law's full scale follows ib,
       and the droop sink (W 0.42 L 19 from W 28 L 4, fed through another
       W 0.42 L 19) gave half of tt's current there, tau_h 6.5 ms.
     - Serious
     - Every ratio from one unit device in series or in parallel: the tail
       is ib/32 at every corner (gm_e then goes as ib / (n Ut)), the droop
       0.20 to 0.25 nA, the release sink 15 to 17 nA
       (doc/notes/loop_ss_hot.md).
     - loop_limit_cycle (0.10 to 0.14 %) and the project's row
       loop_recovery_40na (at most 1.05 ms, 1.5 times tt's 0.70 ms; 0.65 to
       0.75 ms) at four corners in the clean CI run of 2c58d80;
       release_dead_band and its sigma.
   * - 51
     - The model's VGA and erramp block runs echoed their figures into the
       ngspice log, where a note of ngspice's dynamic gmin stepping could
       cut a line; the note appears at every corner, since outamp's gate
       networks do not converge from ngspice's zero guess by plain Newton.
     - Moderate
     - The block runs write their figures into files of their own
       (vga_gain.txt, erramp_point.txt); a missing or garbled file fails the
       model bench (doc/notes/model_gmin_stepping.md).
     - model_agreement at four corners (0.16 to 0.26 % in the clean CI run
       of 2c58d80); tests/test_model.py.
   * - 52
     - `make model`'s mismatch step failed in 13 of 30 samples at tt: the
       outamp block run ended at 2 ms while the gates still moved.
     - Moderate
     - The outamp block run is 3 ms long.
     - `make model` on 1be9c08: all 30 samples of its mismatch step at tt
       read.
   * - 53
     - The ipwl_limit bench swept ictrl to 30 uA; at ss_hot ipwl reaches the
       VGA's limit only near 22 uA, so the last third of the sweep was not
       flat and the bench failed there.
     - Minor
     - Swept to 45 uA.
     - `make erramp-range` on 1be9c08 (ipwl limit 17.90 uA at ss_hot).

11. Supply rejection and a reset that re-arms
=============================================

The amplitude loop did not reject supply ripple (finding 31), and once reset
had fallen a dip of vdd never raised it again (findings 22 and 23). The
change was sketched (a differential detector, a quiet vcm, a supply-good
detector that stays armed with hysteresis, the ramp hold by units, and the
benches and rows) and read before it was built by one reviewer who had only
the specification, the plan and the sketch. The reviewer worked the cases by
hand and with small ngspice decks of kit devices and ideal sources, and ran
no channel bench; its findings are 54 to 59. Findings 60 to 65 were found by
the project's own scratch runs (build/sr and trial copies of the cells, not
committed) while the sketch was prototyped and built. Figures marked CI are
from the clean CI run of 62f23ef.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - outamp's loads tie both outputs' DC to vdd and the detector sensed outp
       alone: with 50 mV of ripple at 120 nA and tt the amplitude fell from
       153.8 mV to 115.5 mV at 10 kHz (53.7 % peak to peak of envelope) and
       101.0 mV at 1 kHz.
     - Serious
     - The detector senses outp - outn: two matched Cd and Rd networks with a
       bridge Cx, into a differential-difference opamp whose second pair
       compares hold with vss (doc/notes/supply_ripple_paths.md).
     - Rows supply_ripple_mean and supply_ripple_envelope (CI: 0.51 %
       and 1.73 % at worst over four corners, at most 2 %).
   * - 22
     - The ramp hold's copy (W 2.2 L 1) and diode (W 0.42 L 19) differed in L,
       so the ratio was 15 to 50, not 100.
     - Moderate
     - The diode is ten nfet W 1 L 4 in series and the copy ten in parallel.
     - recovery_ramp (1 ms) and recovery_ramp_slow (10 ms) at four corners
       (CI: 1.60 ms and 0.19 ms at worst, at most 3 ms).
   * - 23
     - reset never rose after vdd dropped to 0 V for 100 us, since the
       supply-good detector's pull-up was switched off once reset fell.
     - Moderate
     - The pull-up is switched by en only, so the detector stays armed while
       running; a dip below its falling trip empties the delay capacitor.
     - reset_on_dip and reset_chatter (CI: 0 and 0 at four corners);
       recovery_dip_zero and recovery_dip_low (CI: 1.63 ms and 1.44 ms at
       worst, at most 3 ms); reset_current (CI: 0.54 to 0.68 uA, at most 1 uA).
   * - 54
     - The sketch's offset for the differential detector left out its tails
       and mirror. At the charging instant both pairs sit 75 mV off balance,
       where their gm is about 0.4 of the balanced gm, so a 1 % tail mismatch
       moves hold by about 1 mV and the mirror's 0.34 mV sigma by about
       1 mV; the worst of 30 samples was estimated near 9 % off setpoint.
     - Moderate
     - Confirmed by a sign-off run in the work tree: sample 5 read up to
       171.8 mV at ss_cold. The opamp's pairs, tails and mirror and erramp's
       pair and mirror stacks were enlarged where the steered sensitivity is
       largest (doc/notes/detector_tail_size.md).
     - mismatch_sigma (CI: 2.29 mV at tt, at most 7.5 mV) and the amplitude
       rows under mismatch at tt and ss_cold (CI: 147.3 to 160.5 mV, 135 to
       165 mV).
   * - 55
     - The sketched quiet vcm, 8 MOhm into 20 pF (1 kHz), left 26 dB at
       20 kHz, where the sensor's admittance is 1/Rm: ripple beside the
       carrier would beat the envelope by 5.1 % peak to peak at 40 nA and
       19 kHz (reviewer's behavioural loop).
     - Moderate
     - vcm through 16 MOhm into 60 pF of gate, about 170 Hz, shorted while
       reset is high. Not enough: the beat remains, now set mostly by the
       TIA's supply ripple (finding 64) at the top of the gain range. Open,
       signoff/pending row ripple_beside_carrier.
     - `make ripple-carrier` (50 mV of 19 kHz at 40 nA, four corners,
       doc/corner_runs.rst section 16): 3.1 to 4.5 % peak to peak of
       envelope, the mean within 0.05 %; not a row.
   * - 56
     - The sketched benches needed about 27 CPU-minutes over four corners
       against about 20 to spare.
     - Serious
     - recovery_ramp's own bench went into supply_dip, which runs with a
       0.5 us step (its recovery times agreed with a 0.25 us run within
       0.003 ms at tt); supply_ripple runs at 0.25 us; the channel's 10 ms
       ramp stays in CI. Not enough: the clean CI run of 62f23ef took 43 min
       9 s and 297 CPU-minutes. The two new benches took 26.5 of them, and
       every other bench ran about 1.5 times as long as in the run of
       2c58d80. The loop bench alone at tt, on an idle machine, took 194 s
       on these cells and 156 s on those of 5f173dc, so about a quarter is
       the larger circuit and the rest the machine.
     - Open: signoff/pending row ci_time. The recovery benches at a 0.5 us
       step read within 6 % of their 0.17 us times at tt (scratch runs) and
       would save about 16 CPU-minutes; not yet applied.
   * - 57
     - A one-cycle Fourier sum of the carrier counts a 10 kHz supply tone at
       the output as envelope ripple, up to 1.7 times its amplitude peak to
       peak.
     - Minor
     - Not changed. The 10 kHz tone at the output is 0.2 to 0.6 mV (CI), so
       it reads at most 0.7 % of envelope, and the row counts it against the
       design.
     - supply_ripple's tone_10k_mv and envelope_10k_pct figures, printed in
       every run.
   * - 58
     - Read against a fixed threshold, reset falls and returns with vdd in
       every 0 V dip, two false edges each.
     - Minor
     - Edges are counted on reset against half of vdd, only while vdd is at
       least 0.9 V (kosvane/measure.py, logic_edges).
     - tests/test_measure.py (supply_dip cases with a chattering and a missing
       reset).
   * - 59
     - The armed pull-up draws 0.35 to 0.43 uA while running, which the plan's
       section 5 did not allow.
     - Minor
     - None: section 10's budget of 1 uA for the supply-good detector
       applies.
     - reset_current (CI: 0.54 to 0.68 uA).
   * - 60
     - vcm, the sensor electrode's DC, carried 35 mV of the 50 mV ripple, which
       drove 4.4 nA at 10 kHz through the sensor's capacitance into the TIA:
       4.9 mV of 10 kHz at the output even with an ideal differential sense.
     - Serious
     - The quiet vcm of finding 55.
     - supply_ripple at four corners.
   * - 61
     - The PMOS pairs of the opamp, the release comparator and erramp had their
       bodies at vdd; body effect moved their tails by a fifth of the ripple,
       and their gate capacitance put 2.1 mV of 100 kHz on hold, moving the
       carrier by 1.4 % at tt.
     - Serious
     - Each pair's body is its tail.
     - supply_ripple; release_dead_band and its sigma (the comparator's
       pair).
   * - 62
     - The start-up pull-up XMS1 and XMS4 (pfet_01v8 W 0.42 L 20) sits in a
       model bin with a negative Pclm at ss, like the ramp diode; pending
       named only the diode.
     - Moderate
     - L 19 (doc/notes/model_bins_start_up.md).
     - tests/test_bins.py: every transistor geometry of cells/ through
       ngspice's parameter check at ss, in CI.
   * - 63
     - With the differential detector's and erramp's larger gates on hold, the
       droop let hold lag a falling envelope after an upward step:
       loop_overshoot read 54 to 68 % at ss_cold.
     - Serious
     - The droop sink is eight units in series in place of fifteen, 0.41 nA
       (doc/notes/hold_droop_overshoot.md).
     - loop_overshoot (CI: 0.17 % at worst, at most 25 %),
       loop_limit_cycle and loop_recovery_40na at four corners.
   * - 64
     - The TIA's rejection of vdd falls above its dominant pole; at 100 kHz
       1.5 mV of input-referred ripple reaches the output as a 7 mV tone,
       which the peak detector holds with the carrier.
     - Moderate
     - None built. The tone moves the mean carrier by at most 0.51 %
       (CI); the rows count it.
     - supply_ripple's tone_100k_mv and mean_err_100k_pct.
   * - 65
     - The VGA's gain and pwl_exp's output current follow vdd by about 1.5 %
       per 50 mV at 1 kHz, where the loop cannot follow.
     - Moderate
     - None built; a scratch run with the VGA on a clean supply read 0.24 %
       in place of 1.6 % at ss_cold.
     - supply_ripple_envelope, whose worst figure is this one (1.73 % at
       1 kHz, CI).

The reviewer found sound: the sense networks' gains (0.488 differential,
0.96 common mode) and their matching, the sense nodes below vss, the
detector's headroom at ss_cold, its stability at the steered point, the trip
0.3 us after a dip to 1.2 V at ff_hot (23 mV of margin), the ripple against
the falling trip, the ramp hold's ratio (108 to 114) and its bins, and the
quiet vcm's leakage and settling.

12. Statements of the documents
===============================

The table below gives one finding on the documents, read against the
circuits; its cases were not rerun by the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 66
     - en low leaves the vcm divider and supply-good detector on; THD at
       400 nA under mismatch also fails at ff, 1.71 V, -40 C; the model's
       noise omits the VGA and outamp.
     - Moderate
     - Documents narrowed.
     - None: documents only.

13. Open cases
==============

The cases below are open and stand in signoff/pending with their figures.

- THD under mismatch at 400 nA, missed at ss_cold and at ff, 1.71 V, -40 C
  (finding 66): the quad's pair offsets, scaled by Itail / ipwl of about 24
  at 400 nA (findings 39 and 45 to 47); at ss_cold 15 of 30 samples above
  -36 dBc, worst -28.3 dBc, in the clean CI run of 62f23ef. The
  VGA prototypes that cut K and HD3 are in doc/notes/vga_quad_divider.md.
- CI time (finding 56): 50 min 35 s and 369 CPU-minutes in the clean CI run
  of 96c0753 (43 min 9 s and 297 in that of 62f23ef), against 30 minutes and
  200 CPU-minutes.
- Supply ripple beside the carrier at 40 nA (findings 55 and 64): 3.1 to
  4.5 % peak to peak of envelope with 50 mV of 19 kHz.
- The drawn VGA and detector opamp, and drive mode (findings 26 to 30), not
  built.

Findings 22, 23 and 31, and the ramp diode's model bin, are closed by section
11 and have left signoff/pending.
