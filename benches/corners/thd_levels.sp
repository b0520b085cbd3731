thd: channel at 400 nA from enable, then 40 nA by a downward step
* ---------------------------------------------------------------------------
* thd_levels.sp: 400 nA from enable, 40 nA by a downward step, metered
* ---------------------------------------------------------------------------
* Each level is held 4 ms, and the figures come from its last 20 cycles. The
* fixture and top cell are the project's with 0 V meters on ictrl and ipwl,
* as `python3 -m kosvane.corners top build/corners_top` writes them.

* levels in nA
vlevel level 0 pwl(0 400  4m 400  4.000001m 40  8m 40)

.include $ROOT/build/corners_top/fixture_metered.spice

.control
set num_threads=1
save v(outp) v(outn) v(level) v(xdut.tia_out) v(xdut.vga_outp) v(xdut.vga_outn)
save v(xdut.xerramp.cl) v(xdut.hold) i(v.xdut.vmeter_ictrl) i(v.xdut.vmeter_ipwl)
tran 0.1u 8m 0 0.1u
let vout = v(outp) - v(outn)
let level = v(level)
let tia = v(xdut.tia_out)
let vga = v(xdut.vga_outp) - v(xdut.vga_outn)
let cl = v(xdut.xerramp.cl)
let hold = v(xdut.hold)
let ictrl = i(v.xdut.vmeter_ictrl)
let ipwl = i(v.xdut.vmeter_ipwl)
wrdata thd_levels.txt vout level tia vga cl hold ictrl ipwl
.endc
.end
