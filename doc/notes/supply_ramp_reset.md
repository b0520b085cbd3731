# Recovery from a supply ramp with a level trip alone

**Seen.** With reset held only until vdd passed its trip, the recovery_ramp bench at tt regulated 2.84 ms after the end of a 1 ms ramp, against 3 ms. The output sat at the gain floor (14 mV) for 1.8 ms.

**Cause.** At tt the trip is 1.34 V, so reset fell with a quarter of the ramp still to come. outp rose with vdd, Cd passed the rise to the sense node, and CH charged to 0.17 V. The release brought hold down to its threshold, 12 mV above vset, within 0.1 ms, but from there only the droop (23 mV/ms) lowered it, and CL, held at vss by reset, climbed only as fast as the growing error let it.

**Fix.** While reset is high, a rising vdd also holds delay: a 2 pF MIM capacitor from vdd into a weak NMOS diode, whose copy of a hundred times its W/L sinks more than the 80 nA that charges delay above about 1.2 to 2 V/ms (the two differ in L, so the copy carries only 15 to 50 times the diode's current; pending row reset_ramp_hold_ratio). reset now falls 95 to 115 us after a 10 us ramp ends, with CH and CL at rest, and the recovery takes 1.01 to 1.32 ms at tt, ss_cold and ff_hot. A switch on rstx disconnects the path once reset has fallen, so supply ripple cannot raise reset in operation.
