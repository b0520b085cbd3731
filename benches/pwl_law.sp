pwl_law: ipwl against ictrl, straight-line fit in dB
* ---------------------------------------------------------------------------
* pwl_law.sp: exponential law of pwl_exp alone
* ---------------------------------------------------------------------------
* ipwl is sunk from a 0 V meter held at vdd - 0.8 V, the VGA pin voltage.
* ictrl comes from a current source with 10 MOhm across it (erramp estimate);
* the bias block supplies the breakpoint reference as in the channel.
* Prints fit_err_db (largest deviation from the least-squares line in dB) and
* span_db (the line's rise). ictrl runs from 0 to the law's full scale, five
* times the bias current (10 uA at 2 uA), which follows the constant-gm
* current.

.include ../cells/bias.spice
.include ../cells/pwl_exp.spice

vdd   vdd  0    {vdd}
ibias vdd  ibias 2u
rbias vdd  ibias 10meg
ven   en   0    {vdd}
Xbias vdd  0    ibias en vcm reset ib_tia ibx ib_det ib_err igm_vga igm_out bias
vib   ibx  ib   0
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpin  pin  0    {vdd-0.8}
vmeas pin  ipwl 0
ictl  ictrl cs  0
vctl  cs   0    0
rctl  ictrl 0   10meg
X1    vdd  0    ictrl ib ipwl pwl_exp

.control
set num_threads=1
op
let full = 5*i(vib)
let step = full/40
set fullstr = "$&full"
set stepstr = "$&step"
dc ictl 0 $fullstr $stepstr
let x = i(vctl)
let ip = i(vmeas)
let y = 20*log10(ip)
let mx = mean(x)
let my = mean(y)
let slope = mean((x-mx)*(y-my))/mean((x-mx)*(x-mx))
let fit_err_db = vecmax(abs(y-my-slope*(x-mx)))
let span_db = slope*(vecmax(x)-vecmin(x))
let ip0 = ip[0]
let ip10 = ip[length(ip)-1]
echo "fit_err_db = $&fit_err_db"
echo "span_db = $&span_db"
echo "ipwl_0_ua = $&ip0"
echo "ipwl_10_ua = $&ip10"
.endc
.end
