outamp_balance: outamp with its real loads, outp against outn from 10 to 50 kHz
* ---------------------------------------------------------------------------
* outamp_balance.sp: load balance of the two outputs
* ---------------------------------------------------------------------------
* outamp is driven differentially through the VGA's 300 kOhm loads and loaded
* as in the channel: 2 pF and the wire on each side and the detector across
* both. Prints balance_err_pct, the largest
* difference of |v(outp)| from |v(outn)| over 10 to 50 kHz, in percent.

.include ../cells/outamp.spice
.include ../cells/detector.spice

vdd   vdd  0    {vdd}
igm   vdd  ib   2u
idet  vdd  ibd  2u
vref  ref  0    1.0
rcm   ref  vcm  10k
* reset is low, as in the channel once it has fallen; the gate bias
* resistors hold the gates at vcm in the operating point.
vrst  reset 0   0
vdrst detector_reset 0 0
vset  vset 0  75m

* differential drive about the VGA output level, through the VGA loads
vinp  dp   0    dc 1.4 ac 0.5
vinn  dn   0    dc 1.4 ac -0.5
rinp  dp   inp  300k
rinn  dn   inn  300k

X1    vdd  0    inp inn vcm ib reset outp outn outamp

* loads as in the channel
cop   outp 0    2p
con   outn 0    2p
cwp   outp 0    20f
cwn   outn 0    20f
Xdet  vdd  0    outp outn ibd detector_reset hold vset detector

.control
set num_threads=1
ac lin 41 10k 50k
let ratio = mag(v(outp))/mag(v(outn))
let err = 100*abs(ratio - 1)
let balance_err_pct = vecmax(err)
let gain_p = mag(v(outp))
let gain_n = mag(v(outn))
meas ac gain_p_20k find gain_p at=20k
meas ac gain_n_20k find gain_n at=20k
echo "balance_err_pct = $&balance_err_pct"
echo "gain_p_20k = $&gain_p_20k"
echo "gain_n_20k = $&gain_n_20k"
.endc
.end
