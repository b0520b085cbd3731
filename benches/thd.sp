thd: distortion of the regulated output
* ---------------------------------------------------------------------------
* thd.sp: channel settled at 400 and 40 nA, 20 whole cycles each
* ---------------------------------------------------------------------------
* 400 nA is reached from enable and 40 nA by a downward step, each held
* 4 ms, so that both THD windows see a regulated output.

* levels in nA
vlevel level 0 pwl(0 400  4m 400  4.000001m 40  8m 40)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.1u 8m 0 0.1u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata thd.txt vout level
.endc
.end
