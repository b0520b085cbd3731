* ---------------------------------------------------------------------------
* references.spice: bias block and references for the block runs
* ---------------------------------------------------------------------------
* The block runs take their bias currents, vcm and reset from the channel's
* own bias block, fed as in the channel benches. Each deck drives en and
* ends the outputs that it does not use in diodes like their blocks' own.

vdd      vdd   0     {vdd}
ibias    vdd   ibias 2u
rbias    vdd   ibias 10meg
vsetsrc  vsetx 0     75m
rset     vsetx vset  10k
xbias    vdd   0     ibias en vcm reset ib_tia ib_pwl ib_det ib_err igm_vga igm_out bias
