detector_stability: detector peak loop broken at the opamp's hold input
* ---------------------------------------------------------------------------
* detector_stability.sp: phase margin of the detector's tracking loop
* ---------------------------------------------------------------------------
* sensep sits 75 mV above sensen, as at the peak of a regulated output, so
* the loop settles with hold near 75 mV and the follower carrying the droop
* sink's current, the tracking operating point with both pairs steered. The
* loop is broken for ac at pair B's hold gate: Lbreak closes it at dc, Cinject injects the test
* signal, and the loop gain is -v(hold)/v(fb). vset is at 75 mV, so the
* release stays off and loads hold as in regulation.
.include ../cells/detector.spice

Vdd   vdd 0 {vdd}
Ib    vdd ib 2u
Ven   reset 0 0
Vsensep sensep 0 0.0375
Vsensen sensen 0 -0.0375
Vset  vset 0 0.075
Xbias vdd 0 ib pbias nbias detector_bias
Xop   vdd 0 sensep sensen fb 0 pbias gate detector_opamp
Xhold vdd 0 gate hold vset pbias nbias reset detector_hold
Lbreak hold fb 1e12
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
echo "hold_v = $&v(hold)"
ac dec 50 1 100meg
let lg=-v(hold)/v(fb)
let lg_db=db(lg)
let lg_ph=180/pi*cph(lg)
meas ac f_cross when lg_db=0 fall=1
meas ac ph_cross find lg_ph when lg_db=0 fall=1
meas ac dc_gain_db find lg_db at=1
let pm=180+ph_cross
echo "f_cross_hz = $&f_cross"
echo "loop_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm"
.endc
.end
