model_erramp: erramp offset, DC gain and integrator constant
* ---------------------------------------------------------------------------
* erramp.sp: static law of erramp into pwl_exp, and its transconductance
* ---------------------------------------------------------------------------
* hold is swept 5 mV about vset, past the offsets of mismatch; ictrl
* flows through a 0 V meter into pwl_exp, whose output goes to the VGA pin
* voltage as in the pwl_law bench. The .ac at 100 Hz, far above the
* integrator's DC pole and far below its crossover, gives gm_e / CL.
.include header.spice
.include cells.spice
.include benches/model/references.spice

ven   en   0    {vdd}
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vhold holdx 0    dc 75m ac 1
rhold holdx hold 1k
xerr  vdd   0    vset hold ib_err reset ictrlx erramp
vctl  ictrl ictrlx 0
xpwl  vdd   0    ictrl ib_pwl ipwl pwl_exp
vpin  pin   0    {vdd-0.8}
vmeas pin   ipwl 0

.control
set num_threads=1
dc vhold 70m 80m 0.02m
let control = i(vctl)
let integrator = v(xerr.cl)
wrdata erramp_dc.txt control integrator
meas dc hold_found when i(vctl)=5u
let hold_mid = hold_found
set holdtext = "$&hold_mid"
alter vhold dc = $&hold_mid
op
let control_mid = i(vctl)
set point = "$holdtext $&control_mid"
ac lin 1 100 100
let gm_over_cl = 2*pi*100*mag(v(xerr.cl)/v(hold))
* written to a file of its own, out of reach of ngspice's notes
echo "erramp $point $&gm_over_cl" > erramp_point.txt
.endc
.end
