# THD under mismatch at ss_cold

**Seen.** In `make mismatch-corners` at ss_cold, thd_400 read above the -36 dBc limit in 13 of 30 samples with the cells of commit c80870a (worst -33.3 dBc) and in 15 of 30 with those of commit 884b760 (worst -28.5 dBc), where thd_40 also failed in 2 samples (worst -32.2 dBc). The runs without mismatch read -40.4 and -40.2 dBc at 400 nA. At ff_hot every sample met both limits. Every sample regulated inside 135 to 165 mV on the working branch.

**Cause.** Two sources, seen stage by stage in the same runs and in reruns of single samples that saved outamp's nodes:

- The quad's pair offsets. In most failing samples the TIA output stays at -44 dBc while the VGA output carries a second harmonic of -28 to -35 dBc beside its usual third of about -39 dBc. A difference between the two pairs' offsets gives a second harmonic scaled by Itail / ipwl; at ss_cold, 400 nA, the tails carry about 9 uA and ipwl only 0.32 to 0.47 uA, a scale of about 23, against about 17 at tt and 13 at ff_hot. The project's row thd_400na_mismatch holds this case at tt only.
- A DC offset at outamp's input. In some samples the VGA output is clean (-64 dBc at 40 nA) while the channel output reads -32 to -42 dBc, all second harmonic, with 115 to 250 mV of DC between outp and outn. Part is outamp's own pair offset (W 1.3 L 0.5 devices); part is the VGA's offset change after reset released outamp's gates: Cc passes that change to the gates, and the pseudo-resistors let it decay only over seconds. In sample 5 on 884b760 the gates sat 52 mV apart and 0.2 V above vcm at 8 ms.

The figures are taken 4 to 8 ms after enable, so they hold for the first seconds of operation; the part that Cc holds relaxes later.

**Fix.** None yet. A trial on the cells of 884b760 with outamp's pair at W 5.2 L 2 (16 times the area, same W/L, so each seed draws the same values) left the failures as they were: 15 samples above -36 dBc at 400 nA and 3 at 40 nA, worst -27.7 and -30.3 dBc. outamp's own offset is therefore not the part that matters; the offset that Cc holds on its gates is. The levers left are the scale Itail / ipwl at 400 nA and the quad's offsets for the first source, and for the second a path that brings outamp's gates back to vcm within milliseconds of a DC change at the VGA output (a servo of outamp's input DC, or a reset that ends after the loop has settled). The vcm change for the low-supply case addresses neither.
