* ---------------------------------------------------------------------------
* erramp.spice: amplitude error integrator, V-to-I output and clamp
* ---------------------------------------------------------------------------
* A PMOS symmetric OTA, its pair in weak inversion, integrates vset - hold
* on CL: gm_e about 0.7 uS on CL = 50 pF at tt, an integrator constant
* gm_e/CL of about 1.4e4 per second, DC gain about 1350 (model block runs). hold above vset lowers V(CL).
* The tail is ib/32 through unit stacks, so gm_e goes as ib / (n Ut), as the
* law's full scale goes as ib: the loop's crossover at 40 nA then moves only
* with Ut and the resistor and capacitor corners. A single W 0.42 L 8.5 tail
* took ib/57 at ss_hot and ib/21 at ss_cold, and at ss_hot the crossover fell
* to 0.6 of tt's (doc/notes/loop_ss_hot.md).
* V(CL) drives XMr with R1 = 24 kOhm in its source, so ictrl = (V(CL) - Vgs)/R1;
* XMc, its gate at the fixed bias vcas, passes that current to the ictrl
* pin. ib is 1.25 times the constant-gm current, as pwl_exp's is, so the
* clamp and the law's full scale move together over the corners, and at
* ss_hot the loop needs 19.9 uA at 40 nA. With R1 at 30 kOhm V(CL) reached
* only 24.3 uA there before the OTA's output ran out of swing (1.48 V at
* 1.71 V), below the clamp; at 24 kOhm V(CL) at 40 nA is 0.89 to 1.13 V over
* the corners and 0.67 to 0.78 V at 400 nA, inside the range where the DC
* gain exceeds 300.
* reset pulls CL to vss while the channel is disabled and settling. A clamp
* bounds V(CL) just above the control current that the loop needs.

* ---------------------------------------------------------------- mirror stacks
* Each mirror device is a stack of twelve W 2 L 15 devices (W/L 1/90, 360 um2)
* in moderate inversion (Vgs 0.72 V at 34 nA, tt). A mirror's Vt error
* reaches the input scaled by its gm/ID over the pair's, 0.62 mV per mV for
* the NMOS stacks and 0.36 for the PMOS ones at tt; in weak inversion it
* passed in full.
.subckt erramp_nstack d g s
XM1   d    g    n1   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1   g    n2   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   n2   g    n3   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   n3   g    n4   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   n4   g    n5   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   n5   g    n6   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7   n6   g    n7   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8   n7   g    n8   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9   n8   g    n9   s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10  n9   g    n10  s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11  n10  g    n11  s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12  n11  g    s    s  sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends erramp_nstack

.subckt erramp_pstack d g s
XM1   d    g    n1   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1   g    n2   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   n2   g    n3   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   n3   g    n4   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   n4   g    n5   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   n5   g    n6   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7   n6   g    n7   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8   n7   g    n8   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9   n8   g    n9   s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10  n9   g    n10  s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11  n10  g    n11  s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12  n11  g    s    s  sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends erramp_pstack

* four XMib units and seven XMbp units in series, for ratios that hold
.subckt erramp_nseries4 d g s b
XM1   d    g    n1   b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1   g    n2   b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   n2   g    n3   b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   n3   g    s    b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends erramp_nseries4

.subckt erramp_pseries7 d g s b
XM1   d    g    n1   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1   g    n2   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   n2   g    n3   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   n3   g    n4   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   n4   g    n5   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   n5   g    n6   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7   n6   g    s    b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends erramp_pseries7

* ---------------------------------------------------------------- integrator
.subckt erramp vdd vss vset hold ib reset ictrl

* bias
* diode at the ib pin, L 2 for mirror accuracy
XMib  ib    ib    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* quarter of the diode, ib/4
XMbn  pb    ib    vss  vss erramp_nseries4
* PMOS diode, ib/4
XMbp  pb    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ib/4 into the cascode bias stack
XMcp  vcas  pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* upper diode of the stack, lvt to keep vcas near 1 V
XMk1  vcas  vcas  vk   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower diode
XMk2  vk    vk    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, about ib/32: 77 nA at tt, 118 nA at ss_hot
XMt   tail  pb    vdd  vdd erramp_pseries7

* transconductor
* body on the tail: with it at vdd, body effect put about a fifth of the supply
* ripple on the tail and, through Cgs, onto hold
* weak inversion; 512 um2 for 0.37 mV pair offset
XM1   da    vset  tail tail sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matched to XM1
XM2   db    hold  tail tail sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
* vset side diode
XM3   da    da    vss  erramp_nstack
* hold side diode
XM4   db    db    vss  erramp_nstack
* pull-down copy of XM3; the long stack sets the DC gain
XM5   cl    da    vss  erramp_nstack
* copy of XM4 to the PMOS mirror
XM6   dc    db    vss  erramp_nstack
* PMOS diode
XM7   dc    dc    vdd  erramp_pstack
* pull-up copy of XM7
XM8   cl    dc    vdd  erramp_pstack
* CL, 50 pF
XCl   cl    vss   sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* reset switch, L 1 for low leakage
XMen  cl    reset  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* V-to-I and current follower
* wide for a small Vds at 10 uA; regular Vt keeps low ictrl above V(CL) 0.3 V;
* Vgs 0.61 V at 10 uA (nfet_01v8, tt, L 0.5, 0.5 uA/um)
XMr   dr    cl    rs   vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R1, 24 kOhm: the clamp stays inside V(CL)'s swing at ss_hot
XR1   rs    vss   vss  sky130_fd_pr__res_high_po w=1 l=72.9
* cascode, lvt and wide for a small Vds
XMc   ictrl vcas  dr   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- CL clamp
* A replica of XMr, XMc and R1 at 1/14 of the current carries ictrl/14
* whenever CL is up, so it follows the corner as XMr does. Its copy is
* compared at qc with ib/2 from the ib diode: below 11.9 uA (ss_cold) to
* 25.5 uA (ss_hot) of ictrl, about 6.3 ib, the reference holds qc near vss
* and the clamp is off; above, XMqn takes the excess and XMqk returns it as a
* sink on CL, which then stops within about 0.02 V. The loop needs at most
* 0.61 (ss_cold) to 0.78 (ss_hot) of the clamp's ictrl, at 40 nA and 10 kHz
* (make erramp-range). With no input CL stops at 1.07 to 1.31 V instead of
* the OTA's rail, so the gain unwinds quickly.
* replica of XMr, W 20/14
XMq   qr    cl    qs   vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.5 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
* replica of XMc, so that XMq sees XMr's drain voltage
XMqc  qp    vcas  qr   vss sky130_fd_pr__nfet_01v8_lvt w=1.43 l=0.5 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
* replica of R1, fourteen units of it in series
XRq1  qs    qs1   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq2  qs1   qs2   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq3  qs2   qs3   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq4  qs3   qs4   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq5  qs4   qs5   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq6  qs5   qs6   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq7  qs6   qs7   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq8  qs7   qs8   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq9  qs8   qs9   vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq10 qs9   qs10  vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq11 qs10  qs11  vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq12 qs11  qs12  vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq13 qs12  qs13  vss  sky130_fd_pr__res_high_po w=1 l=72.9
XRq14 qs13  vss   vss  sky130_fd_pr__res_high_po w=1 l=72.9
* copy of the replica current, lvt for headroom under XMqc at 1.71 V
XMqp  qp    qp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm  qc    qp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference, ib/2: two XMib units in series, in the diode's model bin
XMqr1 qc    ib    qm   vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqr2 qm    ib    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* excess above the reference, off while the reference holds qc near vss;
* W/L 0.18, so that at the 0.1 V that qc keeps below the clamp, XMqk leaks
* only tens of picoamperes at 105 C
XMqn  qc    qc    vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=6 ad=0.319 as=0.319 pd=2.78 ps=2.78
* sink on CL, 1:1
XMqk  cl    qc    vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=6 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends erramp
