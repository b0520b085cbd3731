# Spread of the release dead band

**Seen.** With a comparator pair of 100 and 125 um2 and a 50 nA tail, the dead band between the error amplifier's balance and the release threshold had a sigma of 1.54 mV over 30 seeded samples at tt (comparator 1.15 mV, error amplifier 1.06 mV), against the 1.5 mV budget.

**Cause.** The comparator's lvt load stacks at 25 nA a side ran at a gm/ID not far below the pair's, so their Vt mismatch reached the input at a large fraction of its value, beside the pair's own 0.8 mV.

**Fix.** The pair doubled to 200 and 250 um2 (0.6 mV) and the tail to 100 nA, which moves the loads further into moderate inversion. The dead band sigma is now 1.19 mV, with its mean at 11.7 mV.
