# Pull-up of the supply-good detector

**Seen.** With the level detector's pull-up taken from the ibias mirror (0.5 uA of pgate), the slow-ramp bench at ss_cold found no trip: reset fell at 1.23 V, before vdd was good. At tt and ff_hot the trip was 1.40 and 1.32 V.

**Cause.** At ss_cold the ibias mirror saturates only near 1.2 V. Below that, the pull-up and XMD1 share one starved Vsg, while the detector NMOS already conducts tens of nanoamperes with its gate at 0.7 V. The detector won, so delay was never held, and XMD1 charged it to the inverter's trip.

**Fix.** The pull-up is a 1.6 MOhm res_high_po, which conducts from the lowest vdd, behind two switches that open once reset has fallen. Its current depends on the resistor corner: with the tap at 5/8 of vdd the trip reached 1.62 V at ss, -40 C with resistors low, so the tap moved to 2/3. The trips are now 1.29 V (ff_hot), 1.34 V (tt), 1.40 V (ss_cold), 1.29 V at sf, 1.40 V at fs and 1.50 V at ss, -40 C with resistors low.
