* ---------------------------------------------------------------------------
* bias.spice: reference mirrors, constant-gm cell, vcm and enable
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- unit stacks
.subckt bias_nseries10 d g s b
XM1   d    g    n1   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   n1   g    n2   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   n2   g    n3   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   n3   g    n4   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   n4   g    n5   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   n5   g    n6   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7   n6   g    n7   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   n7   g    n8   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9   n8   g    n9   b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  n9   g    s    b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_nseries10

.subckt bias_nparallel10 d g s b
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
.ends bias_nparallel10


* ---------------------------------------------------------------- supply good
* low is high while vdd is below the trip. The tap at 12/18 of vdd drives
* XMT past its pull-up's current, about 0.14 uA, near 1.32 V at ff_hot,
* 1.37 V at tt and 1.53 V at ss_hot; once vdd is good XMH shorts the top unit,
* the tap moves to 12/17 and the falling trip is 0.94 of the rising one, 80
* to 100 mV lower. The pull-up is a resistor so that it conducts from the
* lowest vdd, before the ibias mirror does, and it stays on while running, so
* a dip below the falling trip raises reset. 0.54 to 0.68 uA while running.
.subckt bias_supply_good vdd vss en_b low
* divider, eighteen 400 kOhm units, tap at 12/18 of vdd
XRT1  vdd    tap1   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT2  tap1   tap2   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT3  tap2   tap3   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT4  tap3   tap4   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT5  tap4   tap5   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT6  tap5   tap    vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT7  tap    tap7   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT8  tap7   tap8   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT9  tap8   tap9   vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT10 tap9   tap10  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT11 tap10  tap11  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT12 tap11  tap12  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT13 tap12  tap13  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT14 tap13  tap14  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT15 tap14  tap15  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT16 tap15  tap16  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT17 tap16  tap17  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRT18 tap17  vss    vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
* hysteresis: shorts XRT1 once vdd is good, tap to 12/17 of vdd
XMH   tap1   low    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level detector, three W 0.42 L 10 in series for the 0.14 uA trip current
XMT1  supply_low tap mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2  mid1   tap    mid2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3  mid2   tap    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up switch, on while en is high
XMU1  pull1  en_b   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up, twelve units
XRU1  pull1  pull2  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU2  pull2  pull3  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU3  pull3  pull4  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU4  pull4  pull5  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU5  pull5  pull6  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU6  pull6  pull7  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU7  pull7  pull8  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU8  pull8  pull9  vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU9  pull9  pull10 vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU10 pull10 pull11 vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU11 pull11 pull12 vss   sky130_fd_pr__res_high_po w=0.35 l=400.1
XRU12 pull12 supply_low vss sky130_fd_pr__res_high_po w=0.35 l=400.1
* two inverters square the slow edge
XIS1P good   supply_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIS1N good   supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIS2P low    good   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIS2N low    good   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_supply_good

.subckt bias vdd vss ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out

* ---------------------------------------------------------------- enable
* minimum L, PMOS twice the NMOS for a mid-rail trip
XIE1P en_b   en     vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIE1N en_b   en     vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local buffered enable, light load
XIE2P on     en_b   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIE2N on     en_b   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- reset
* reset stays high while en is low, while vdd is below its trip or still
* rising fast, and for about 45 us after all three, so the coupling
* capacitors of outamp and the detector charge to the DC levels that the
* running blocks set before their high-impedance nodes are released. A kick
* of those nodes at enable would otherwise have to decay through their bias
* resistors.
* about 80 nA from the ibias mirror, off while disabled
XMD1  delay  pgate  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4 pF, 45 us to the trip point
XCD   delay  vss    sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* discharge while disabled, minimum size
XMD2  delay  en_b   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* empties delay while vdd is below its trip, at power-up and in a dip while
* running; L 1 keeps its leakage far below 80 nA
XMD3  delay  delay_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slow input ramp, so long devices keep the crowbar current small
XID1P rstx   delay  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XID1N rstx   delay  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* buffer, minimum L
XID2P rsty   rstx   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID2N rsty   rstx   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XID3P reset  rsty   vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XID3N reset  rsty   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- supply good
* delay_hold is high while vdd is below the trip, also while running
Xgood vdd vss en_b delay_hold bias_supply_good

* ---------------------------------------------------------------- supply ramp
* The trip alone leaves most of a 1 ms ramp after reset at ff_hot and tt, and
* the outputs rising with vdd charged CH through Cd. While reset is high, a
* rising vdd therefore also holds delay: XCRR passes C dvdd/dt into the diode
* XMRR, and XMRK, ten units in parallel against XMRR's ten in series, sinks
* a hundred times it; it outsinks XMD1's 80 nA above about 0.4 V/ms. Once
* reset has fallen XMRW is off, so supply ripple cannot reach delay.
* 2 pF
XCRR  vdd    ramp   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* diode, ten W 1 L 4 units in series, weak inversion at a few nA
XMRR  ramp   ramp   vss   vss bias_nseries10
* ten units in parallel, 100 times XMRR
XMRK  ramp_sink ramp vss  vss bias_nparallel10
* on while reset is high, minimum W
XMRW  delay  rstx   ramp_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- ibias mirrors
* The input diode stays on while disabled, so the bench source always has a
* path and the pin rests near 0.7 V.
* L 4 for matching, Vds within 0.25 V of the mirror device
XMR0  ibias  ibias  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate switch and clamp, minimum size
XMRS  ngate  on     ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC  ngate  en_b   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* turn to PMOS, matched to XMR0
XMR1  pgate  ngate  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The standard pfet needs 1.34 V of Vsg here, so the mirror is lvt.
* lvt diode, 2 uA, Vsg 0.87 V tt and 1.01 V ss_cold (pfet_01v8_lvt, L 4, 1 uA/um)
XMP0  pgate  pgate  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off clamp, minimum size
XMPC  pgate  on     vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs matched to XMP0, L 4 keeps 0.9 % change over pins 0.4 to 0.9 V
XMP1  ib_tia pgate  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3  ib_det pgate  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- constant-gm cell
* Beta multiplier with K = 4 and R = XRG (41.3 kOhm). In strong inversion the
* unit NMOS has gm = 2 (1 - 1/sqrt(K)) / R = 1/R, so gm of a device at the same
* current density tracks 1/R of res_high_po. Body effect on the K side and
* moderate inversion give gm R = 0.87 tt, 0.83 ss_cold, 0.92 ff_hot. The
* current is 2.04 uA tt, 1.45 uA ss_cold, 2.91 uA ff_hot, as 1/(beta R^2).
* unit W/L 0.5, Vov about 0.27 V at 2 uA; gm/ID 10.7 (nfet_01v8, tt, L 4, 1 uA/um)
XMG1  gn     gn     vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4, four units
XMG2  gp     gn     gs    vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3  gp     gn     gs    vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4  gp     gn     gs    vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5  gp     gn     gs    vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 41.3 kOhm sets 2 uA at tt
XRG   gs     vss    vss   sky130_fd_pr__res_high_po w=0.35 l=40.5
* PMOS mirror 1:1, same lvt unit as the ibias mirror
XMG6  gn     gp     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG7  gp     gp     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off clamps, minimum size
XMGC  gp     on     vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGD  gn     en_b   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs matched to XMG7
XMG8  igm_vga gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG9  igm_out gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The law's breakpoints and erramp's bias, the clamp's reference among them,
* follow the VGA tails, so that ipwl takes the same fraction of the tail at a
* given ictrl at every corner, and the clamp and the law's full scale move
* with it; from ibias the loop needed 0.98 of the clamp at ss_hot, 40 nA.
* 1.25 times the unit: the law's full scale, 0.76 of the tail, holds 40 nA
* inside the law at ss_hot, where the VGA's gain is lowest
XMP2  ib_pwl gp     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* as XMP2, so the clamp keeps its ratio to the law's full scale
XMP4  ib_err gp     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ---------------------------------------------------------------- start-up
* While the cell is off, kick is high and XMS0 pulls gp down and gn up. Once
* gn rises, XMS2 holds kick near 5 mV and XMS0 is off. Without XMS0 the cell
* stays at zero current at tt and ss_cold.
* weak pull-up, two L 20 in series (the longest bin), 0.27 uA tt
XMS1  kick   en_b   kmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4  kmid   en_b   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sinks many times the pull-up at the running gn
XMS2  kick   gn     vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off clamp, minimum size
XMS3  kick   en_b   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector, minimum width
XMS0  gp     kick   gn    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- vcm
* 7/10 of vdd, left on while disabled so vcm is ready at enable. At 3/5 the
* VGA tails sat at 0.11 to 0.18 V at ss, 1.71 V, 105 C, where the constant-gm
* current is highest, and thd_400 read -29.8 dBc; at 7/10 they sit at 0.24
* to 0.34 V there and thd_400 reads -54.9 dBc. The TIA output at ss_cold
* stays at -45 dBc at 400 nA.
* ten 200 kOhm units for ratio matching, 0.9 uA
XRV1  vdd    vcm1   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV2  vcm1   vcm2   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV3  vcm2   vcm_tap vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV4  vcm_tap vcm4  vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV5  vcm4   vcm5   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV6  vcm5   vcm6   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV7  vcm6   vcm7   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV8  vcm7   vcm8   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV9  vcm8   vcm9   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
XRV10 vcm9   vss    vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
* vcm is the TIA's and so the sensor electrode's DC, and supply ripple on it
* drives current through the sensor's capacitance and motional arm. 16 MOhm
* and 60 pF put the corner near 170 Hz; XMQB shorts the resistor while reset
* is high, so vcm follows the divider at enable and after a dip.
XRQ1  vcm_tap vcm_mid vss sky130_fd_pr__res_high_po w=0.35 l=8615
XRQ2  vcm_mid vcm   vss   sky130_fd_pr__res_high_po w=0.35 l=8615
* bypass, on while rsty is low
XMQB  vcm    rsty   vcm_tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 60 pF of gate, nine units, inverted at vcm of 1.2 V and above
XCQ1  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ2  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ3  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ4  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ5  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ6  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ7  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ8  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCQ9  vss    vcm    vss   vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends bias
