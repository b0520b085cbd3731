model_pwl: ipwl against ictrl, for the breakpoints and slopes
* ---------------------------------------------------------------------------
* pwl.sp: DC law of pwl_exp beyond full scale
* ---------------------------------------------------------------------------
* As the pwl_law bench: ipwl sunk from a 0 V meter at vdd - 0.8 V, the VGA
* pin, and ictrl from a current source with 10 MOhm across it. The sweep
* runs to 30 uA, past the erramp's clamp at every corner.
.include header.spice
.include cells.spice
.include benches/model/references.spice

ven   en   0    {vdd}
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vpin  pin   0    {vdd-0.8}
vmeas pin   ipwl 0
ictl  ictrl cs   0
vctl  cs    0    0
rctl  ictrl 0    10meg
xpwl  vdd   0    ictrl ib_pwl ipwl pwl_exp

.control
set num_threads=1
dc ictl 0 30u 0.1u
* the pin's current: the source's and the 10 MOhm's
let control = i(vctl) + v(ictrl)/10meg
let output = i(vmeas)
wrdata pwl.txt control output
.endc
.end
