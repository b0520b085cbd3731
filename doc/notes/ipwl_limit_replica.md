# ipwl limit short of its target

**Seen.** The first ipwl limit had one top device of W 87 L 8 on each ipwl branch, gated from a replica diode of W 16 L 8 carrying igm_vga, a ratio of 5.44 for 0.87 of pair B's tail. With a forced pin current the injection stopped at 0.81, 0.83 and 0.85 of the tail at ss_cold, tt and ff_hot.

**Cause.** Two effects, measured on the devices alone at ss_cold. The replica diode runs at a Vsd of about 1.3 V and the top devices at the limit at 0.4 to 0.55 V, and the L 8 pfet carries 3.4 % less at the lower Vsd. A W 87 device also carries 3.5 % less than 5.44 times a W 16 one, from the width dependence of the model. The first effect changes with the corner, which spread the limit over 3.5 %.

**Fix.** Each top device is five units of the replica (W 16 L 8), and a cascode on the replica diode, gated from the bleed bias as the injection's common-gate device is, holds the replica's drain near the top devices' drains at the limit. The limit is now 0.870, 0.875 and 0.877 of the tail at ss_cold, tt and ff_hot, and 0.877 at ss 1.89 V -40 C. Its sigma over 30 mismatch samples is 0.4 to 0.6 %.
