ripple_carrier: supply ripple beside the carrier at 40 nA
* ---------------------------------------------------------------------------
* ripple_carrier.sp: 50 mV of 19 kHz on vdd at 40 nA
* ---------------------------------------------------------------------------
* Ripple 1 kHz from the 20 kHz carrier beats the envelope faster than the
* loop follows, and at 40 nA the sensor's current is smallest against what
* vcm's ripple drives through it. Clean until 4 ms, then 19 kHz.

vlevel   level 0     40
bvdd     vdd   0     v = {vdd} + ((time >= 4m) ? 0.05 * sin(2 * pi * 19k * (time - 4m)) : 0)
ven      enx   0     pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k

.include ../channel.spice

.options klu

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
tran 0.25u 7m 0 0.25u
let vout = v(outp) - v(outn)
let supply = v(vdd)
wrdata ripple_carrier.txt vout supply
.endc
.end
