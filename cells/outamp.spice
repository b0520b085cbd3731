* ---------------------------------------------------------------------------
* outamp.spice: AC-coupled resistor-loaded differential output stage
* ---------------------------------------------------------------------------
* Gain gm*RL = 5 with RL carrying 6 uA each, so the output sits 0.4 V below
* vdd. Cc couples the VGA outputs into the pair gates. Each gate returns to
* vcm through a replica-biased subthreshold MOS resistor of 100 to 200 MOhm
* over the corners: the high-pass corner lies at 0.4 to 0.8 kHz, low enough
* to keep the 10 kHz gain within 0.5 % of the 20 kHz gain, and a DC change
* at the VGA output leaves the gate within 0.2 to 0.5 ms.
*
* Each resistor is two PMOS elements in series through a middle node, with
* their well and gate referred to that node: a follower copies the middle
* node onto the well, and a replica diode of two element units hangs from
* the copy and sets the gate. The elements' source-gate voltage is then the
* replica's at its sink current, so each conducts half that current when
* saturated, and the series pair conducts tanh(V/2Vt) times it: odd in V,
* with no rectification. A small-signal conductance of I/(2Vt) over a
* constant-gm current holds the resistance within a factor of two. It is a
* passive element, so the gate sits at vcm with no current: the follower's
* offset only scales the conductance.

.subckt outamp vdd vss inp inn vcm ib reset outp outn

* tail mirror, 2 uA to 12 uA
* diode at the ib pin, L 2 for mirror accuracy
XMbias ib   ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 6x the diode less its DIBL gain at Vds 0.4 V
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=2 ad=3.016 as=3.016 pd=21.38 ps=21.38

* coupling
* 2 pF, 39 to 50 times the gate with its Miller part
Xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF, 39 to 50 times the gate with its Miller part
Xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* gate bias currents from the ib diode
* 70 nA at tt, 54 to 95 nA over the corners; the longest L short of the
* bin at L 19
XMc1 chain1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode, weak inversion
XMc2 chain1 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 9 nA at tt; the narrow copy gains about 4 over its W/L
XMc3 chain2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode, weak inversion
XMc4 chain2 chain2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate bias resistor, p side: two cells in series through joinp
* cell 1, from gp to joinp
* replica sink: 1.4 nA at tt, 1.0 to 2.2 nA over the corners; its drain
* sits 0.13 V above vss at ss_cold
XMip1 gatep1 chain2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica, two element units, source and well on the copy; standard VT,
* since the lvt diode fell below 4 Vt of Vds at ff_hot
XMdp1a gatep1 gatep1 copyp1 copyp1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp1b gatep1 gatep1 copyp1 copyp1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* elements matched to the replica units, in mirror image around the middle node
XMrp1a gp     gatep1 middlep1 copyp1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp1b middlep1 gatep1 joinp  copyp1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower tail as XMc1, 70 nA, far above the replica current it sources
XMtp1 sourcep1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower pair and mirror, 1 um by 1 um: their offset only scales the conductance
XMfp1a mirrorp1 middlep1 sourcep1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfp1b copyp1 copyp1 sourcep1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp1a mirrorp1 mirrorp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp1b copyp1 mirrorp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell 2, from joinp to vcm, device for device as cell 1
XMip2 gatep2 chain2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2a gatep2 gatep2 copyp2 copyp2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2b gatep2 gatep2 copyp2 copyp2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2a joinp  gatep2 middlep2 copyp2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2b middlep2 gatep2 vcm    copyp2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp2 sourcep2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfp2a mirrorp2 middlep2 sourcep2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfp2b copyp2 copyp2 sourcep2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp2a mirrorp2 mirrorp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp2b copyp2 mirrorp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate bias resistor, n side, device for device as the p side
XMin1 gaten1 chain2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1a gaten1 gaten1 copyn1 copyn1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn1b gaten1 gaten1 copyn1 copyn1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn1a gn     gaten1 middlen1 copyn1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn1b middlen1 gaten1 joinn  copyn1 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn1 sourcen1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfn1a mirrorn1 middlen1 sourcen1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn1b copyn1 copyn1 sourcen1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln1a mirrorn1 mirrorn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln1b copyn1 mirrorn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin2 gaten2 chain2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2a gaten2 gaten2 copyn2 copyn2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2b gaten2 gaten2 copyn2 copyn2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn2a joinn  gaten2 middlen2 copyn2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn2b middlen2 gaten2 vcm    copyn2 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn2 sourcen2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfn2a mirrorn2 middlen2 sourcen2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn2b copyn2 copyn2 sourcen2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln2a mirrorn2 mirrorn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln2b copyn2 mirrorn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches, lvt to pass vcm at ss_cold; Cc charges to the running
* VGA output level before the gates are released
XMsp gp reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn gn reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pair, standard VT, 6.2 um2 each: the pair's offset turns its odd transfer
* into a second harmonic, so its Vt sigma is 1.3 mV a device (2 mV for the
* pair, against 10 mV at lvt 1.3 by 0.5). The kit's voff mismatch of the
* standard-VT device adds little at this current density.
* W/L 2.44 sets gm*RL = 5 with 0.4 V on RL (gm/ID 12.3, 1.6 uA/um). Vgs is
* 0.05 to 0.07 V above the lvt pair's; the tail keeps 0.38 V at ss_cold and
* ss_hot
XM1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=3.9 l=1.6 ad=1.131 as=1.131 pd=8.38 ps=8.38
* matched to XM1
XM2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=3.9 l=1.6 ad=1.131 as=1.131 pd=8.38 ps=8.38

* loads
* 66.7 kOhm: 6 uA gives 0.4 V
XRp vdd outp vss sky130_fd_pr__res_high_po w=1 l=203
* matched to XRp
XRn vdd outn vss sky130_fd_pr__res_high_po w=1 l=203

.ends outamp
