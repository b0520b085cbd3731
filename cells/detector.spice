* ---------------------------------------------------------------------------
* detector.spice: ground-referenced peak detector with droop, release and reset
* ---------------------------------------------------------------------------
* Cd moves the output swing onto node sense, which Rd holds at vss, so sense
* swings about vss and its peak is the half amplitude. Rd is a linear
* resistor because any DC step of outp (its level moves a few mV with the
* amplitude) must leave sense within a fraction of a millisecond; through a
* pseudo-resistor it stayed for seconds and shifted the regulated amplitude.
* A PMOS-input opamp drives an NMOS follower that charges CH at hold; a
* subthreshold sink discharges it, and a comparator against vset releases it
* fast while hold is well above vset. The loop is split into detector_bias,
* detector_opamp and detector_hold so that the stability bench can break it
* at the opamp's inverting input.

* ---------------------------------------------------------------- input network
* The top cell puts a second copy on outn, so both outputs carry one load.
.subckt detector_input in sense vss
* Cd, 15 pF: the poly of Rd puts about 0.15 pF at sense, a 1 % loss
XCd   in    sense sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
* Rd, 8 MOhm: corner 1.3 kHz, 0.2 % loss at 20 kHz, 0.9 % at 10 kHz
XRd   sense vss   vss   sky130_fd_pr__res_high_po w=0.35 l=8615
.ends detector_input

* ---------------------------------------------------------------- droop units
* The droop current is 1/20 of pbias's diode and then 1/225 of nbias's, each
* ratio made of one unit device in series or in parallel, so that it holds
* over process and temperature: 0.20 to 0.25 nA over the four corners. Single
* devices of other W and L (W 0.42 L 19 against W 28 L 4) gave 0.12 nA at
* ss_hot and 0.32 nA at ss_cold, tau_h 6.5 ms at ss_hot.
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

.subckt detector_nseries15 d g s b
XM1   d    g    n1   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   n1   g    n2   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   n2   g    n3   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   n3   g    n4   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   n4   g    n5   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   n5   g    n6   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7   n6   g    n7   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   n7   g    n8   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9   n8   g    n9   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  n9   g    n10  b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11  n10  g    n11  b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12  n11  g    n12  b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13  n12  g    n13  b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14  n13  g    n14  b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15  n14  g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_nseries15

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
* out rises with inp - inn; inp on the mirror's diode side.
* The pair's area sets the channel's amplitude spread (1.2 mV sigma of offset
* against 4.4 mV at W 4 L 1). Its tail follows sense, so its effective input
* capacitance is about 0.08 pF (Cd/Cin about 180). For the same input, hold
* is 1.2 % lower than at W 4 L 1 (0.5 % of it at the divider, the rest at the
* peak); the loop makes it up in amplitude.
.subckt detector_opamp vdd vss inp inn pbias out
* tail 1.4 uA (twice the diode's W, less its lower Vsd)
XMt   tail  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 48 um2 for 1.2 mV pair offset; short, since longer pairs of that area lose more at the peak;
* gm/ID 17.7 (pfet_01v8, tt, L 1, 0.015 uA/um)
XM1   d1    inp   tail vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* matched to XM1
XM2   out   inn   tail vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* lvt load: its Vgs at 0.7 uA is near the follower's gate while charging; 256 um2 for 0.5 mV
XM3   d1    d1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matched to XM3
XM4   out   d1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends detector_opamp

* ---------------------------------------------------------------- release
* A comparator sinks about 16 nA from CH while hold is above vset by the
* pair's built-in offset, 10 to 12 mV over the corners: after an upward step
* CH follows the falling envelope at 1.6 mV/us instead of the droop's 22 mV/ms,
* and the integrator is not wound to the gain floor. A dead band of 30 mV or
* more would leave the integrator winding down while CH droops through it.
* While hold sits at vset the switch is off and adds at most 6 pA (ff_hot) to
* the droop sink's 220 pA.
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
XMca  cout  vset  ctail vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcb  cdiode hold ctail vdd sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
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
* droop sink, fifteen units in series: 1/225 of XMnd, 0.22 nA, tau_h about 3.3 ms on CH
XMd   hold  nbias vss  vss detector_nseries15
* reset switch, L 1 for low leakage
XMr   hold  reset  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the follower off during reset, so hold cannot charge at release
XMgr  gate  reset  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrel  vdd   vss   hold vset pbias nbias detector_release
.ends detector_hold

* ---------------------------------------------------------------- detector
.subckt detector vdd vss in ib reset hold vset
Xinput in sense vss detector_input
* Cd charges to the running outp level during reset
XMsr  sense reset  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbias vdd vss ib pbias nbias detector_bias
Xop   vdd vss sense hold pbias gate detector_opamp
Xhold vdd vss gate hold vset pbias nbias reset detector_hold
.ends detector
