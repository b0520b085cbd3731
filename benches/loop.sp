loop: regulated output over the input range
* ---------------------------------------------------------------------------
* loop.sp: channel settled at 400, 220, 120, 70 and 40 nA
* ---------------------------------------------------------------------------
* The levels fall, so that each is reached by a downward step, which the loop
* corrects from the first cycle. An upward step of 10 dB charges the hold
* capacitor at once and then waits for its droop, several milliseconds.

* levels in nA
vlevel level 0 pwl(0 400  3m 400  3.000001m 220  5m 220  5.000001m 120
+                  7m 120  7.000001m 70  9m 70  9.000001m 40  11.5m 40)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level) i(vdd) v(vdd)
tran 0.17u 11.5m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
let power = -v(vdd) * i(vdd)
wrdata loop.txt vout level power
.endc
.end
