# outamp's gain from an operating point

**Seen.** The first VGA block run of the model read outamp's gain from an .ac at the operating point and gave 1.33 in place of about 4.9, with a pair current of 1.0 uA per side in place of 6 uA.

**Cause.** outamp's gates float on Cc between their pseudo-resistors once reset has fallen. An operating point puts them where leakage does, 0.54 V at tt against vcm at 1.08 V, and the tail leaves saturation.

**Fix.** outamp's gain, its outp share and its pair gm/ID come from a transient that starts with reset, as in the channel (benches/model/outamp.sp), read after 2 ms, once the VGA output has settled from enable.

**Seen next.** In that transient the output carried a second harmonic of -37 to -40 dBc at every setting, in outp alone as much as in the difference, where the channel's THD at 40 nA is -55 dBc at tt.

**Cause.** The run sets ipwl from the start, so the VGA output settles from enable with a DC different from the channel's, and Cc hands that step to the gates after reset; they sit off balance (the gate bias named in signoff/pending).

**Fix.** The model fits only the odd part of outamp's transfer, y = gain (x + third x^3); the second harmonic of the model comes from the VGA's DC transfer alone.
