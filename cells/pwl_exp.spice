* ---------------------------------------------------------------------------
* pwl_exp.spice: seven-segment piecewise-linear exponential current
* ---------------------------------------------------------------------------
* After "Design and simulation of an automatic gain control circuit for sensor
* systems", section 2.1: seven simple mirrors in parallel. Segment k takes
* ictrl/4, a sink B_k removes its breakpoint, and the excess
* max(0, ictrl/4 - B_k) is mirrored to ipwl with slope a_k. A floor current
* keeps the VGA gain above zero at ictrl = 0.
* The knots are placed so that the VGA gain in dB, not ipwl itself, is linear
* in ictrl: they undo the square-root bend of gm_A - gm_B in the VGA, so ipwl
* departs from a pure exponential by up to 1.5 dB.
* Widths are trimmed in simulation to the table below; narrow sinks fall in
* other model bins than the ib diode, so W is not simply proportional to B_k.
* a_k is the output ratio of segment k's diode; ipwl rises a_k / 4 per ictrl.
* The VGA limits ipwl to 0.87 of pair B's tail, 7.7 uA at ss_cold. Segments
* 1 to 6 therefore have excess diodes of W 2.5 in place of W 2, which takes
* their slopes to 0.8 of the trimmed ones, and the floor follows; segment 7
* keeps its slope for the span at ff_hot. ipwl at full scale is 7.3 to 7.9 uA
* over the corners (9.1 to 9.5 uA with all seven at W 2).
*
*  segment  B_k (uA)  a_k
*  1        0.000     0.351
*  2        0.247     0.229
*  3        0.585     0.428
*  4        0.916     0.732
*  5        1.253     1.257
*  6        1.618     1.990
*  7        2.001     2.868
*
* The drawing (layout/pwl_exp.py) has each NMOS as one finger of the width
* below, on the 5 nm grid. Each PMOS is drawn as two fingers of W 1 placed
* point-symmetric; its ratios hold, and the extracted law lies 0.02 to
* 0.035 dB further from its line than this netlist's.
* Full scale is ictrl = 5 ib: 2.5 uA in each PMOS and in segment 1's diode
* at ib = 2 uA. ib is 1.25 times the constant-gm current, as the VGA tails
* follow it (2.55 uA at tt, full scale 12.7 uA), so the currents and
* breakpoints above, given at ib = 2 uA, scale with it.

.subckt pwl_exp vdd vss ictrl ib ipwl

* ---------------------------------------------------------------- control input
* Four unit diodes; each copy below is one unit, ictrl / 4.
* lvt: |Vgs| 0.93 V at full scale, ss_cold, against 1.37 V for the standard
* pfet; gm/ID 6.2 (pfet_01v8_lvt, tt, L 2, 1.25 uA/um). L 2 for matching.
XMcd1  ictrl ictrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit diode, as XMcd1
XMcd2  ictrl ictrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit diode, as XMcd1
XMcd3  ictrl ictrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit diode, as XMcd1
XMcd4  ictrl ictrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- breakpoint reference, 2 uA
* 0.5 uA/um, Vgs 0.65 V; L 3 for matching, between the L 2 and L 4 points
* (gm/ID 17.6 and 14.2, nfet_01v8, tt, 0.5 uA/um); every sink shares L 3
XMbd   ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floor: minimum width and L 3.85 give 0.19 uA at typical, 0.8 of the
* floor that matched the W 2 diodes
XMfl   ipwl ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- segment 1
* ictrl / 4: one unit of the control mirror
XMc1   n1   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* excess diode, up to 2.5 uA: gm/ID 14.9 (nfet_01v8, tt, L 2, 1 uA/um);
* one size in segments 1 to 6, so each output is a ratio of the same unit
XMd1   n1   n1   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slope 0.351; W trimmed at typical for its narrow-width shift and its drain
* at 1.0 V against the diode's 0.65 V
XMo1   ipwl n1   vss  vss sky130_fd_pr__nfet_01v8 w=0.907 l=2 ad=0.263 as=0.263 pd=2.394 ps=2.394

* ---------------------------------------------------------------- segment 2
* ictrl / 4
XMc2   n2   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* breakpoint 0.247 uA; under 1 um, in another bin than the ib diode, trimmed
XMb2   n2   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.794 l=3 ad=0.2303 as=0.2303 pd=2.168 ps=2.168
* excess diode, as XMd1
XMd2   n2   n2   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slope 0.229, trimmed as XMo1
XMo2   ipwl n2   vss  vss sky130_fd_pr__nfet_01v8 w=0.595 l=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77

* ---------------------------------------------------------------- segment 3
* ictrl / 4
XMc3   n3   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* breakpoint 0.585 uA; bin 1 to 3 um against the diode's 3 to 5 um, trimmed
XMb3   n3   ib   vss  vss sky130_fd_pr__nfet_01v8 w=1.558 l=3 ad=0.4518 as=0.4518 pd=3.696 ps=3.696
* excess diode, as XMd1
XMd3   n3   n3   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slope 0.428, trimmed as XMo1
XMo3   ipwl n3   vss  vss sky130_fd_pr__nfet_01v8 w=1.119 l=2 ad=0.3245 as=0.3245 pd=2.818 ps=2.818

* ---------------------------------------------------------------- segment 4
* ictrl / 4
XMc4   n4   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* breakpoint 0.916 uA, trimmed as XMb3
XMb4   n4   ib   vss  vss sky130_fd_pr__nfet_01v8 w=2.196 l=3 ad=0.6368 as=0.6368 pd=4.972 ps=4.972
* excess diode, as XMd1
XMd4   n4   n4   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slope 0.732, trimmed as XMo1
XMo4   ipwl n4   vss  vss sky130_fd_pr__nfet_01v8 w=1.811 l=2 ad=0.5252 as=0.5252 pd=4.202 ps=4.202

* ---------------------------------------------------------------- segment 5
* ictrl / 4
XMc5   n5   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* breakpoint 1.253 uA, trimmed as XMb3
XMb5   n5   ib   vss  vss sky130_fd_pr__nfet_01v8 w=2.868 l=3 ad=0.8317 as=0.8317 pd=6.316 ps=6.316
* excess diode, as XMd1
XMd5   n5   n5   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slope 1.257; wider than 3 um, so it carries more per um than the diode; trimmed
XMo5   ipwl n5   vss  vss sky130_fd_pr__nfet_01v8 w=3.052 l=2 ad=0.8851 as=0.8851 pd=6.684 ps=6.684

* ---------------------------------------------------------------- segment 6
* ictrl / 4
XMc6   n6   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* breakpoint 1.618 uA; in the diode's bin, trimmed with the others
XMb6   n6   ib   vss  vss sky130_fd_pr__nfet_01v8 w=3.514 l=3 ad=1.019 as=1.019 pd=7.608 ps=7.608
* excess diode, as XMd1
XMd6   n6   n6   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slope 1.990, trimmed as XMo5
XMo6   ipwl n6   vss  vss sky130_fd_pr__nfet_01v8 w=4.487 l=2 ad=1.301 as=1.301 pd=9.554 ps=9.554

* ---------------------------------------------------------------- segment 7
* ictrl / 4
XMc7   n7   ictrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* breakpoint 2.001 uA, trimmed as XMb6
XMb7   n7   ib   vss  vss sky130_fd_pr__nfet_01v8 w=4.168 l=3 ad=1.209 as=1.209 pd=8.916 ps=8.916
* excess diode of W 2, 1.25 uA/um at full scale: gm/ID 13.4 (nfet_01v8,
* tt, L 2); segment 7 keeps the slope trimmed on it
XMd7   n7   n7   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slope 2.868, trimmed as XMo5
XMo7   ipwl n7   vss  vss sky130_fd_pr__nfet_01v8 w=5.135 l=2 ad=1.489 as=1.489 pd=10.85 ps=10.85

.ends pwl_exp
