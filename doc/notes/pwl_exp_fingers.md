# Fingers and common centroid in pwl_exp

**Seen.** Drawing a device as two parallel fingers of W/2, as a common-centroid layout needs, changed its current at the same gate voltage by -10 % to +8 % (nfet_01v8 at L 2 and L 3, typical: -9.6 % for the W 4 ib diode, +8.4 % for the W 0.907 output of segment 1; pfet_01v8_lvt W 2, L 2: +5.6 % at tt, +8.6 % at ff_hot). LVS merges parallel devices and passes such a drawing, so the shift would show only in the extracted runs. The W 0.794 sink and the W 0.42 floor device cannot be split at all (minimum width 0.42 um).

**Cause.** The kit's models carry a width dependence of threshold and mobility that differs from width to width, so a split device is not its unsplit self, and the trimmed breakpoints and slopes of pwl_exp would move.

**Fix.** Every NMOS is drawn as one finger of its schematic width: the ib diode sits in the middle of its row with the sinks and the floor device about it, and each excess diode lies next to its output, in the same orientation. The control mirror has one size for all eleven devices, so all are split alike into fingers of W 1 and each device is two fingers placed point-symmetric in two rows, a true common centroid. Its ratios hold; the pwl_law figure of the extracted block is 0.02 to 0.035 dB above the schematic's (1.003, 1.223 and 0.917 dB at tt, ss_cold and ff_hot against 0.970, 1.204 and 0.895 dB), within the 1.5 dB row.
