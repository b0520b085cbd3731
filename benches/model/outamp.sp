model_outamp: outamp gain, output share and transfer in operation
* ---------------------------------------------------------------------------
* outamp.sp: VGA and outamp transients at three gain settings
* ---------------------------------------------------------------------------
* outamp's gain is read from a transient that starts with reset, as in the
* channel; the VGA output takes about 1.5 ms to settle after enable, and
* under mismatch outamp's gates move into the third millisecond. The three
* settings stand for 400, 120 and 40 nA: ipwl and the TIA amplitude of each
* level.
.include header.spice
.include cells.spice
.include benches/model/references.spice

.param sink=1u amplitude=100m
ven   enx  0    pulse(0 {vdd} 1u 100n 100n 1 2)
ren   enx  en   1k
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_pwl  ib_pwl  0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input about vcm through the TIA's output resistance (estimate); the
* source follows vcm from ground, so that no signal current enters vcm
evcm  inz   0    vcm 0 1
vin   inx   inz  dc 0 sin(0 {amplitude} 20k)
rin   inx   inp  100

* ipwl sink, 1:1 mirror
isink vdd   sd   {sink}
XMsd  sd    sd   0    0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMso  ipwl  sd   0    0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

xvga  vdd   0    inp vcm ipwl igm_vga vga_outp vga_outn vga
xout  vdd   0    vga_outp vga_outn vcm igm_out reset outp outn outamp
cwp   vga_outp 0 20f
cwn   vga_outn 0 20f
cop   outp  0    2p
con   outn  0    2p
xsense outp outn sensep sensen 0 detector_input

.control
set num_threads=1
compose sinks values 0.7u 2.5u 6.5u
compose amplitudes values 0.1 0.033 0.01
let k = 0
while k < 3
  let value = sinks[k]
  let level = amplitudes[k]
  alterparam sink = $&value
  alterparam amplitude = $&level
  reset
  save v(vga_outp) v(vga_outn) v(outp) v(outn)
  tran 0.167u 3m 0 0.167u
  let vga = v(vga_outp) - v(vga_outn)
  let positive = v(outp)
  let output = v(outp) - v(outn)
  set file = outamp_{$&k}.txt
  wrdata $file vga positive output
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
