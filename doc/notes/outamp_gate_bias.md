# outamp gate bias

**Seen.** outamp's gates were biased at vcm through MOS-bipolar pseudo-resistors of teraohms. Reset held them at vcm while Cc charged, but any later DC change at a VGA output (its level moves as ipwl settles, and differs from sample to sample under mismatch) passed through Cc onto the gates and stayed for seconds. In mismatch samples at ss_cold the gates sat 52 mV apart 8 ms after enable, and outamp's input offset turned into a second harmonic at the output; in a scratch run of 30 samples at ss_cold, 400 nA, the channel output read worse than the VGA output in most samples, by up to 8 dB.

**Cause.** A pseudo-resistor's resistance near zero volts is set by leakage, so the gates' DC path had a time constant of seconds and an operating point that depended on junction leakage (0.5 V below vcm in an .op with ngspice's default gmin).

**Fix.** Each gate returns to vcm through a replica-biased subthreshold PMOS resistor: two cells in series, each two PMOS elements in mirror image about a middle node whose potential a follower copies onto their well, with the gate set by a replica diode at a sink current of about 1.4 nA from the constant-gm current. Its current is tanh(V/2Vt) times that current, odd in V, so it does not rectify. The bench outamp_dc (row outamp_gate_return, at most 2 ms) drives outamp through the VGA's 300 kOhm with 15 mV peak per side, releases reset by a real edge and steps one input by 20 mV. With vcm at 7/10 of vdd the gates returned within 5 mV in 0.27 to 0.48 ms over tt, ss_cold, ff_hot and ss_hot; the gate's own second harmonic is -60 to -65 dBc, the difference of the two gates -90 dBc, and the 10 kHz gain lies within 0.12 % of the 20 kHz gain (signoff sim of outamp_dc at each corner). output_balance reads 0.010 % at tt and ss_hot with reset low.
