mismatch: one mismatch sample at three levels, with the loop's state metered
* ---------------------------------------------------------------------------
* mismatch_levels.sp: benches/mismatch.sp with meters on the loop's state
* ---------------------------------------------------------------------------
* The schedule, step and options are those of benches/mismatch.sp, so a seed
* draws the same sample as the mismatch rows of CI. The fixture and top cell
* are the project's with 0 V meters on ictrl and ipwl, as
* `python3 -m kosvane.corners top build/corners_top` writes them.

* levels in nA
vlevel level 0 pwl(0 400  4m 400  4.000001m 120  6m 120  6.000001m 40  8.5m 40)

.include $ROOT/build/corners_top/fixture_metered.spice
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level) v(xdut.tia_out) v(xdut.vga_outp) v(xdut.vga_outn)
save v(xdut.xerramp.cl) v(xdut.hold) i(v.xdut.vmeter_ictrl) i(v.xdut.vmeter_ipwl)
tran 0.25u 8.5m 0 0.25u
let vout = v(outp) - v(outn)
let level = v(level)
let tia = v(xdut.tia_out)
let vga = v(xdut.vga_outp) - v(xdut.vga_outn)
let cl = v(xdut.xerramp.cl)
let hold = v(xdut.hold)
let ictrl = i(v.xdut.vmeter_ictrl)
let ipwl = i(v.xdut.vmeter_ipwl)
wrdata mismatch_levels.txt vout level tia vga cl hold ictrl ipwl
.endc
.end
