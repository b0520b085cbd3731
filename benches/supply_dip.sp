supply_dip: recovery from supply ramps and dips with en tied high
* ---------------------------------------------------------------------------
* supply_dip.sp: channel through supply ramps and dips, en high
* ---------------------------------------------------------------------------
* A 1 ms ramp from 0; 100 us at 0 V from 5 ms; 20 us at 1.2 V from 9.2 ms;
* 100 us at 0 V from 13.3 ms and then a 10 ms ramp. Edges are 10 us.

vlevel   level 0     120
vdd      vdd   0     pwl(0 0  1m {vdd}  5m {vdd}  5.01m 0  5.11m 0  5.12m {vdd}
+                        9.2m {vdd}  9.21m 1.2  9.23m 1.2  9.24m {vdd}
+                        13.3m {vdd}  13.31m 0  13.41m 0  23.41m {vdd}  27.5m {vdd})
ren      vdd   en    1k

.include channel.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.reset)
tran 0.5u 27.5m 0 0.5u uic
let vout = v(outp) - v(outn)
let supply = v(vdd)
let reset = v(xdut.reset)
wrdata supply_dip.txt vout supply reset
.endc
.end
