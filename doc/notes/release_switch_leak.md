# Release switch leakage at 105 C

**Seen.** With the comparator's first stage driving the release switch, the switch passed 38 pA at ff_hot with hold 3 mV above vset, a sixth of the droop sink's 230 pA, which would raise the droop and lower the regulated amplitude.

**Cause.** The first stage's low level is the triode drop of its load stack, about 80 mV at hold = vset and rising as hold approaches the threshold. At 105 C a W 0.42 L 1 switch conducts tens of picoamperes at that gate voltage.

**Fix.** A gain stage and an inverter take the switch gate to the rails. The leakage at ff_hot is now 5.6 pA, 2.4 % of the droop, and the release switch adds no current while hold sits at vset.
