# Tails of the differential detector's opamp

**Seen.** With the detector's two tails at W 8 L 8 and its mirror at W 40
L 20 (for their match), loop read 163.3 mV at 120 nA and tt, over the
function_tt row's 157.5 mV; with W 4 L 2 tails and a W 32 L 16 mirror a
scratch run read 154.2 mV.

**Cause.** The longer tails carry less current from the same pbias (about
0.8 against 1.4 uA), and the larger mirror loads the opamp's output and its
mirror node. The tracking loop's crossover fell to 3.6 kHz and the follower
charged CH to a smaller part of each peak, so the loop raised the amplitude
to make it up.

**Fix.** Tails at W 16 L 8 (W/L 2, 128 um2 each, for their match) and the
mirror at W 32 L 16; Cx trimmed to 49.6 um square for the amplitude at tt.
loop read 155.3 mV at tt before the trim; detector_phase_margin 88 to 91
degrees at four corners.
