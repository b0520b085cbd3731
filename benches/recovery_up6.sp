recovery_up6: regulation after 6 dB upward steps
* ---------------------------------------------------------------------------
* recovery_up6.sp: 200 to 400 nA and 40 to 80 nA
* ---------------------------------------------------------------------------
* Each upward step follows a downward one from the level that it returns to.

* levels in nA
vlevel level 0 pwl(0 400  3m 400  3.000001m 200  6m 200  6.000001m 400
+                  10m 400  10.000001m 40  13m 40  13.000001m 80  17m 80)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.17u 17m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata recovery_up6.txt vout level
.endc
.end
