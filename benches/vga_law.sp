vga_law: VGA gain in dB against ictrl through pwl_exp, straight-line fit
* ---------------------------------------------------------------------------
* vga_law.sp: gain control law of pwl_exp and vga together
* ---------------------------------------------------------------------------
* ictrl (current source with 10 MOhm across it, erramp estimate) is stepped
* in 41 points from 0 to the law's full scale, five times pwl_exp's bias
* current (10 uA at 2 uA), which follows the constant-gm current as the
* tails and the clamp do; at each an .ac at 20 kHz gives the
* differential gain (outp - outn)/(inp - inn) in dB. The bias block supplies
* vcm and the bias currents as in the channel, so the constant-gm tracking is
* part of the law, and outamp loads the VGA. Prints fit_err_db (largest
* deviation from the least-squares line) and span_db (the line's rise).

.include ../cells/bias.spice
.include ../cells/pwl_exp.spice
.include ../cells/vga.spice
.include ../cells/outamp.spice

vdd   vdd  0    {vdd}
ibias vdd  ibias 2u
rbias vdd  ibias 10meg
ven   en   0    {vdd}
Xbias vdd  0    ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias

* input about vcm through the TIA's output resistance (estimate)
vin   inp  inx  dc 0 ac 1
rin   inx  vcm  100
ictl  ictrl 0   0
rctl  ictrl 0   10meg
vibp  ib_pwl ib_pwlm 0
X1    vdd  0    ictrl ib_pwlm ipwl pwl_exp
vipwl ipwlv ipwl 0
X2    vdd  0    inp vcm ipwlv igm_vga vga_outp vga_outn vga
X3    vdd  0    vga_outp vga_outn vcm igm_out reset outp outn outamp

* unused bias outputs into their blocks' diodes
XD1 ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads and wire
cop   outp 0    2p
con   outn 0    2p
cwp   vga_outp 0 20f
cwn   vga_outn 0 20f

.control
set num_threads=1
let npt = 41
op
let full = 5*i(vibp)
let fullu = 1e6*full
set fullstr = "$&full"
set fullustr = "$&fullu"
setplot const
let xs = $fullstr*vector(npt)/(npt-1)
let gs = vector(npt)
let ips = vector(npt)
let k = 0
while k < npt
  let ic = xs[k]
  alter ictl dc = $&ic
  op
  let ipk = i(vipwl)
  set ipstr = "$&ipk"
  ac lin 1 20k 20k
  let gk = real(vdb(vga_outp,vga_outn)-vdb(inp,vcm))
  set gstr = "$&gk"
  setplot const
  let gs[k] = $gstr
  let ips[k] = $ipstr
  let k = k + 1
end
let x = xs
let y = gs
let mx = mean(x)
let my = mean(y)
let slope = mean((x-mx)*(y-my))/mean((x-mx)*(x-mx))
let fit_err_db = vecmax(abs(y-my-slope*(x-mx)))
let span_db = slope*(vecmax(x)-vecmin(x))
echo "fit_err_db = $&fit_err_db"
echo "span_db = $&span_db"
echo "full_scale_ua = $fullustr"
let ips_ua = ips*1e6
print xs ips_ua y
.endc
.end
