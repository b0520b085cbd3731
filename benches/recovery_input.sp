recovery_input: regulation after 3 ms with no motional current
* ---------------------------------------------------------------------------
* recovery_input.sp: no input for 3 ms after enable, then 40 nA
* ---------------------------------------------------------------------------

* levels in nA
vlevel level 0 pwl(0 0  3m 0  3.000001m 40  7.5m 40)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.17u 7.5m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata recovery_input.txt vout level
.endc
.end
