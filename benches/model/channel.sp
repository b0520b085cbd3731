model_channel: regulated output at 400, 120 and 40 nA for the model comparison
* ---------------------------------------------------------------------------
* channel.sp: channel settled at 400, 120 and 40 nA
* ---------------------------------------------------------------------------
* The levels fall, as in the loop bench, so each is reached by a downward
* step that the loop corrects from the first cycle.
.include header.spice
.include cells.spice

* levels in nA
vlevel level 0 pwl(0 400  3.5m 400  3.500001m 120  6.5m 120  6.500001m 40  9.5m 40)

.include benches/fixture.spice
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
tran 0.17u 9.5m 0 0.17u
let vout = v(outp) - v(outn)
let level = v(level)
wrdata channel.txt vout level
.endc
.end
