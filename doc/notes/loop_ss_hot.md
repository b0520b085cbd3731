# The channel at ss_hot

**Seen.** With the corner ss_hot (ss, 1.71 V, 105 C, resistors and capacitors low) added, the channel of the previous stage read thd_400 -29.8 dBc (VGA output -29.9 dBc, TIA output -49.3 dBc), and at 40 nA the loop needed 13.7 uA of ictrl, at the CL clamp and past the law's full scale of 10 uA. loop_stability read 6.25 % of envelope ripple after the 50 to 40 nA step with vcm at 7/10 of vdd (scratch runs of thd_levels and loop_stability at ss_hot).

**Cause.** The constant-gm current, which sets the VGA tails, goes as 1/(beta R^2) and is highest at ss_hot (3.3 uA against 2.04 uA at tt). The quad's Vgs is then largest while vcm, 3/5 of vdd, is lowest, so the tails' drains sat at 0.11 to 0.18 V and their output conductance turned the single-ended input's common mode into a second harmonic. The law's ipwl came from ibias, so at ss_hot it reached a smaller fraction of the larger tail: the VGA's gain at 1 uA of ipwl was 10 dB lower than at ss_cold.

**Fix.** Three attempts, each run at ss_hot:

| Attempt | thd_400 | ictrl at 40 nA | loop_limit_cycle |
|---|---|---|---|
| vcm at 7/10 of vdd | -54.9 dBc (tails at 0.24 to 0.34 V) | not read in this run | 6.25 % |
| and pwl_exp's and erramp's bias from the constant-gm current | not read | not read in this run | 2.08 % |
| and both at 1.25 times the unit, the law's full scale at 0.76 of the tail | not read | not read in this run | 1.23 % |

vga_law with the last attempt read 0.29 to 0.64 dB of error and 34.6 to 37.3 dB of span over the four corners, with ictrl swept to the law's full scale (five times pwl_exp's bias current). The remaining ripple is the tail of the recovery from the 2 dB step, 150.5 to 152.3 mV over the last millisecond; the loop is slower at 105 C, where the error amplifier's gm over its bias current falls as 1/T. loop_limit_cycle at ss_hot stayed in signoff/pending with 1.23 %.

## The loop's crossover at 40 nA and 105 C

**Seen.** The clean CI runs of 940241a and 49e8e34 read loop_limit_cycle at
ss_hot 1.17 % and 1.16 %, against 0.21 to 0.25 % at the other corners. In the
loop_stability waveforms of 49e8e34 the envelope after the 50 to 40 nA step
kept falling for 0.3 ms at ss_hot (to 131.9 mV, against 137.7 mV at tt) and
reached 0.5 % of its settled value 1.19 ms after the step, against 0.71 ms at
tt (1.68 times).

**Cause.** A scratch run of that step with the loop's nodes saved (build/ls,
not committed) and operating points of erramp and the droop sink at the four
corners gave two causes, both ratios between devices of unlike W and L:

| Corner | erramp ib | erramp tail | tail / ib | droop sink | V(CL) for the 2 dB |
|---|---|---|---|---|---|
| tt | 2.51 uA | 78.6 nA | 1/32 | 0.234 nA | 26 mV |
| ss_cold | 1.80 uA | 84.6 nA | 1/21 | 0.320 nA | 24 mV |
| ff_hot | 3.59 uA | 96.3 nA | 1/37 | 0.220 nA | 35 mV |
| ss_hot | 4.13 uA | 72.0 nA | 1/57 | 0.116 nA | 43 mV |

- The law's full scale is 1.25 times the constant-gm current, so at ss_hot the
  loop needs 1.64 times tt's ictrl per dB (vga_law: 36 dB over 20.7 uA against
  12.6 uA). erramp's gm_e had to grow with it, but its tail (one W 0.42 L 8.5
  device mirrored from a W 2 L 2 diode) carried ib/57 at ss_hot against ib/32
  at tt, so gm_e was 0.55 uS against 0.70 uS. The crossover at 40 nA fell to
  about 0.6 of tt's.
- The droop sink (W 0.42 L 19 from a W 28 L 4 diode, fed by a W 0.42 L 19
  PMOS from a W 2 L 2 diode) gave half of tt's current at ss_hot, tau_h 6.5 ms
  against the 2 to 5 ms budget, so after a downward step the held level took
  twice as long to reach the new peaks before the integrator could move.

**Fix.** Both ratios are now made of one unit device in series or in
parallel (cells/erramp.spice, cells/detector.spice):
- erramp's tail is ib/4 through four W 2 L 2 NMOS units in series and then
  1/7 through seven W 2 L 2 PMOS units in series: 77 nA at tt, 56 nA at
  ss_cold, 106 nA at ff_hot and 118 nA at ss_hot, each 1/32 to 1/35 of ib.
  gm_e then goes as ib / (n Ut), and the crossover at 40 nA moves only with
  Ut and the resistor and capacitor corners.
- pbias is ib/2 through two W 2 L 2 units in series, nbias 1/20 of it through
  twenty W 2 L 2 PMOS units in series, and the droop sink 1/225 of nbias's
  diode (fifteen W 1 L 4 units in parallel) through fifteen W 1 L 4 units in
  series: 0.20 to 0.25 nA over the four corners, tau_h 2.7 to 4.1 ms. The
  release sink is six of the diode's fifteen units, 15 to 17 nA.

Scratch runs of loop_stability at the four corners on these cells:

| Corner | loop_limit_cycle | loop_overshoot | recovery from 50 to 40 nA |
|---|---|---|---|
| tt | 0.243 % | 0.07 % | 0.72 ms |
| ss_cold | 0.203 % | 5.8 % | 0.83 ms |
| ff_hot | 0.179 % | 0.07 % | 0.76 ms |
| ss_hot | 0.140 % | 0.38 % | 0.83 ms |

The recovery at ss_hot is 1.15 times tt's. The loop_stability bench now prints
that recovery (to 0.5 % of the settled envelope) as recovery_40na_ms, and the
project's row loop_recovery_40na holds it to 1.05 ms, 1.5 times tt's 0.70 ms
in the run of 49e8e34. ss_cold's overshoot after the 318 to 400 nA step rose
from 1.2 % to 5.8 % (limit 25 %): its gm_e fell with its tail from 84.6 to
56 nA.

With R1 then lowered to 24 kOhm for the clamp (doc/notes/clamp_out_of_reach.md),
the clean CI run of 2c58d80 read loop_limit_cycle 0.10 to 0.14 % at the four
corners (0.12 % at ss_hot), loop_recovery_40na 0.65 ms at tt and 0.75 ms at
ss_hot (1.15 times), and loop_overshoot 14.7 % at ss_cold.
