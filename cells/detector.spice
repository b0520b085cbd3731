* ---------------------------------------------------------------------------
* detector.spice: differential peak detector with droop, release and reset
* ---------------------------------------------------------------------------
* The detector reads outp - outn, as the frequency counter does, so the
* outputs' common mode (their DC follows vdd through outamp's loads) cancels.
* Cd moves each output's swing onto sensep and sensen, which Rd holds at vss;
* Cx between them halves the differential, so hold is the peak of
* sensep - sensen, half the output amplitude. Rd is a linear resistor because
* any DC step of the outputs must leave the sense nodes within a fraction of a
* millisecond; through a pseudo-resistor it stayed for seconds.
* A differential-difference opamp (sensep - sensen against hold - vss) drives
* an NMOS follower that charges CH at hold; a subthreshold sink discharges it,
* and a comparator against vset releases it fast while hold is well above
* vset. The loop is split into detector_bias, detector_opamp and
* detector_hold so that the stability bench can break it at hold's input.

* ---------------------------------------------------------------- input network
* Both sides match device for device; the common mode cancels to their match.
.subckt detector_input inp inn sensep sensen vss
* Cd, 10 pF a side
XCdp  inp   sensep sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
XCdn  inn   sensen sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* Cx, 5 pF: Cd / (Cd + 2 Cx + Cp) is 0.49 with Cp, the pair's gates and
* Rd's poly, near 0.4 pF
XCx   sensep sensen sky130_fd_pr__cap_mim_m3_1 w=47.2 l=47.2
* Rd, 8 MOhm: differential corner 0.95 kHz, common mode 2 kHz
XRdp  sensep vss  vss   sky130_fd_pr__res_high_po w=0.35 l=8615
XRdn  sensen vss  vss   sky130_fd_pr__res_high_po w=0.35 l=8615
.ends detector_input

* ---------------------------------------------------------------- droop units
* The droop current is 1/20 of pbias's diode and then 1/120 of nbias's, each
* ratio made of one unit device in series or in parallel, so that it holds
* over process and temperature. Single devices of other W and L (W 0.42 L 19
* against W 28 L 4) gave half of tt's droop at ss_hot.
.subckt detector_nseries2 d g s b
XM1   d    g    n1   b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1   g    s    b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends detector_nseries2

.subckt detector_pseries20 d g s b
XM1   d    g    n1   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1   g    n2   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   n2   g    n3   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   n3   g    n4   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   n4   g    n5   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   n5   g    n6   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7   n6   g    n7   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8   n7   g    n8   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9   n8   g    n9   b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10  n9   g    n10  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11  n10  g    n11  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12  n11  g    n12  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13  n12  g    n13  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14  n13  g    n14  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15  n14  g    n15  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16  n15  g    n16  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17  n16  g    n17  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18  n17  g    n18  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19  n18  g    n19  b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20  n19  g    s    b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends detector_pseries20

.subckt detector_nparallel15 d g s b
XM1   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11  d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12  d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13  d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14  d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15  d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_nparallel15

.subckt detector_nparallel6 d g s b
XM1   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   d    g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_nparallel6

.subckt detector_nseries8 d g s b
XM1    d    g    n1   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2    n1   g    n2   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3    n2   g    n3   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4    n3   g    n4   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5    n4   g    n5   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6    n5   g    n6   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7    n6   g    n7   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8    n7   g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_nseries8

* ---------------------------------------------------------------- bias
* 2 uA at ib; 1 uA sets the PMOS tail gate pbias, 50 nA the sink gate nbias
.subckt detector_bias vdd vss ib pbias nbias
* diode at the ib pin, L 2 for mirror accuracy
XMib   ib    ib    vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two XMib units in series: 1 uA
XMpn   pbias ib    vss vss detector_nseries2
* PMOS diode, 1 uA
XMpd   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twenty XMpd units in series: 50 nA
XMpc   nbias pbias vdd vdd detector_pseries20
* weak inversion diode, fifteen W 1 L 4 units
XMnd   nbias nbias vss vss detector_nparallel15
.ends detector_bias

* ---------------------------------------------------------------- opamp
* out rises with (inp - inn) - (fb - ref). At the charging instant pair A
* sits at +75 mV and pair B at -75 mV, so their identical odd transfer
* curves cancel whatever the steering. Each pair's body is its tail, so that
* supply ripple does not move the tails through body effect and couple into
* hold and the sense nodes through the gates.
.subckt detector_opamp vdd vss inp inn fb ref pbias out
* Each term of hold's offset, in mV per mV of threshold, at the steered
* balance (tt): pair devices 1.0, tails 1.2, mirror 3.2, since the steered
* pairs' gm is about a third of their balanced gm. The sizes below give
* 1.1 to 1.2 mV of hold sigma at tt and ss_cold, against 2.2 to 2.5 mV with
* a quarter of the areas (1.7 mV over 30 samples at tt, with erramp's 1.1 mV).
* tails, one size for both; 512 um2 for their match
XMta  taila pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMtb  tailb pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.6 ps=128.6
* pair A, 192 um2 a device for 0.42 mV of threshold sigma; short, since
* longer pairs of that area lose more at the peak
XM1   d1    inp   taila taila sky130_fd_pr__pfet_01v8 w=192 l=1 ad=55.68 as=55.68 pd=384.6 ps=384.6
XM2   out   inn   taila taila sky130_fd_pr__pfet_01v8 w=192 l=1 ad=55.68 as=55.68 pd=384.6 ps=384.6
* pair B, as pair A
XM5   d1    ref   tailb tailb sky130_fd_pr__pfet_01v8 w=192 l=1 ad=55.68 as=55.68 pd=384.6 ps=384.6
XM6   out   fb    tailb tailb sky130_fd_pr__pfet_01v8 w=192 l=1 ad=55.68 as=55.68 pd=384.6 ps=384.6
* lvt load: its Vgs near the follower's gate while charging; 2048 um2 for 0.12 mV
XM3   d1    d1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=128 l=16 ad=37.12 as=37.12 pd=256.6 ps=256.6
XM4   out   d1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=128 l=16 ad=37.12 as=37.12 pd=256.6 ps=256.6
.ends detector_opamp

* ---------------------------------------------------------------- release
* The pair's body is its tail, as in the opamp. A comparator sinks about
* 16 nA from CH while hold is above vset by the pair's built-in offset, 10
* to 12 mV over the corners: after an upward step CH follows the falling
* envelope at 1.6 mV/us instead of the droop's 35 mV/ms, and the integrator
* is not wound to the gain floor. A dead band of 30 mV or
* more would leave the integrator winding down while CH droops through it.
* While hold sits at vset the switch is off and adds at most 6 pA (ff_hot) to
* the droop sink's 410 pA.
* load stack of the comparator: six W 1 L 15 lvt devices, L 90 in all
.subckt detector_nstack d g s
XM1   d    g    n1   s  sky130_fd_pr__nfet_01v8_lvt w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   n1   g    n2   s  sky130_fd_pr__nfet_01v8_lvt w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   n2   g    n3   s  sky130_fd_pr__nfet_01v8_lvt w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   n3   g    n4   s  sky130_fd_pr__nfet_01v8_lvt w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   n4   g    n5   s  sky130_fd_pr__nfet_01v8_lvt w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   n5   g    s    s  sky130_fd_pr__nfet_01v8_lvt w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_nstack

.subckt detector_release vdd vss hold vset pbias nbias
* tail about 100 nA, two W 0.42 L 19 devices; 50 nA a side sets the loads' gm/ID
XMct1 ctail pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMct2 ctail pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pair is 4 to 5 in W, so in weak inversion the output trips where hold
* exceeds vset by n Ut ln(5/4): 11.7 mV at tt, 9.9 mV at ss_cold, 12.2 mV at
* ff_hot. 200 um2 and 250 um2 for 0.6 mV of pair offset, which with the
* erramp's gives 0.8 mV sigma of dead band (30 samples, tt);
* gm/ID 18 (pfet_01v8, tt, L 4, 0.001 uA/um)
XMca  cout  vset  ctail ctail sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcb  cdiode hold ctail ctail sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Each load is a stack of six W 1 L 15 devices (L 90), lvt for the headroom
* under the pair, in moderate inversion so that its Vt error reaches the
* input scaled down by its gm/ID over the pair's
XMcd  cdiode cdiode vss detector_nstack
XMco  cout   cdiode vss detector_nstack
* The first stage's low level is soft (near 80 mV at hold = vset) and would
* leave the switch leaking at 105 C, so a gain stage and an inverter drive
* the switch gate to the rails.
* second stage, off while cout is low; its load about 50 nA
XMs2  cinv  cout  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl2  cinv  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inverter, minimum W
XMi3P ron   cinv  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3N ron   cinv  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* release switch, L 1 for low leakage
XMrs  hold  ron   rel  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* release current, 15 to 17 nA: six of XMnd's fifteen units
XMrl  rel   nbias vss  vss detector_nparallel6
.ends detector_release

* ---------------------------------------------------------------- hold
* follower, hold capacitor, droop sink, release and reset
.subckt detector_hold vdd vss gate hold vset pbias nbias reset
* follower: Vgs at its 10 nA charging current close to the load diode's
XMf   vdd   gate  hold vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* CH, 9.8 pF
XCh   hold  vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* droop sink, eight units in series: 1/120 of XMnd, 0.41 nA. With the gates
* of the differential opamp and of erramp's larger pair on hold, a droop of
* fifteen units let hold lag the falling envelope after an upward step, and
* the loop undershot by 54 to 68 % of the step at ss_cold.
XMd   hold  nbias vss  vss detector_nseries8
* reset switch, L 1 for low leakage
XMr   hold  reset  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the follower off during reset, so hold cannot charge at release
XMgr  gate  reset  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrel  vdd   vss   hold vset pbias nbias detector_release
.ends detector_hold

* ---------------------------------------------------------------- detector
.subckt detector vdd vss inp inn ib reset hold vset
Xinput inp inn sensep sensen vss detector_input
* each Cd charges to its output's running level during reset
XMsrp sensep reset vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsrn sensen reset vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbias vdd vss ib pbias nbias detector_bias
Xop   vdd vss sensep sensen hold vss pbias gate detector_opamp
Xhold vdd vss gate hold vset pbias nbias reset detector_hold
.ends detector
