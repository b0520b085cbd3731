* ---------------------------------------------------------------------------
* tia.spice: two-stage Miller transimpedance amplifier
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- opamp
.subckt tia_amp vdd vss inn inp ib out

* bias diode, 2 uA unit, L 2 for matching
XMB   ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 8 uA, four units, Vgs 0.68 V (nfet_01v8, tt, L 2, 1 uA/um)
XMT1  tail ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2  tail ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3  tail ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4  tail ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt for tail headroom at ss_cold; gm/ID 19.7 at 4 uA, 80 uS
* (nfet_01v8_lvt, tt, L 1, 0.5 uA/um; 22.5 at ss_cold)
XMI1  mir  inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2  stg1 inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
* The standard pfet needs 1.2 V of Vsg here and put the pair in triode at
* ss_cold, so the load and second stage are lvt.
* 4 uA each, Vsg 0.57 V tt, 0.76 V ss_cold (pfet_01v8_lvt, L 1, 0.5 uA/um)
XML1  mir  mir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2  stg1 mir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 16 uA, gm 190 uS
* four load units, so stg1 sits at mir with no systematic offset
XMO1  out  stg1 vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2  out  stg1 vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3  out  stg1 vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4  out  stg1 vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink, eight units
XMS1  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8  out  ib   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* 4 pF sets GBW near 3.5 MHz with gm1 about 80 uS
XCC   zero out  sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* 8 kOhm, above 1/gm2 (5.3 kOhm) so the zero sits in the left half plane
XRZ   stg1 zero vss sky130_fd_pr__res_high_po w=0.35 l=7.07

.ends tia_amp

* ---------------------------------------------------------------- feedback
.subckt tia_feedback in out

* 250 kOhm, 965 Ohm of heads plus 995 Ohm per um
* The body goes to out so the cell keeps two ports. Its 9 fF is under 1 % of Cf.
XRF   out  in   out  sky130_fd_pr__res_high_po w=0.35 l=250.3
* 1 pF, Rf Cf 2 pi 20 kHz = 0.031
XCF   in   out  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends tia_feedback

* ---------------------------------------------------------------- amplifier
.subckt tia vdd vss iin vcm ib out
Xamp      vdd vss iin vcm ib out tia_amp
Xfeedback iin out tia_feedback
.ends tia
