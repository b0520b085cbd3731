# Scratch runs of a mismatch sample

**Seen.** A run folder's run.sp of the mismatch bench (tt, sample 5), run by
hand with `ngspice -b run.sp`, read 152.5 mV at 120 nA against the 165.9 mV
that the same file gave under `signoff sim`.

**Cause.** signoff's runs start ngspice with the compatibility mode hsa and
with ng_nomodcheck set (its run.log opens with "Compatibility modes selected:
hs a"); without that mode the kit's mismatch expressions draw other values
from the same seed.

**Fix.** A scratch folder that reruns a sample holds a .spiceinit with
`set ngbehavior=hsa` and `set ng_nomodcheck`; the rerun then read 166.9 mV
(half the peak to peak of the last 0.5 ms), within 1 mV of the bench's
per-cycle mean.
