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

**Fix.** Not made in this stage: the block run needs a longer transient
before its two windows, which also lengthens the model bench in CI. Until
then doc/model_results.rst and doc/budget.rst stay those of `make model` on
commit 3f51510, and the datasheet's table and plots use the model sweeps of
706e3a2 without the mismatch budget.
