# The model's outamp block run under mismatch

**Seen.** `make model` on commit 706e3a2 ran its model sweeps at tt, ss_cold and
ff_hot, but its mismatch step failed in 13 of 30 seeded samples at tt: the
outamp block run (benches/model/outamp.sp) read a gain that still moved
between its last two windows, for example 5.215 then 5.229 in sample 3,
beyond the reader's 0.1 %. The nominal block runs, and the model bench of
CI at four corners, read settled gains.

**Cause.** outamp's gates return to vcm through 100 to 200 MOhm after reset.
With the standard-Vt pair of this stage a mismatch sample starts with a few
millivolts between the gates, and the 2 ms run ends while they still move,
0.3 % in the gain.

**Fix.** The outamp block run is 3 ms long. `make model` on commit 1be9c08
(2026-12-23, CORES=7) then read all 30 samples of its mismatch step at tt
(1144 s wall, 6883 s CPU), and its sweeps at the four corners (291 s wall,
1016 s CPU); doc/model_results.rst and doc/budget.rst come from that run. The
model bench of CI runs the longer block run too.
