range_50k: channel at 400 and 40 nA and 50 kHz, with the loop's state metered
* ---------------------------------------------------------------------------
* range_50k.sp: V(CL), ictrl and ipwl settled at 50 kHz
* ---------------------------------------------------------------------------
* 400 nA is reached from enable and held 3.5 ms; it had settled 1.8 ms
* after enable at tt and 2.3 ms at ss_hot. 40 nA follows by a downward
* step, 175 whole cycles, and is held 6 ms, since at ss_hot the output falls
* near zero at the step and regulates again only 3 ms later. The figures
* come from the last 20 cycles of each level. 200 points a cycle. The
* fixture and top cell are the project's with 0 V meters on ictrl and ipwl,
* as `python3 -m kosvane.corners top build/corners_top` writes them.

* levels in nA
vlevel level 0 pwl(0 400  3.5m 400  3.500001m 40  9.5m 40)

.include $ROOT/build/corners_top/fixture_metered.spice
.options klu

.control
set num_threads=1
* the resonator retuned as in benches/band.sp: Q 10, C0 1 pF
alterparam fdrive=50k
reset
* save after reset, which drops the saved vectors
save v(outp) v(outn) v(level) v(xdut.xerramp.cl) i(v.xdut.vmeter_ictrl) i(v.xdut.vmeter_ipwl)
tran 0.1u 9.5m 0 0.1u
let vout = v(outp) - v(outn)
let level = v(level)
let cl = v(xdut.xerramp.cl)
let ictrl = i(v.xdut.vmeter_ictrl)
let ipwl = i(v.xdut.vmeter_ipwl)
wrdata range.txt vout level cl ictrl ipwl
.endc
.end
