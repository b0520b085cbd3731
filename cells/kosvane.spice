* ---------------------------------------------------------------------------
* kosvane.spice: automatic gain control channel, top cell
* ---------------------------------------------------------------------------
* Wire loads are estimates of 0.1 fF per um of routing: 200 um between
* neighbouring blocks (20 fF) and 500 um for the bias and enable nets (50 fF).
* pwl_exp is simulated extracted; its netlist carries the wiring of ictrl,
* ipwl and ib_pwl, so those nets have no estimate here.

.subckt kosvane vdd vss iin ibias vset en outp outn

* bias and references
xbias     vdd vss ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out  bias

* signal path
xtia      vdd vss iin vcm ib_tia tia_out                                       tia
xvga      vdd vss tia_out vcm ipwl igm_vga vga_outp vga_outn                   vga
xoutamp   vdd vss vga_outp vga_outn vcm igm_out reset outp outn                outamp

* amplitude loop
xdetector vdd vss outp outn ib_det reset hold vset                             detector
xerramp   vdd vss vset hold ib_err reset ictrl                                 erramp
xpwl      vdd vss ictrl ib_pwl ipwl                                            pwl_exp

* wire loads
cw_vcm      vcm      vss 50f
cw_reset    reset    vss 50f
cw_ib_tia   ib_tia   vss 50f
cw_ib_det   ib_det   vss 50f
cw_ib_err   ib_err   vss 50f
cw_igm_vga  igm_vga  vss 50f
cw_igm_out  igm_out  vss 50f
cw_tia_out  tia_out  vss 20f
cw_vga_outp vga_outp vss 20f
cw_vga_outn vga_outn vss 20f
cw_hold     hold     vss 20f
cw_outp     outp     vss 20f
cw_outn     outn     vss 20f

.ends kosvane
