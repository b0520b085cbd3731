* ---------------------------------------------------------------------------
* vga.spice: Gilbert-quad variable gain amplifier, gain linear in ipwl
* ---------------------------------------------------------------------------
* Pair A carries its full tail; ipwl enters pair B's common source, so the
* gain is (gm_A - gm_B) * R_L. Pair B then draws ipwl less from the loads, so
* NMOS half copies of ipwl sink it back from the outputs; the loads carry the
* same DC at every ipwl. PMOS bleeds carry most of that DC beside R_L.
* ipwl is limited to 0.87 of pair B's tail, tracking igm_vga.
* Ratioed devices share one model bin (W and L on the same side of the kit's
* bin edges), otherwise the ratio is off by up to 30 %.
* The input is single ended, so the pair sources follow half of it. The tails
* sit near 0.2 V, where their gds rises steeply, and sb sits above sa by an
* amount that grows with ipwl; the two tails' signal currents then differ and
* reach the loads as a second harmonic, large at 400 nA where the gain is the
* small difference of two nearly equal pairs. Wide, long tails in weak
* inversion and the long lvt quad (25 mV less Vgs than L 4) hold it down.
* A difference between the two pairs' offsets gives a second harmonic scaled
* by Itail / ipwl (about 15 at 400 nA), hence the large quad devices.
* The tails' signal current is common mode at the outputs, as large as the
* differential output at 400 nA, and load mismatch turns its distortion
* into a second harmonic. Cs couples the output common mode onto the bleed
* gates, which take that current (about 28 dB less common mode at 20 kHz);
* their DC still comes from pbb through Rcm.

.subckt vga vdd vss inp inn ipwl ib outp outn

* bias input, 2 uA
* ib diode, unit of the tail ratio; W/L and L as tails
XMnb   ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=64 l=9 ad=18.56 as=18.56 pd=128.6 ps=128.6

* tails, 12.5 uA each (matched pair, common centroid)
* 6.25 x ib; W/L 44 for weak inversion, L 9: gds/Id 0.1 /V at 0.2 V
XMta   sa   ib   vss  vss sky130_fd_pr__nfet_01v8 w=400 l=9 ad=116 as=116 pd=800.6 ps=800.6
* matched to XMta
XMtb   sb   ib   vss  vss sky130_fd_pr__nfet_01v8 w=400 l=9 ad=116 as=116 pd=800.6 ps=800.6

* quad
* Vgs - Vth 0.30 V (tt), 0.20 (ss_cold) for HD3; 210 um2 for offset
XM1    outp inp  sa   vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=20 ad=3.045 as=3.045 pd=21.58 ps=21.58
* matched to XM1
XM2    outn inn  sa   vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=20 ad=3.045 as=3.045 pd=21.58 ps=21.58
* matched to XM1
XM3    outp inn  sb   vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=20 ad=3.045 as=3.045 pd=21.58 ps=21.58
* matched to XM1
XM4    outn inp  sb   vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=20 ad=3.045 as=3.045 pd=21.58 ps=21.58

* loads
* about 300 kOhm, sets the gain
XRlp   vdd  outp vss  sky130_fd_pr__res_high_po w=0.35 l=320
* matched to XRlp
XRln   vdd  outn vss  sky130_fd_pr__res_high_po w=0.35 l=320

* bleed sources
* 2 uA leg for the bleed and common-gate bias
XMnbb  pbb  ib   vss  vss sky130_fd_pr__nfet_01v8 w=64 l=9 ad=18.56 as=18.56 pd=128.6 ps=128.6
* bleed bias diode
XMpbb  pbb  pbb  vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 5.9 x 2 uA; R_L keeps about 1.3 uA, 0.4 V drop
XMbp   outp pcm  vdd  vdd sky130_fd_pr__pfet_01v8 w=47.4 l=3 ad=13.746 as=13.746 pd=95.38 ps=95.38
* matched to XMbp
XMbn   outn pcm  vdd  vdd sky130_fd_pr__pfet_01v8 w=47.4 l=3 ad=13.746 as=13.746 pd=95.38 ps=95.38

* output common-mode feedback
* 2 pF, three times the bleed gates; output pole near 300 kHz
Xcsp   outp pcm  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF, matched to Xcsp
Xcsn   outn pcm  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* about 1.9 MOhm: high-pass corner near 15 kHz with the 5.5 pF at pcm
XRcm   pbb  pcm  vss  sky130_fd_pr__res_high_po w=0.35 l=2000

* gain control input
* Beyond pair B's tail the injection saturates while the half copies keep
* sinking ipwl/2, and the outputs collapse. Each ipwl branch therefore sits
* on its own top device, five units of a replica diode that carries
* 1.08 igm_vga. Below the limit the top devices are in triode and drop alike;
* at the limit each saturates, so the injection and the sink copy stop at
* 0.87 to 0.88 of pair B's tail at every corner, whatever the pin demands.
* Its sigma over 30 mismatch samples is 0.4 to 0.6 %, so 3 sigma stays
* below 0.9 of the tail.
* replica sink, 1.08 igm_vga, trimmed so that five units carry 0.87 of
* pair B's tail (6.2 igm_vga) at typical
XMnl   limit ib   vss  vss sky130_fd_pr__nfet_01v8 w=69.4 l=9 ad=20.126 as=20.126 pd=139.38 ps=139.38
* replica unit, 2.2 uA: W/L 2, as W 8 at 0.27 uA/um, gm/ID 10.2 (pfet_01v8,
* tt, L 4); drawn at W 16 L 8 for 0.5 mV of threshold sigma
XMpl   rtop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica cascode, gate on the bleed bias as XMpg: the replica's drain then
* sits near the top devices' drains at the limit, so their channel-length
* modulation cancels; W/L of XMpg scaled to the replica current
XMpx   limit pbb  rtop vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* top of the ipwl diode, unit 1 of 5, matched to XMpl
XMld1  dtop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 2 of 5, as XMld1
XMld2  dtop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 3 of 5, as XMld1
XMld3  dtop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 4 of 5, as XMld1
XMld4  dtop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 5 of 5, as XMld1
XMld5  dtop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top of the injection copy, unit 1 of 5, matched to XMpl
XMlc1  ctop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 2 of 5, as XMlc1
XMlc2  ctop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 3 of 5, as XMlc1
XMlc3  ctop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 4 of 5, as XMlc1
XMlc4  ctop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 5 of 5, as XMlc1
XMlc5  ctop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top of the sink copy, unit 1 of 5, matched to XMpl
XMln1  ntop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 2 of 5, as XMln1
XMln2  ntop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 3 of 5, as XMln1
XMln3  ntop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 4 of 5, as XMln1
XMln4  ntop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit 5 of 5, as XMln1
XMln5  ntop limit vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ipwl diode; lvt keeps the pin at vdd - 0.5 to 1.1 V with the top device
XMpd   ipwl ipwl dtop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy for pair B
XMpc   cgs  ipwl ctop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* common gate, wide for low Vsg; its gate shares the standard-Vt bleed bias,
* which sits about 0.4 V below the lvt copy's gate, so Mpc stays saturated
XMpg   sb   pbb  cgs  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output DC compensation
* copy for the output sinks
XMpn   nsk  ipwl ntop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink diode half; L 6 for ratio against 1.4 V drain
XMnn1  nsk  nsk  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second half of the sink diode
XMnn2  nsk  nsk  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ipwl / 2
XMhp   outp nsk  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XMhp
XMhn   outn nsk  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vga
