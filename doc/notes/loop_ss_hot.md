# The channel at ss_hot

**Seen.** With the corner ss_hot (ss, 1.71 V, 105 C, resistors and capacitors low) added, the channel of the previous stage read thd_400 -29.8 dBc (VGA output -29.9 dBc, TIA output -49.3 dBc), and at 40 nA the loop needed 13.7 uA of ictrl, at the CL clamp and past the law's full scale of 10 uA. loop_stability read 6.25 % of envelope ripple after the 50 to 40 nA step with vcm at 7/10 of vdd (scratch runs of thd_levels and loop_stability at ss_hot).

**Cause.** The constant-gm current, which sets the VGA tails, goes as 1/(beta R^2) and is highest at ss_hot (3.3 uA against 2.04 uA at tt). The quad's Vgs is then largest while vcm, 3/5 of vdd, is lowest, so the tails' drains sat at 0.11 to 0.18 V and their output conductance turned the single-ended input's common mode into a second harmonic. The law's ipwl came from ibias, so at ss_hot it reached a smaller fraction of the larger tail: the VGA's gain at 1 uA of ipwl was 10 dB lower than at ss_cold.

**Fix.** Three attempts, each run at ss_hot:

| Attempt | thd_400 | ictrl at 40 nA | loop_limit_cycle |
|---|---|---|---|
| vcm at 7/10 of vdd | -54.9 dBc (tails at 0.24 to 0.34 V) | not read in this run | 6.25 % |
| and pwl_exp's and erramp's bias from the constant-gm current | not read | not read in this run | 2.08 % |
| and both at 1.25 times the unit, the law's full scale at 0.76 of the tail | not read | not read in this run | 1.23 % |

vga_law with the last attempt read 0.29 to 0.64 dB of error and 34.6 to 37.3 dB of span over the four corners, with ictrl swept to the law's full scale (five times pwl_exp's bias current). The remaining ripple is the tail of the recovery from the 2 dB step, 150.5 to 152.3 mV over the last millisecond; the loop is slower at 105 C, where the error amplifier's gm over its bias current falls as 1/T. loop_limit_cycle at ss_hot stays in signoff/pending with 1.23 %.
