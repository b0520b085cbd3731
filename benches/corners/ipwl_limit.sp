ipwl_limit: ipwl of the VGA's limit with ictrl past full scale
* ---------------------------------------------------------------------------
* ipwl_limit.sp: pwl_exp and vga, ictrl swept past full scale
* ---------------------------------------------------------------------------
* ictrl comes from a current source with 10 MOhm across it (erramp
* estimate), as in benches/vga_law.sp, and is swept from 0 to 45 uA: at ss_hot
* ipwl reaches its limit only near 22 uA of ictrl, and the reader needs the
* last third of the sweep flat. The
* bias block supplies vcm and the bias currents as in the channel, so the
* limit follows the constant-gm current; outamp loads the VGA. ictrl and ipwl
* are metered at the pins of pwl_exp, ictrl positive out of pwl_exp and
* ipwl positive out of the VGA.

.include ../../cells/bias.spice
.include ../../cells/pwl_exp.spice
.include ../../cells/vga.spice
.include ../../cells/outamp.spice

vdd      vdd   0     {vdd}
ven      en    0     {vdd}
ibias    vdd   ibias 2u
rbias    vdd   ibias 10meg
Xbias    vdd   0     ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias

* unused bias outputs into their blocks' diodes
XD1 ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control current
ictl     ictrl 0     0
rctl     ictrl 0     10meg
vmictrl  ictrl_pin ictrl 0
X1       vdd   0     ictrl_pin ib_pwl ipwl pwl_exp
vmipwl   ipwl_vga ipwl 0

* input at vcm through the TIA's output resistance (estimate)
rin      inp   vcm   100
X2       vdd   0     inp vcm ipwl_vga igm_vga vga_outp vga_outn vga
X3       vdd   0     vga_outp vga_outn vcm igm_out reset outp outn outamp

* loads and wire
cop      outp  0     2p
con      outn  0     2p
cwp      vga_outp 0  20f
cwn      vga_outn 0  20f

.control
set num_threads=1
save i(vmictrl) i(vmipwl)
dc ictl 0 45u 0.25u
let ictrl = i(vmictrl)
let ipwl = i(vmipwl)
wrdata ipwl_limit.txt ictrl ipwl
.endc
.end
