# The model's block runs and ngspice's gmin stepping

**Seen.** In the clean CI run of 940241a the model bench could not read the
VGA block run at ff_hot: one line of its gain table was cut by ngspice's note
"Starting dynamic gmin stepping", so model_agreement was left unmeasured
there. The logs of the model bench in the clean CI run of 49e8e34 hold the same
note at every corner: 200 to 439 times in the erramp block run, 326 to 377
times in the VGA block run at tt, ss_cold and ss_hot, and none in the VGA block
run at ff_hot.

**Cause.** Each `op` of a block run starts from ngspice's all-zero guess.
Scratch runs of the VGA block deck at tt (cells of 49e8e34, ipwl 4 uA) found:

| Deck | Plain Newton converges |
|---|---|
| bias cell alone, every output into a diode | yes |
| bias cell and VGA | yes |
| bias cell, VGA and outamp | no: dynamic gmin stepping |
| as above, with the detector input networks | no: dynamic gmin stepping |
| as above, with 1 GOhm from each of outamp's gates to vcm | no: dynamic gmin stepping |

From zero, outamp's gate networks (replica-biased subthreshold MOS resistors
of 100 to 200 MOhm between its gates and vcm) and the nodes inside them
conduct picoamperes, so plain Newton does not converge within its iteration
limit. ngspice then adds a conductance to every node and steps it down to
gmin. The operating point that it reaches is the running one: in the same
run reset is 0.3 uV, the delay node is at vdd and outamp's gate sits 0.2 mV
from vcm. Whether plain Newton converges from zero depends on the corner's
device values, which is why ff_hot needed the stepping in one run and not in
the other. A larger iteration limit (itl1 1000) did not change it.

The note itself is harmless. It did harm because ngspice writes it to the
same log as the deck's `echo` lines, unbuffered, so it landed inside a line of
figures.

**Fix.** The VGA and erramp block runs write their figures with
`echo ... > file` into files of their own (vga_gain.txt, erramp_point.txt),
which ngspice's notes cannot reach, and kosvane/blocks.py reads those files.
A missing or garbled file fails the model bench, as a missing log line did
(tests/test_model.py).
