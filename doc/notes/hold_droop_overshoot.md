# Overshoot after an upward step with more capacitance on hold

**Seen.** loop_overshoot (at most 25 %) read 14.7 % at ss_cold with the
single-ended detector, 24.0 % with the first differential detector, 27.1 %
with its pairs at W 96 L 1, and 53.6 to 68.4 % with the final opamp and
erramp sizes (loop_stability at ss_cold, scratch runs of trial copies of the
cells). After the 318 to 400 nA step the envelope rose to 166 mV and then
fell to 142 mV before it settled at 153 mV.

**Cause.** hold follows a rising envelope at once but a falling one only at
the droop rate, so after the loop starts to lower the gain, erramp keeps
reading the old peak until hold has drooped to the new one and winds the
gain past its final value. The gates of pair B and of erramp's pair, and the
larger mirror stacks inside erramp, added capacitance on hold and at erramp's
mirror nodes, and the same droop current then let hold lag further. Runs that
changed one thing at a time: erramp's old stacks took the overshoot from 54
to 31 %, the smaller pairs from 61 to 54 %, and 8.8 pF of CH in place of 9.8
pF from 68 to 54 %.

**Fix.** The droop sink is eight units in series in place of fifteen, 0.41
nA (about 1.9 times the current), so hold meets the falling envelope sooner.
loop_overshoot then read 0.09 to 0.10 % at ss_cold with each of three
combinations of the sizes, loop_limit_cycle 0.06 to 0.08 % and
loop_recovery_40na 0.68 to 0.71 ms there.
