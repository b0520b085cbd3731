loop_stability: envelope response to 2 dB steps
* ---------------------------------------------------------------------------
* loop_stability.sp: steps of 2 dB inside the range at 40, 120 and 400 nA
* ---------------------------------------------------------------------------

* levels in nA
* The groups are joined by downward steps. An upward step of 10 dB would
* charge the hold capacitor at once and then wait for its droop.
vlevel level 0 pwl(0 400  3m 400  3.000001m 318  5m 318  5.000001m 400
+                  7m 400  7.000001m 120  10m 120  10.000001m 151  12m 151  12.000001m 120
+                  14m 120  14.000001m 40  17m 40  17.000001m 50  19m 50  19.000001m 40  21m 40)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.17u 21m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata loop_stability.txt vout level
.endc
.end
