band: regulated output at 10 and 50 kHz
* ---------------------------------------------------------------------------
* band.sp: the channel retuned to 10 and 50 kHz
* ---------------------------------------------------------------------------
* One transient for each drive frequency, with the resonator retuned to it,
* at about 300 points a cycle. 400 nA is reached from enable, 120 and 40 nA
* by downward steps at `first` and `second`, whole cycles of the run's
* frequency. Each level is long enough at ss_hot, where the loop recovers
* slowest (about 2 ms after a 10 dB step), for its last 10 cycles to lie
* within 1 % of the 10 cycles before; at 10 kHz those 20 cycles alone
* take 2 ms. The 20 kHz run ends with its 120 nA level; its
* 400 nA level only leads to the step.

* levels in nA
.param first=3m second=6m
vlevel level 0 pwl(0 400  {first} 400  {first + 1e-9} 120  {second} 120  {second + 1e-9} 40)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1

* 20 kHz: 400 nA to 3 ms, 120 nA to 6 ms
alterparam fdrive=20k
alterparam first=3m
alterparam second=6m
reset
* save after reset, which drops the saved vectors
save v(outp) v(outn) v(level)
tran 0.167u 6m 0 0.167u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata band_20k.txt vout level
destroy all

* 10 kHz: 400 nA to 4 ms, 120 nA to 8 ms, 40 nA to 12 ms
alterparam fdrive=10k
alterparam first=4m
alterparam second=8m
reset
save v(outp) v(outn) v(level)
tran 0.333u 12m 0 0.333u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata band_10k.txt vout level
destroy all

* 50 kHz: 400 nA to 3 ms, 120 nA to 5.6 ms, 40 nA to 8.2 ms
alterparam fdrive=50k
alterparam first=3m
alterparam second=5.6m
reset
save v(outp) v(outn) v(level)
tran 0.0667u 8.2m 0 0.0667u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata band_50k.txt vout level
.endc
.end
