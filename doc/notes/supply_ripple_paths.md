# Paths from supply ripple to the amplitude

**Seen.** With 50 mV peak of ripple on vdd at 120 nA and tt, the channel with
the single-ended detector regulated 115.5 mV at 10 kHz (53.7 % peak to peak of
envelope), 101.0 mV at 1 kHz and 103.8 mV at 100 Hz, against 153.8 mV clean
(scratch runs in build/sr, not committed, of the cells of 2c58d80). With an
ideal differential sense in its place, (outp - outn) / 2 from a controlled
source, the amplitude still moved -3.0 % at 10 kHz, and the output carried
5 mV of 10 kHz.

**Causes and fixes.** Each path was found by saving the inner nodes of a
scratch run and reading the ripple's phasor at each, then removed or
cleaned at its source in a second run:

| Path | Seen at tt | Fix | After |
|---|---|---|---|
| outamp's loads tie both outputs' DC to vdd; the single-ended detector held signal plus ripple | 35 to 69 % of envelope | the detector senses outp - outn through matched networks and a differential-difference opamp | cancelled to the networks' match |
| vcm, 7/10 of vdd with a 3 pF bypass, is the sensor electrode's DC; the ripple drives current through the sensor's feedthrough and motional arm (about 2 pF at 10 kHz) into the TIA | 4.9 mV of 10 kHz at the output, 1.2 mV at the TIA output | vcm through 16 MOhm into 60 pF of gate, about 170 Hz, shorted while reset is high | 0.24 mV of 10 kHz at the output |
| the PMOS pairs of the opamp, the release comparator and erramp had their bodies at vdd; body effect moved their tails by a fifth of the ripple, and their gate capacitance (1.4 pF in the comparator) put 2.1 mV of 100 kHz on hold | carrier +1.4 % at 100 kHz, -1.1 % at 10 kHz | each pair's body on its tail | hold 0.6 mV, carrier +0.6 % and -0.25 % |

**Left.** Two paths remain, inside the rows at four corners in the clean CI
run of 62f23ef:
- The TIA's rejection of vdd falls above its dominant pole: the Miller
  capacitor ties its PMOS output stage's gate to the output, so at 100 kHz
  the input-referred ripple is about vdd times f / GBW, 1.5 mV. It reaches the
  output as a 6.4 to 8.6 mV tone at 100 kHz. That is not an envelope change
  (the rows read the carrier in each cycle by a one-cycle Fourier sum), but
  the peak detector holds the sum of carrier and tone, so it moves the mean
  carrier by 0.05 to 0.51 %.
- The VGA's gain and pwl_exp's output current follow vdd at about 1.5 % per
  50 mV at 1 kHz, where the loop cannot follow (a scratch run with the VGA on
  a clean supply read 0.24 % instead of 1.6 % at ss_cold). It gives 0.76 to
  1.73 % of envelope ripple at 1 kHz, the largest at ss_cold.
