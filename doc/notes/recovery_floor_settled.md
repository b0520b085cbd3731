# Recovery timed to the gain floor

**Seen.** The first runs of the recovery benches on the first-cut channel at typical gave t_up20_ms of 0.45 ms and t_ramp_ms of 0.08 ms, where the design review had found 7.3 ms for both. The envelopes showed the output flat at the gain floor, 48 mV after the 40 to 400 nA step and 14 mV after the supply ramp, for the whole window.

**Cause.** The settling time was taken to the last exit from a 10 % band about the final amplitude, the mean of the last ten cycles. An output parked at the floor is flat, so it counted as settled, at the wrong level.

**Fix.** A settling figure now requires the last twenty cycles to agree within 1 % (the envelope has stopped moving) and the final amplitude to lie inside the function row's band of 135 to 165 mV (the output is regulated). Otherwise the measurement fails and its row is not met. The pytest cases hold a parked output and a still-rising one.
