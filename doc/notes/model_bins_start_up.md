# Devices in model bins that ngspice's check refuses

**Seen.** A per-device run of every transistor geometry in the cells, at ss
and without ng_nomodcheck, refused two: nfet_01v8 W 0.42 L 19 (the ramp
diode XMRR, as signoff/pending said) and pfet_01v8 W 0.42 L 20 (the
start-up pull-up XMS1 and XMS4, which pending did not name). Both bins have a
negative Pclm at ss. signoff's runs set ng_nomodcheck, so both simulated.

**Fix.** XMRR is ten nfet W 1 L 4 in series, with the copy as ten in
parallel; XMS1 and XMS4 are L 19, a bin that passes. kosvane/bins.py checks
every geometry of the cells at ss in one ngspice run and names a refused
device; tests/test_bins.py runs it in CI.
