# Block-run source returned through vcm

**Seen.** In the first outamp block run, with the input sine in series with 100 Ohm from vcm, the VGA output amplitude drifted and vcm carried part of the input.

**Cause.** The source's return current flowed into vcm, a 480 kOhm node, so the stimulus itself moved the VGA's reference input. In the channel the TIA output drives the VGA from a low impedance and returns through the supplies.

**Fix.** The block runs drive the VGA input from a source that follows vcm through a controlled source referred to ground, so no signal current enters vcm.
