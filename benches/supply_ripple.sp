supply_ripple: regulated amplitude with ripple on vdd
* ---------------------------------------------------------------------------
* supply_ripple.sp: channel at 120 nA with 50 mV of supply ripple
* ---------------------------------------------------------------------------
* Clean until 3.5 ms, then 50 mV peak at 100 kHz, 10 kHz, 1 kHz and 100 Hz in
* turn, each from a zero of its own sine; kosvane/measure.py holds the
* windows that it reads.

vlevel   level 0     120
bvdd     vdd   0     v = {vdd} + 0.05 * (
+   (time >= 3.5m && time < 4m) ? sin(2 * pi * 100k * (time - 3.5m)) :
+   (time >= 4m   && time < 5m) ? sin(2 * pi * 10k  * (time - 4m))   :
+   (time >= 5m   && time < 7m) ? sin(2 * pi * 1k   * (time - 5m))   :
+   (time >= 7m)                ? sin(2 * pi * 100  * (time - 7m))   : 0)
ven      enx   0     pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k

.include channel.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.reset)
tran 0.25u 18.5m 0 0.25u
let vout = v(outp) - v(outn)
let supply = v(vdd)
let reset = v(xdut.reset)
wrdata supply_ripple.txt vout supply reset
.endc
.end
