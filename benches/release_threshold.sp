release_threshold: release threshold of the detector against the error amplifier
* ---------------------------------------------------------------------------
* release_threshold.sp: dead band between regulation and release, DC sweep
* ---------------------------------------------------------------------------
* The detector's release and the error amplifier both compare hold with vset
* (75 mV). hold is swept; threshold_mv is hold - vset where the release sinks
* half its current, regulation_mv is hold - vset where the error amplifier's
* output crosses 0.6 V (its balance, within 0.5 mV), and dead_band_mv is their
* difference, which offsets of both move. leak_pa is the release current with
* hold 3 mV above vset, release_na with hold 35 mV above.

.include ../cells/detector.spice
.include ../cells/erramp.spice

vdd    vdd   0    {vdd}
idet   vdd   ibd  2u
ierr   vdd   ibe  2u
vset   vset  0    75m
vhold  hold  0    75m
vrst   reset 0    0
* ictrl into a diode level as pwl_exp's, 0.6 V below vdd
victrl ictrl 0    {vdd - 0.6}

Xbias  vdd 0 ibd pbias nbias detector_bias
Xrel   vdd 0 hold vset pbias nbias detector_release
Xerr   vdd 0 vset hold ibe reset ictrl erramp

.control
set num_threads=1
save v(hold) v(xerr.cl) v(xrel.cout) @m.xrel.xmrl.xm1.msky130_fd_pr__nfet_01v8[id]
* 0.5 mV steps: nearly every point needs gmin stepping, and the
* crossings are interpolated, within 0.16 mV of a 0.2 mV sweep at four corners
dc vhold 0.065 0.11 0.0005
* XMrl is six units in parallel
let irel = 6 * @m.xrel.xmrl.xm1.msky130_fd_pr__nfet_01v8[id]
let hold_mv = 1000 * (v(hold) - 0.075)
let half = 0.5 * vecmax(irel)
meas dc m_threshold find hold_mv when irel=half rise=1
meas dc m_regulation find hold_mv when v(xerr.cl)=0.6 fall=1
meas dc m_leak find irel at=0.078
meas dc m_full find irel at=0.11
let dead_band = m_threshold - m_regulation
let leak_pa = m_leak * 1e12
let release_na = m_full * 1e9
echo "threshold_mv = $&m_threshold"
echo "regulation_mv = $&m_regulation"
echo "dead_band_mv = $&dead_band"
echo "leak_pa = $&leak_pa"
echo "release_na = $&release_na"
.endc
.end
