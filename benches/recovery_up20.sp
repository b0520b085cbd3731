recovery_up20: regulation after a 20 dB upward step
* ---------------------------------------------------------------------------
* recovery_up20.sp: 40 nA from enable, then 400 nA
* ---------------------------------------------------------------------------

* levels in nA
vlevel level 0 pwl(0 40  3m 40  3.000001m 400  7.5m 400)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.17u 7.5m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata recovery_up20.txt vout level
.endc
.end
