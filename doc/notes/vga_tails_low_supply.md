# VGA tails at low supply and high temperature

**Seen.** At ff, 1.71 V, 105 C with resistors and capacitors low, 400 nA reached from enable and regulated at 158.1 mV, thd_400 read -30.4 dBc against the -36 dBc limit (`make crossings`, corner ff_hot_1v71, cells of commit c80870a). The same channel at ff_hot (1.89 V) read -54.8 dBc. Taken stage by stage in the same run, the TIA output had -48.8 dBc, the VGA output (vga_outp minus vga_outn) -30.4 dBc and the channel output -30.4 dBc, so the VGA makes it, almost all of it as second harmonic (-30.6 dBc; the third is -45.0 dBc).

**Cause.** The quad's gates sit at vcm, then 5/9 of vdd, so vcm falls with the supply (0.95 V at 1.71 V), while the quad's Vgs is large at this corner (0.81 V at 8.7 uA). The tails' drains sat at 0.143 V (sa) and 0.160 V (sb) and swung from 0.109 to 0.199 V with the single-ended input. In weak inversion at 105 C, with U_T at 32.6 mV, that is the edge of saturation: the tail currents swung by 4.3 % (sa) and 3.2 % (sb) peak to peak, against 1.1 % at 1.89 V. The two tails' signal currents differ because sb sits above sa, and their difference reaches the output scaled by Itail / ipwl, about 11 at 400 nA.

**Fix.** vcm at 3/5 of vdd, a tenth unit in the divider of the bias cell (commit 884b760). thd_400 reads -49.5 dBc at this crossing, and -50.1, -40.2 and -59.1 dBc at tt, ss_cold and ff_hot (before: -50.4, -40.4 and -54.8 dBc); regulation there goes from 0.233 to 0.041 dB. Wider quad devices (W 12.5 or 14, which lowers Vgs) reached -39.9 and -46.2 dBc here but cost 2 and 3 dB at ss_cold, through the quad's third harmonic and the larger gate load on the TIA; wider tails (W 800) reached only -34.0 dBc.
