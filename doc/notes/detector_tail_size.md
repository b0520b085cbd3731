# Sizes of the differential detector's opamp

**Seen.** The first cut of the differential-difference opamp had W 8 L 8
tails and a W 40 L 20 mirror: loop read 163.3 mV at 120 nA and tt, over the
function_tt row's 157.5 mV. With W 16 L 8 tails, a W 32 L 16 mirror and
W 48 L 1 pairs it read 155.3 mV, but a sign-off run in the work tree (not
committed) failed the amplitude rows under mismatch: sample 5 of 30 read
168.5 to 171.8 mV at ss_cold against 165 mV, and mismatch_sigma rose from
2.52 mV (single-ended detector) to 5.70 mV at tt.

**Cause.** The longer W 8 L 8 tails carried less current, so CH charged to a
smaller part of each peak and the loop raised the amplitude. For the spread,
a run of the 30 seeded samples at tt with hold and the sense nodes saved
split each sample's amplitude into erramp's balance (hold's mean less vset,
sigma 1.12 mV) and the detector's (the differential sense peak less hold's
peak, sigma 1.66 mV); the divider's ratio moved by 0.25 % only. At the
charging instant both pairs sit 75 mV off balance, where their gm is about a
third of the balanced gm, so the mirror's and the tails' current errors reach
hold 3.2 and 1.2 times their threshold errors (DC runs of the opamp alone,
1 mV put on each gate in turn). Sample 5 drew a high offset in both erramp
and the detector.

**Fix.** Larger devices where the sensitivity is largest: pairs W 192 L 1,
tails W 64 L 8, the mirror W 128 L 16 (1.1 to 1.2 mV of hold sigma at tt and
ss_cold from the DC runs), erramp's pair W 32 L 16 and its mirror stacks
twelve W 2 L 15 units (four times the area at the same W/L). Cx was trimmed
to 47.2 um square for the amplitude at tt (151.2 mV in a scratch run). The 30
samples at tt then read 146.7 to 158.1 mV at 120 nA, sigma 2.78 mV. The
larger gates on hold slowed its droop against the loop; see
doc/notes/hold_droop_overshoot.md.
