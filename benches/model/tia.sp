model_tia: TIA transimpedance and output noise with the resonator
* ---------------------------------------------------------------------------
* tia.sp: transimpedance by current injection, and .noise
* ---------------------------------------------------------------------------
* The resonator hangs on the input with its drive at 0 V through 1 kOhm, so
* its C0 and motional branch load the TIA as in the channel, and the test
* current enters the input node beside it. The VGA, at 4 uA of ipwl, loads
* the output. .noise gives the output noise with every device and resistor
* of the TIA, the resonator and the source; the noise is an estimate.
.include header.spice
.include cells.spice
.include benches/model/references.spice
.include benches/resonator.spice

.param fdrive=20k
ven   en   0    {vdd}
XD1 ib_pwl  ib_pwl  0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib_err  ib_err  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 igm_out igm_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resonator, drive at 0 V
vdrive drivex 0   0
rdrive drivex drive 1k
xsensor drive iin resonator
iinject 0   iin   dc 0 ac 1

xtia  vdd   0    iin vcm ib_tia tia_out tia
cwt   tia_out 0  20f

* VGA load at 4 uA of ipwl
isink vdd   sd   4u
XMsd  sd    sd   0    0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMso  ipwl  sd   0    0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvga  vdd   0    tia_out vcm ipwl igm_vga vga_outp vga_outn vga
rvp   vga_outp 0 1g
rvn   vga_outn 0 1g

.control
set num_threads=1
op
ac dec 20 100 10meg
let zmag = mag(v(tia_out))
let zphase = 180/pi*cph(v(tia_out))
wrdata tia_ac.txt zmag zphase
noise v(tia_out) iinject dec 20 100 10meg
setplot noise1
let output = onoise_spectrum
wrdata tia_noise.txt output
.endc
.end
