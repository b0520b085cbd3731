* ---------------------------------------------------------------------------
* outamp.spice: AC-coupled resistor-loaded differential output stage
* ---------------------------------------------------------------------------
* Gain gm*RL = 5 with RL carrying 6 uA each, so the output sits 0.4 V below
* vdd. Cc couples the VGA outputs into the pair gates, which vcm biases
* through MOS-bipolar pseudo-resistors: keeping the 10 kHz gain within
* 0.5 % of the 20 kHz gain needs over 70 MOhm with Cc, about 200,000
* squares of res_high_po. Each pseudo-resistor is
* two PMOS elements in mirror image around a middle node that also holds
* their wells, so its current is an odd function of the voltage (no
* rectification) and it conducts exponentially for large steps.

.subckt outamp vdd vss inp inn vcm ib reset outp outn

* tail mirror, 2 uA to 12 uA
* diode at the ib pin, L 2 for mirror accuracy
XMbias ib   ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 6x the diode less its DIBL gain at Vds 0.4 V
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=2 ad=3.016 as=3.016 pd=21.38 ps=21.38

* coupling
* 2 pF, over 200 times the gate
Xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF, over 200 times the gate
Xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* gate bias pseudo-resistors, wells at the middle nodes (symmetry)
* minimum size element
XMrp1 mp gp gp mp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror image of XMrp1
XMrp2 mp vcm vcm mp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size element
XMrn1 mn gn gn mn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror image of XMrn1
XMrn2 mn vcm vcm mn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset switches, lvt to pass vcm at ss_cold; Cc charges to the running
* VGA output level before the gates are released
XMsp gp reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn gn reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pair, lvt for tail headroom
* gm/ID 12.5 at 6 uA sets gm*RL = 5 with 0.4 V on RL; the table gives 13.5
* at Vds 0.9 V (nfet_01v8_lvt, tt, L 0.5, 4.6 uA/um), less at the pair's Vds
XM1 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
* matched to XM1
XM2 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18

* loads
* 66.7 kOhm: 6 uA gives 0.4 V
XRp vdd outp vss sky130_fd_pr__res_high_po w=1 l=203
* matched to XRp
XRn vdd outn vss sky130_fd_pr__res_high_po w=1 l=203

.ends outamp
