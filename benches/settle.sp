settle: settling after 6 dB downward steps
* ---------------------------------------------------------------------------
* settle.sp: steps from 400 to 200 nA and from 80 to 40 nA
* ---------------------------------------------------------------------------

* levels in nA
vlevel level 0 pwl(0 400  3m 400  3.000001m 200  7m 200  7.000001m 80
+                  10m 80  10.000001m 40  14m 40)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.17u 14m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata settle.txt vout level
.endc
.end
