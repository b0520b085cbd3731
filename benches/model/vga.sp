model_vga: VGA gain against ipwl, its response and its DC transfer
* ---------------------------------------------------------------------------
* vga.sp: small-signal gain and large-signal transfer of the VGA
* ---------------------------------------------------------------------------
* ipwl is sunk from the pin by an NMOS mirror, so that past the VGA's ipwl
* limit the sink leaves saturation as pwl_exp's outputs do, and a 0 V meter
* reads the current that flows. outamp loads the VGA, and each output carries
* 2 pF, and both carry the detector's input network, as in the channel.
.include header.spice
.include cells.spice
.include benches/model/references.spice

ven   en   0    {vdd}
XD1 ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_pwl  ib_pwl  0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input about vcm through the TIA's output resistance (estimate); the
* source follows vcm from ground, so that no signal current enters vcm
evcm  inz   0    vcm 0 1
vin   inx   inz  dc 0 ac 1
rin   inx   inp  100

* ipwl sink, 1:1 mirror
isink vdd   sd   0
XMsd  sd    sd   0    0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMso  sink  sd   0    0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeas ipwl  sink 0

xvga  vdd   0    inp vcm ipwl igm_vga vga_outp vga_outn vga
xout  vdd   0    vga_outp vga_outn vcm igm_out reset outp outn outamp
cwp   vga_outp 0 20f
cwn   vga_outn 0 20f
cop   outp  0    2p
con   outn  0    2p
xsense outp outn sensep sensen 0 detector_input

.control
set num_threads=1

* gains at 10, 20 and 50 kHz, ipwl 0.1 uA up to the VGA's limit, a line
* each in vga_gain.txt: a note that ngspice prints cannot cut a line there
echo "* ipwl, then the gain at 10, 20 and 50 kHz" > vga_gain.txt
compose sinks values 0.1u 0.25u 0.5u 0.75u 1u 1.5u 2u 2.5u 3u 3.5u 4u 4.5u 5u 5.5u 6u 6.5u 7u 7.5u 8u 8.5u 9u 9.5u 10u 10.5u 11u 11.5u 12u 13u 14u 15u 16u 17u 18u 19u 20u
let count = length(sinks)
let k = 0
while k < count
  let value = sinks[k]
  alter isink dc = $&value
  op
  let ipwl = i(vmeas)
  set point = "$&ipwl"
  ac lin 9 10k 50k
  let vga = mag((v(vga_outp) - v(vga_outn)) / (v(inp) - v(vcm)))
  let vga10 = vga[0]
  let vga20 = vga[2]
  let vga50 = vga[8]
  echo "gain $point $&vga10 $&vga20 $&vga50" >> vga_gain.txt
  destroy all
  setplot const
  let k = k + 1
end

* frequency response at 4 uA, for the noise bandwidth
alter isink dc = 4u
op
ac dec 10 1k 10meg
let response = mag((v(vga_outp) - v(vga_outn)) / (v(inp) - v(vcm)))
wrdata vga_wide.txt response
destroy all
setplot const

* large-signal transfer at five ipwl values
compose levels values 0.5u 2u 4u 6u 8u
let k = 0
while k < 5
  let value = levels[k]
  alter isink dc = $&value
  dc vin -0.15 0.15 0.005
  let vdiff = v(vga_outp) - v(vga_outn)
  let ipwl = i(vmeas)
  set file = vga_dc_{$&k}.txt
  wrdata $file vdiff ipwl
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
