# Built-in offset of the release comparator

**Seen.** A pair of 7 to 10 in width, meant for 12 mV of built-in offset (n of 1.3), tripped 18.4 mV above vset at tt, 15.1 mV at ss_cold and 19.4 mV at ff_hot.

**Cause.** At 1 nA/um the pfet_01v8 pair runs at a gm/ID of 18 (table at L 4, tt), not the 27 of an ideal weak-inversion device, so n Ut is near 50 mV and n Ut ln(10/7) is 18 mV.

**Fix.** A ratio of 4 to 5, set in simulation: 11.7 mV at tt, 9.9 mV at ss_cold and 12.2 mV at ff_hot, inside the 10 to 15 mV that lets a 20 dB upward step regulate within about 1.4 ms.
