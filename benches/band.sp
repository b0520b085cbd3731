band: regulated output at 10 and 50 kHz
* ---------------------------------------------------------------------------
* band.sp: the channel retuned to 10 and 50 kHz
* ---------------------------------------------------------------------------
* One transient for each drive frequency, with the resonator retuned to it,
* at about 300 points a cycle. 400 nA is reached from enable, 120 and 40 nA
* by downward steps at `first` and `second`, whole cycles of the run's
* frequency. Each level is 0.2 to 0.35 ms longer than the shortest, over tt,
* ss_cold and ff_hot, whose last 10 cycles lie within 0.2 % of the settled
* amplitude and within 0.5 % of the 10 cycles before; at 10 kHz those 20
* cycles alone take 2 ms. The 20 kHz run ends with its 120 nA level; its
* 400 nA level only leads to the step.

* levels in nA
.param first=2.5m second=5.1m
vlevel level 0 pwl(0 400  {first} 400  {first + 1e-9} 120  {second} 120  {second + 1e-9} 40)

.include fixture.spice

.control
set num_threads=1

* 20 kHz: 400 nA to 2.5 ms, 120 nA to 5.1 ms
alterparam fdrive=20k
alterparam first=2.5m
alterparam second=5.1m
reset
* save after reset, which drops the saved vectors
save v(outp) v(outn) v(level)
tran 0.167u 5.1m 0 0.167u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata band_20k.txt vout level
destroy all

* 10 kHz: 400 nA to 3.4 ms, 120 nA to 7.2 ms, 40 nA to 11.1 ms
alterparam fdrive=10k
alterparam first=3.4m
alterparam second=7.2m
reset
save v(outp) v(outn) v(level)
tran 0.333u 11.1m 0 0.333u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata band_10k.txt vout level
destroy all

* 50 kHz: 400 nA to 2.2 ms, 120 nA to 4.2 ms, 40 nA to 6.3 ms
alterparam fdrive=50k
alterparam first=2.2m
alterparam second=4.2m
reset
save v(outp) v(outn) v(level)
tran 0.0667u 6.3m 0 0.0667u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata band_50k.txt vout level
.endc
.end
