recovery_ramp: regulation after a 1 ms supply ramp with en tied high
* ---------------------------------------------------------------------------
* recovery_ramp.sp: channel at 120 nA from a slow supply ramp
* ---------------------------------------------------------------------------

vdd      vdd   0     pwl(0 0 1m {vdd})
ren      vdd   en    1k
vlevel   level 0     120

.include channel.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level) v(vdd)
tran 0.17u 6m 0 0.17u uic
let vout = v(outp) - v(outn)
let level = v(level)
let supply = v(vdd)
wrdata recovery_ramp.txt vout level supply
.endc
.end
