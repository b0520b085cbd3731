clamp: ictrl at which the CL clamp of erramp engages
* ---------------------------------------------------------------------------
* clamp.sp: erramp's CL driven slowly upward into its clamp
* ---------------------------------------------------------------------------
* The bias block supplies ib and reset as in the channel, and pwl_exp loads
* the ictrl pin. vset and hold come through 10 kOhm, hold 20 mV below vset,
* so that the integrator drives CL upward at 0.15 to 0.35 V/ms from the end of
* reset until the clamp stops it. The clamp's sink is the drain current of
* its output device XMqk. ictrl is metered between pwl_exp and erramp,
* positive into erramp.

.include ../../cells/bias.spice
.include ../../cells/erramp.spice
.include ../../cells/pwl_exp.spice

vdd      vdd   0     {vdd}
ven      enx   0     pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k
ibias    vdd   ibias 2u
rbias    vdd   ibias 10meg
Xbias    vdd   0     ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias

* unused bias outputs into their blocks' diodes
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* references
vsetsrc  vsetx  0    75m
rset     vsetx  vset 10k
vholdsrc holdx  0    55m
rhold    holdx  hold 10k

Xerramp  vdd   0     vset hold ib_err reset ictrl_err erramp
vmeter   ictrl ictrl_err 0
Xpwl     vdd   0     ictrl ib_pwl ipwl pwl_exp
* ipwl sunk at the VGA pin voltage
vpin     pin   0     {vdd - 0.8}
vipwl    pin   ipwl  0

.control
set num_threads=1
save v(xerramp.cl) i(vmeter) @m.xerramp.xmqk.msky130_fd_pr__nfet_01v8[id]
tran 1u 10m 0 1u
let cl = v(xerramp.cl)
let ictrl = i(vmeter)
let sink = @m.xerramp.xmqk.msky130_fd_pr__nfet_01v8[id]
wrdata clamp.txt cl ictrl sink
.endc
.end
