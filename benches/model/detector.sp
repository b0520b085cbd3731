model_detector: held level of the detector against input amplitude and frequency
* ---------------------------------------------------------------------------
* detector.sp: detector transients at 10, 20 and 50 kHz
* ---------------------------------------------------------------------------
* The input comes through outamp's 66.7 kOhm load with the output's 2 pF, and
* its amplitude is read at the pin. Each run lasts thirty input-network time
* constants (Rd Cd, 120 us) past reset, so that the held mean has settled at
* ss_hot; the measurement takes the last ten
* cycles. An .ac of the input network gives its divider and corner.
.include header.spice
.include cells.spice
.include benches/model/references.spice

.param fsignal=20k amplitude=75m
ven      enx   0     pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k

* unused bias outputs into their blocks' diodes
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_pwl  ib_pwl  0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source: outamp's output level and load resistor
vsignal  signalx 0   dc {vdd-0.4} ac 1 sin({vdd-0.4} {amplitude} {fsignal})
rsignal  signalx in  66.7k
cload    in      0   2p
xdet     vdd 0 in ib_det reset hold vset detector

.control
set num_threads=1
* frequency, amplitude at the source, file
let runs = 5
compose fs values 20e3 20e3 20e3 10e3 50e3
compose as values 0.070 0.078 0.086 0.078 0.078
let k = 0
while k < runs
  let f = fs[k]
  let a = as[k]
  alterparam fsignal = $&f
  alterparam amplitude = $&a
  reset
  save v(in) v(hold)
  let step = 1/(300*f)
  let stop = 3.6e-3 + 20/f
  tran $&step $&stop 0 $&step
  let hold = v(hold)
  let input = v(in)
  set file = detector_{$&k}.txt
  wrdata $file input hold
  destroy all
  setplot const
  let k = k + 1
end

* input network, with en high so that reset has released sense
save v(vdd) v(in) v(xdet.sense)
op
let supply = v(vdd)
alter @ven[pulse] = [ $&supply $&supply 1u 100n 100n 1 2 ]
op
ac dec 10 1k 100k
let ratio = mag(v(xdet.sense) / v(in))
let phase = 180/pi*cph(v(xdet.sense) / v(in))
wrdata detector_ac.txt ratio phase
.endc
.end
