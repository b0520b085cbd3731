outamp_dc: outamp gate DC after reset and after a DC step at its input
* ---------------------------------------------------------------------------
* outamp_dc.sp: return of outamp's gate DC after reset and a step
* ---------------------------------------------------------------------------
* outamp runs from the bias cell, which makes vcm, reset and its current
* from en (100 ns edges at 1 us), and carries the channel's loads: 2 pF and
* the wire on each side and the detector across both. Each input is driven through the VGA's 300 kOhm load
* from 1.4 V carrying 15 mV peak at 20 kHz, in antiphase; at 3 ms the DC of
* inp steps up by 20 mV.
*
* A gate's DC is its mean over one signal period, taken every 0.5 us. The
* bench prints, in ms, the time from reset falling until both gates' DC
* stay within 5 mV of their DC at 2.5 to 3 ms (gate_enable_ms), the time
* from the step until both stay within 5 mV of their DC at 5.5 to 6 ms
* (gate_step_ms), and the larger of the two (gate_settle_ms). It also
* prints each gate's DC against vcm at 2.5 to 3 ms (offset_p_mv,
* offset_n_mv, leakage and rectification together), the harmonics of the
* p gate at 2 to 3 ms against its fundamental (gate_distortion_dbc), and,
* from an operating point and .ac, the gain from the inputs to the outputs
* at 10 kHz against 20 kHz (gain_10k_err_pct).

.include ../cells/bias.spice
.include ../cells/outamp.spice
.include ../cells/detector.spice

vdd      vdd   0     {vdd}
* en rises at 1 us in the transient; the operating point for .ac has it high
ven      enx   0     dc {vdd} pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k
ibias    vdd   ibias 2u
xbias    vdd 0 ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias

* the bias outputs of other blocks end in those blocks' input diodes
XDtia  ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpwl  ib_pwl  ib_pwl  0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDerr  ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDvga  igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VGA outputs through their loads; the step rises in 1 us
vsigp    sigp  0     dc 1.4 ac 0.5 sin(1.4 15m 20k)
vstep    drvp  sigp  pwl(0 0 3m 0 3.001m 20m)
vsign    drvn  0     dc 1.4 ac -0.5 sin(1.4 -15m 20k)
rinp     drvp  inp   300k
rinn     drvn  inn   300k

X1       vdd 0 inp inn vcm igm_out reset outp outn outamp

* loads as in the channel
cop      outp  0     2p
con      outn  0     2p
Xdet     vdd 0 outp outn ib_det reset hold vset detector
vset     vset  0     75m

* wire loads as in the top cell
cw_vcm   vcm     0 50f
cw_reset reset   0 50f
cw_igm   igm_out 0 50f
cw_ibdet ib_det  0 50f
cw_inp   inp     0 20f
cw_inn   inn     0 20f
cw_outp  outp    0 20f
cw_outn  outn    0 20f

.control
set num_threads=1
save v(x1.gp) v(x1.gn) v(vcm) v(reset) v(vdd) v(outp) v(outn)
tran 0.5u 6m 0 0.2u
* every figure of the transient comes from a uniform 0.5 us grid
linearize v(x1.gp) v(x1.gn) v(vcm) v(reset) v(vdd) v(outp) v(outn)
* reset falls through half of vdd
let falling = v(reset) - 0.5 * v(vdd)
meas tran t_reset when falling=0 fall=1
meas tran vcm_dc avg v(vcm) from=2.5m to=3m
meas tran p_dc avg v(x1.gp) from=2.5m to=3m
meas tran n_dc avg v(x1.gn) from=2.5m to=3m

* harmonics over 20 periods before the step: the p gate, the gates'
* difference and the output
let gate = v(x1.gp) - p_dc
let difference = v(x1.gp) - v(x1.gn)
let output = v(outp) - v(outn)
foreach signal gate difference output
  let centred = {$signal} - mean({$signal})
  let cos1 = centred * cos(2 * pi * 20e3 * time)
  let sin1 = centred * sin(2 * pi * 20e3 * time)
  let cos2 = centred * cos(2 * pi * 40e3 * time)
  let sin2 = centred * sin(2 * pi * 40e3 * time)
  let cos3 = centred * cos(2 * pi * 60e3 * time)
  let sin3 = centred * sin(2 * pi * 60e3 * time)
  meas tran c1 integ cos1 from=2m to=3m
  meas tran s1 integ sin1 from=2m to=3m
  meas tran c2 integ cos2 from=2m to=3m
  meas tran s2 integ sin2 from=2m to=3m
  meas tran c3 integ cos3 from=2m to=3m
  meas tran s3 integ sin3 from=2m to=3m
  let {$signal}_peak = 2 * sqrt(c1^2 + s1^2) / 1e-3
  let {$signal}_hd2 = 20 * log10(sqrt(c2^2 + s2^2) / sqrt(c1^2 + s1^2))
  let {$signal}_hd3 = 20 * log10(sqrt(c3^2 + s3^2) / sqrt(c1^2 + s1^2))
  let {$signal}_thd = 20 * log10(sqrt(c2^2 + s2^2 + c3^2 + s3^2) / sqrt(c1^2 + s1^2))
end

* one-period means, 100 points each, stamped at their centre
let points = length(time)
let index = vector(points)
let span = 100
let sum_p = avg(v(x1.gp)) * (index + 1)
let sum_n = avg(v(x1.gn)) * (index + 1)
let mean_p = (sum_p[span, points - 1] - sum_p[0, points - 1 - span]) / span
let mean_n = (sum_n[span, points - 1] - sum_n[0, points - 1 - span]) / span
let centre = time[span, points - 1] - 25e-6
* After reset the gates must reach vcm, where the bias puts them; after the
* step they must come back to their DC before it. A gate that never gets
* there reads the whole window, 3 ms.
let after_reset = (centre gt t_reset) * (centre lt 3e-3 - 25e-6)
let after_step = centre gt 3e-3
let out_p_enable = (abs(mean_p - vcm_dc) gt 5e-3) * after_reset * centre
let out_n_enable = (abs(mean_n - vcm_dc) gt 5e-3) * after_reset * centre
let out_p_step = (abs(mean_p - p_dc) gt 5e-3) * after_step * centre
let out_n_step = (abs(mean_n - n_dc) gt 5e-3) * after_step * centre
let last_enable = vecmax(out_p_enable)
if vecmax(out_n_enable) > last_enable
  let last_enable = vecmax(out_n_enable)
end
let last_step = vecmax(out_p_step)
if vecmax(out_n_step) > last_step
  let last_step = vecmax(out_n_step)
end
* with no period outside the band, the gates settled at the edge itself
let gate_enable_ms = 0
if last_enable > t_reset
  let gate_enable_ms = 1e3 * (last_enable - t_reset)
end
let gate_step_ms = 0
if last_step > 3e-3
  let gate_step_ms = 1e3 * (last_step - 3e-3)
end
let gate_settle_ms = gate_enable_ms
if gate_step_ms > gate_settle_ms
  let gate_settle_ms = gate_step_ms
end
let t_reset_us = 1e6 * t_reset
let offset_p_mv = 1e3 * (p_dc - vcm_dc)
let offset_n_mv = 1e3 * (n_dc - vcm_dc)
let gate_peak_mv = 1e3 * gate_peak
wrdata outamp_dc_means.txt centre mean_p mean_n

echo "t_reset_us = $&t_reset_us"
echo "gate_enable_ms = $&gate_enable_ms"
echo "gate_step_ms = $&gate_step_ms"
echo "gate_settle_ms = $&gate_settle_ms"
echo "offset_p_mv = $&offset_p_mv"
echo "offset_n_mv = $&offset_n_mv"
echo "gate_peak_mv = $&gate_peak_mv"
echo "gate_hd2_dbc = $&gate_hd2"
echo "gate_hd3_dbc = $&gate_hd3"
echo "difference_thd_dbc = $&difference_thd"
echo "output_hd2_dbc = $&output_hd2"
echo "output_hd3_dbc = $&output_hd3"

* high-pass corner: gain at 10 kHz against 20 kHz, reset low
op
ac lin 21 5k 25k
let gain = mag(v(outp) - v(outn))
meas ac gain_10k find gain at=10k
meas ac gain_20k find gain at=20k
let gain_10k_err_pct = 100 * (1 - gain_10k / gain_20k)
echo "gain_20k = $&gain_20k"
echo "gain_10k_err_pct = $&gain_10k_err_pct"
.endc
.end
