# Gain law clipped by the ipwl limit under mismatch

**Seen.** With the ipwl limit at 0.87 of pair B's tail and the first-cut law of pwl_exp, vga_law read 0.82 dB of error at ss_cold, against 1.14 dB with no limit. In 30 mismatch samples at ss_cold, however, the error reached 2.77 dB and 8 samples were above 1.5 dB, against 1.82 dB and 4 samples with no limit.

**Cause.** At ss_cold the law reached 9.0 uA at 10 uA of ictrl, above the limit of 7.7 uA, so the clip sat on the last half microampere of the sweep. ipwl at full scale has a sigma of 7 to 10 % over the samples, from pwl_exp's own mismatch, so in some samples the clip began near 9 uA of ictrl and the top of the law went flat.

**Fix.** The excess diodes of segments 1 to 6 are W 2.5 in place of W 2, which takes their slopes to 0.8, and the floor device is L 3.85 so that the floor follows; segment 7 keeps its slope for the span at ff_hot. ipwl at full scale is 7.1 uA at ss_cold in the vga_law bench, about 9 % under the limit. In 30 samples at ss_cold the worst error is now 1.25 dB, and none is above 1.5 dB.
