# outamp's gain from an operating point

**Seen.** The first VGA block run of the model read outamp's gain from an .ac at the operating point and gave 1.33 in place of about 4.9, with a pair current of 1.0 uA per side in place of 6 uA.

**Cause.** outamp's gates float on Cc between their pseudo-resistors once reset has fallen. An operating point puts them where leakage does, 0.54 V at tt against vcm at 1.08 V, and the tail leaves saturation.

**Fix.** outamp's gain, its outp share and its pair gm/ID come from a transient that starts with reset, as in the channel (benches/model/outamp.sp), read after 2 ms, once the VGA output has settled from enable.
