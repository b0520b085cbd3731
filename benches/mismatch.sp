mismatch: amplitude and distortion of one mismatch sample at three levels
* ---------------------------------------------------------------------------
* mismatch.sp: one sample at 400, 120 and 40 nA
* ---------------------------------------------------------------------------
* 400 nA is reached from enable, 120 and 40 nA by downward steps, so that
* every window sees a regulated output. One run gives the amplitude at all
* three levels and THD at 400 and 40 nA, so a corner needs one mismatch set.
* The first level is held 4 ms: in some samples the output is still rising
* 2.5 ms after enable. A step of 0.25 us (200 points a cycle) gave the THD of
* a 0.1 us step within 0.01 dB at ss_cold, and KLU takes a third off the run.

* levels in nA
vlevel level 0 pwl(0 400  4m 400  4.000001m 120  6m 120  6.000001m 40  8.5m 40)

.include fixture.spice
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.25u 8.5m 0 0.25u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata mismatch.txt vout level
.endc
.end
