# The quad's linear range: prototypes set aside

**Seen.** Each VGA prototype below cut the quad's offset term K or its HD3 and
failed elsewhere. The figures come from a scratch block bench of the VGA
alone: the channel's bias block, outamp as load, a 20 kHz sine at the TIA
output level of 400 nA for each corner (109, 102, 87 and 93 mV at ss_cold,
tt, ss_hot and ff_hot), ipwl set by bisection for 31 mV peak at the VGA
output, and K from runs with +2 and -2 mV in series with one quad gate. The
gain ratio is the VGA's gain at 50 kHz at its ipwl limit over 10.5 times its
400 nA gain, the need at 40 nA at the top of the band. The cells of commit
940241a read K 13.5 per volt and HD3 -37.9 dBc at ss_cold and a gain ratio of
1.50 at ss_hot in the same bench. This bench's K at ss_cold is about half the
hand estimate of architecture section 10 (25 per volt); only its ratios
between cells are used.

| Prototype | K at ss_cold | HD3 at ss_cold | Gain ratio at ss_hot | Failure |
|---|---|---|---|---|
| Divider of 0.61 to 0.64 (4 pF series, 0.8 pF shunt), standard-Vt quad W 5.25 L 20 in two units a device, gate DC from a replica unit on ib times Rx, loads 0.9 MOhm, Cs 1 pF | 7.1 per volt | -46.5 dBc | 1.47 | the output common mode; see below |
| The same with tails and ipwl twice (25 uA a tail) | 3.2 per volt | -57.4 dBc | 0.82 | at ss_hot the quad's Vov of about 0.68 V left it near the edge of saturation and the bleeds near triode; HD2 -42.7 dBc without mismatch with the tails at 0.30 V |
| The divider with an lvt quad | 5.9 per volt | -47.8 dBc | 0.89 | HD2 -32.1 dBc without mismatch at ss_hot (the standard-Vt replica put the tails at 0.59 V) |
| Each quad device two series units of W 10.5 L 20 | 4.6 per volt | -57.8 dBc | 0.74 | half the gm at equal current |
| The first prototype with self-biased loads (res_high_po from each output to the bleed gates, lvt bleeds), with and without lvt cascodes and a level shift | 6.8 to 7.2 per volt | -46 dBc | 0.61 to 1.73 | at ss_hot HD2 of -41 to -42 dBc without mismatch (quad Vds 0.7 to 0.76 V at Vov 0.5 V), and at ff_hot the cascodes or the bleeds in triode |

The first prototype met every nominal row that was run on it (thd at four
corners, -51.3 dBc worst at ss_cold; vga_law 0.27 to 0.61 dB of error and
36.6 to 38.0 dB of span; tia_phase_margin 69.9 deg with its 1.45 to 1.67 pF
input; startup; recovery_no_input). Its 30 seeded samples of the mismatch
bench at ss_cold then read 13 of 30 amplitudes at 400 nA outside 135 to
165 mV (111.8 to 285.2 mV) and thd_400 up to -16.2 dBc. With PMOS switches
holding the quad's gates at their bias level while reset is high (a reset
port on the VGA) and outamp's new pair, the same samples read 5 of 30
amplitudes at 400 nA outside (97.6 to 211.7 mV), 1 of 30 at 120 nA
(165.05 mV) and 3 of 30 thd_400 above -36 dBc (worst -17.6 dBc), while
thd_40 met in all (worst -40.0 dBc) and the 27 regulated samples read
thd_400 of -36.4 dBc or less.

**Cause.** The loads of 0.9 MOhm carry 0.45 uA of the 12.5 uA that each
output sinks; the bleeds, set from pbb, carry the rest. Any current error
(bleed and tail mirrors, the injection against its half copies) moves the
VGA's output DC by 0.9 MOhm times that error, three times as much as with
the 300 kOhm loads, and review finding 47 predicted it. In reruns of the
400 nA window with inner nodes saved, the quad's gates were still charging
through their 10 MOhm bias when reset fell (0.6 V of 1.1 V at 50 us,
ss_cold), and without them the VGA's output common mode still fell from
about 1.55 V at reset to 1.03 to 1.48 V over the next 2 ms as the loop
raised ipwl. Cc passed that to outamp's gates, which sat 0.15 to 0.36 V
below vcm and up to 0.16 V apart for more than a millisecond, so outamp's
gain collapsed and the loop wound CL up before it came back with an
overshoot. A self-biased common mode removes that sensitivity, but at ss,
1.71 V, 105 C the lvt bleed's 0.6 V of Vsg, the standard-Vt quad's 0.5 V
of Vov and the tails' 0.34 V leave no room for a cascode, and the bleed's
own output resistance at 105 C then takes the gain range.

**Fix.** None built. The VGA stays as at commit 940241a and thd_400na_mismatch
stays in signoff/pending. What a next attempt needs is a defined output
common mode with the loads at 0.9 MOhm, for example a common-mode amplifier
on the bleed gates with a reference that tracks the quad's headroom, or a
lower quad overdrive at ss_hot from a tail bias that holds Vov.
