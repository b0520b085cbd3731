# Recovery after a large upward step

**Seen.** In the first loop run the levels rose from 70 to 220 nA, and the output fell to 26 mV and had not recovered 2 ms later.

**Cause.** The detector charges CH at once on the larger peaks and releases it only by its 3 ms droop. Meanwhile the error amplifier integrates the large error and drives the gain to its floor, so the output stays low until CH has drooped below vset. This is inherent in a peak detector with a slow release feeding an integrator.

**Fix.** None in the circuit at this stage. The loop and loop_stability benches join their levels by downward steps, which the loop corrects from the first cycle, and the 2 dB upward steps of loop_stability recover with no overshoot. A recovery bound for large upward steps is not in the specification; a faster release while hold is well above vset would shorten it and is a candidate for the next stage.

**Later fix.** The detector now releases CH at about 2 mV/us while hold is more than about 12 mV above vset, and the recovery bench holds the 40 to 400 nA step and both 6 dB upward steps within 3 ms at tt, ss_cold and ff_hot.
