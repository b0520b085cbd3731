reset_trip: supply-good trips, hysteresis and current
* ---------------------------------------------------------------------------
* reset_trip.sp: supply-good trips on slow ramps up and down
* ---------------------------------------------------------------------------
* The bias cell alone, en tied to vdd. vdd ramps from 0 to {vdd} in 5 ms,
* down to 1.0 V from 6 to 11 ms and up again from 12 to 17 ms, with 10 mV
* peak of 10 kHz on it, so that a detector without hysteresis would chatter.
* A second detector on its own supply gives the detector's current.

.include ../cells/bias.spice

vramp    ramp  0     pwl(0 0 5m {vdd} 6m {vdd} 11m 1.0 12m 1.0 17m {vdd})
vripple  vdd   ramp  sin(0 10m 10k)
bgood    vgood 0     v = v(vdd)
ren      vdd   en    1k
ibias    vdd   ibias 2u
rbias    vdd   ibias 10meg
xbias    vdd 0 ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias
xgood    vgood 0 0 alone bias_supply_good
* loads on the bias outputs, as the blocks' input diodes
vtia     ib_tia  0 0.7
vpwl     ib_pwl  0 0.7
vdet     ib_det  0 0.7
verr     ib_err  0 0.7
vgmv     igm_vga 0 0.7
vgmo     igm_out 0 0.7
creset   reset   0 50f

.control
set num_threads=1
save v(vdd) v(reset) v(xbias.xgood.good) i(bgood)
tran 1u 17m 0 1u uic
let supply = v(vdd)
let reset = v(reset)
let good = v(xbias.xgood.good)
let current = i(bgood)
wrdata reset_trip.txt supply reset good current
.endc
.end
