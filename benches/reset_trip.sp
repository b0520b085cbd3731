reset_trip: supply-good trip of the bias cell
* ---------------------------------------------------------------------------
* reset_trip.sp: vdd at which reset starts its delay, slow ramp
* ---------------------------------------------------------------------------
* The bias cell alone, en tied to vdd, vdd ramped from 0 to {vdd} in 5 ms.
* trip_v is vdd where the level detector's output supply_good rises through half
* of vdd; release_v is vdd where reset falls, 45 us of delay later. Neither
* is found if vdd never passes the trip, and the run fails.

.include ../cells/bias.spice

vdd      vdd   0     pwl(0 0 5m {vdd} 5.5m {vdd})
ren      vdd   en    1k
ibias    vdd   ibias 2u
rbias    vdd   ibias 10meg
xbias    vdd 0 ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias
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
save v(vdd) v(reset) v(xbias.supply_good)
tran 1u 5.5m 0 1u uic
let detect = v(xbias.supply_good) - 0.5 * v(vdd)
let release = v(reset) - 0.5 * v(vdd)
meas tran m_trip_t when detect=0 rise=last
meas tran m_release_t when release=0 fall=last
meas tran m_trip_v find v(vdd) at=m_trip_t
meas tran m_release_v find v(vdd) at=m_release_t
echo "trip_v = $&m_trip_v"
echo "release_v = $&m_release_v"
.endc
.end
