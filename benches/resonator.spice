* ---------------------------------------------------------------------------
* resonator.spice: resonant sensor model for the channel benches
* ---------------------------------------------------------------------------
* Series RLC tuned to fres (default 20 kHz: Lm 79.58 H, Cm 0.7958 pF) with
* Q 10 and Rm 1 MOhm, and the electrode feedthrough C0 across it. The bench
* drives `drive` through 1 kOhm with a sine of Rm times the wanted motional
* current; `sense` goes to the TIA input.

.subckt resonator drive sense fres=20k
* ngspice's parameter expressions have no pi
.param q=10 rm=1e6 twopi=6.283185307179586
Rm    drive m1    {rm}
Lm    m1    m2    {q * rm / (twopi * fres)}
Cm    m2    sense {1 / (q * rm * twopi * fres)}
C0    drive sense 1p
.ends resonator
