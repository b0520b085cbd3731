model_detector: held level of the detector against input amplitude and frequency
* ---------------------------------------------------------------------------
* detector.sp: detector transients at 10, 20 and 50 kHz
* ---------------------------------------------------------------------------
* Each input comes through outamp's 66.7 kOhm load with the output's 2 pF,
* driven in antiphase, and the differential amplitude is read at the pins.
* Each run lasts twenty input-network time constants (about 170 us) past
* reset, so that the held mean has settled at
* ss_hot; the measurement takes the last ten
* cycles. An .ac of the input network gives its divider and corner.
.include header.spice
.include cells.spice
.include benches/model/references.spice

.param fsignal=20k amplitude=150m
ven      enx   0     pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k

* unused bias outputs into their blocks' diodes
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_pwl  ib_pwl  0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_vga igm_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sources: outamp's output level and load resistors
vsigp    sigpx   0   dc {vdd-0.4} ac 0.5 sin({vdd-0.4} {amplitude/2} {fsignal})
vsign    signx   0   dc {vdd-0.4} ac 0.5 180 sin({vdd-0.4} {-amplitude/2} {fsignal})
rsigp    sigpx   inp 66.7k
rsign    signx   inn 66.7k
cloadp   inp     0   2p
cloadn   inn     0   2p
xdet     vdd 0 inp inn ib_det reset hold vset detector

.control
set num_threads=1
* frequency, amplitude at the source, file
let runs = 5
compose fs values 20e3 20e3 20e3 10e3 50e3
compose as values 0.140 0.156 0.172 0.156 0.156
let k = 0
while k < runs
  let f = fs[k]
  let a = as[k]
  alterparam fsignal = $&f
  alterparam amplitude = $&a
  reset
  save v(inp) v(inn) v(hold)
  let step = 1/(300*f)
  let stop = 3.6e-3 + 20/f
  tran $&step $&stop 0 $&step
  let hold = v(hold)
  let input = v(inp) - v(inn)
  set file = detector_{$&k}.txt
  wrdata $file input hold
  destroy all
  setplot const
  let k = k + 1
end

* input networks, with en high so that reset has released the sense nodes
save v(vdd) v(inp) v(inn) v(xdet.sensep) v(xdet.sensen)
op
let supply = v(vdd)
alter @ven[pulse] = [ $&supply $&supply 1u 100n 100n 1 2 ]
op
ac dec 10 1k 100k
let ratio = mag((v(xdet.sensep) - v(xdet.sensen)) / (v(inp) - v(inn)))
let phase = 180/pi*cph((v(xdet.sensep) - v(xdet.sensen)) / (v(inp) - v(inn)))
wrdata detector_ac.txt ratio phase
.endc
.end
