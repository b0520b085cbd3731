# vcm carries a share of the TIA output

**Seen.** The TIA block run of the model (benches/model/tia.sp, tt) gave a transimpedance that rises above Rf with frequency, 1.4 % at 20 kHz and 5.5 % at 50 kHz, where Rf and Cf alone give a fall of 0.2 % and 1.2 %. No model of Rf, Cf, the input capacitance and a one- or two-pole opamp fitted it to better than 11 %. In the same run vcm carried 2.7 % of the TIA output at 10 kHz, 4.7 % at 18 kHz and 12 % at 56 kHz.

**Cause.** vcm is the 480 kOhm Thevenin node of the res_high_po divider with 3 pF of bypass. The VGA's inn gates sit on it, and their gate-source capacitance couples it to the quad's sources, which follow half the input. vcm is also the TIA opamp's reference, so the TIA output follows that share.

**Fix.** None in the circuit: the loop takes the gain change, and no row moves (regulation 0.015 dB, output balance 0.010 %). The model tabulates the TIA's .ac as it is, in place of an Rf, Cf equation. A bypass that held vcm to 1 % at 20 kHz would need about 100 pF of MIM, beyond the area budget.
