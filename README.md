# Kosvane: automatic gain control channel for resonant sensors

## 1. Description

Kosvane is an automatic gain control channel in SKY130 for resonant pressure and
density sensors. It takes 40 to 400 nA peak of motional current at 10 to 50 kHz
and delivers a differential sine of 150 mV peak, held within 1 dB, into 2 pF per
side for the frequency counter that follows. It runs from 1.71 to 1.89 V over
-40 to 105 C and uses only the kit's 1.8 V devices, res_high_po and cap_mim_m3_1.
There is no trim.

The gain law is exponential in the control current, so the loop settles in the
same time at every level. A seven-segment piecewise-linear generator of parallel
simple current mirrors makes the exponential, after "Design and simulation of an
automatic gain control circuit for sensor systems", section 2.1. Each segment is
a quarter-scale copy of the control current that conducts above its breakpoint
current, mirrored to the output with its own slope.

    resonator --> tia --> vga --Cc--> outamp --> outp/outn (150 mV pk diff, 2 pF per side)
                 250 kOhm  ^ ipwl (limited)     | outp - outn, Cd and Cx
                           |                    v
                        pwl_exp <-- ictrl -- erramp <-- detector (hold, release)
                                    (clamp)    ^ vset      ^ vset
    bias: ibias, en, constant-gm cell, vcm (filtered), armed supply-good reset --> every block

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, every
row with its minimum, typical and maximum over the corners, the performance
curves, the model's error budget and application notes.

The output is regulated where it leaves the channel. The detector senses outp
minus outn, as the counter does, through two matched Cd and Rd networks with a
bridge capacitor Cx that halves the difference, and a differential-difference
opamp holds its peak, half the amplitude, on CH; the outputs' common mode,
which follows vdd through outamp's loads, cancels. The error amplifier
integrates vset minus the held value on CL. CL drives an NMOS
with R1 (24 kOhm) in its source, whose drain current is the control current of
pwl_exp. The error amplifier's tail and the hold's droop current are set by
ratios of unit devices in series or in parallel, so that the loop's
crossover at 40 nA and the droop hold over the corners.

Three circuits bound the loop's recovery from large events. `reset` is held
while vdd is below a level trip (1.32 to 1.53 V over the corners) and while vdd
still rises faster than about 0.4 V/ms, then for 45 us. The supply-good
detector stays armed while running, with 84 to 101 mV of hysteresis, so a dip of
vdd below its falling trip raises reset again. The detector releases
CH at 15 to 17 nA while the held value is more than about 12 mV above vset, and
a clamp stops CL above the largest control current the loop needs, at about
6.3 times the error amplifier's bias current. The
VGA's control current is limited to 0.87 of its pair B tail, tracking the
constant-gm bias, so that its outputs keep their DC with no input.

The VGA tails, pwl_exp's breakpoints and the error amplifier's bias, the
clamp's reference among them, all follow the constant-gm current, so ipwl
takes the same fraction of the tail at a given control current at every
corner, and the law's full scale (five times pwl_exp's bias current) and the
clamp move together. vcm, the TIA's reference and the quad's gate level, is
7/10 of vdd, which keeps the VGA tails above 0.24 V at ss, 1.71 V, 105 C; it
reaches the blocks through 16 MOhm and 60 pF, so that supply ripple on it
drives little current through the sensor's capacitance.
outamp's gates return to vcm through replica-biased subthreshold resistors of
100 to 200 MOhm, within 0.5 ms of reset and of a DC step at the VGA output.
Its input pair is standard Vt at 6.2 um2 a device, so that the pair's offset,
which turns its odd transfer into a second harmonic, stays near 2 mV sigma.

## 2. Results

The table below gives the figures of the clean run of `.ci/run` on commit
96c0753 (2026-12-24, a fresh clone with an empty HOME and a copy of shared/
beside it, 8 cores, the machine otherwise idle), over the corners tt (1.80 V,
27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high), ff_hot (ff,
1.89 V, 105 C, low) and ss_hot (ss, 1.71 V, 105 C, low). `signoff run
signoff/kosvane.toml` ended at SIGNOFF OPEN, with 48 of 49 spec items and 3
of 3 faults passed; the missed row stands in signoff/pending. Every figure
of the table equals that of the clean run of 62f23ef, on the same cells and
benches.
"Schematic, extracted" means the blocks' netlists in cells/ with estimated
wire loads and pwl_exp extracted from its drawing (Magic, capacitance only);
"schematic" means a block bench without pwl_exp. The run's own table,
build/signoff/kosvane/spec/table.md, holds every row.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | 142.5 to 157.5 mV | 151.99 mV | tt | schematic, extracted | met |
| function | 135 to 165 mV | 150.57 to 153.33 mV | all four | schematic, extracted | met |
| regulation | at most 1 dB | 0.008 dB | ss_hot | schematic, extracted | met |
| vga_law_error | at most 1.5 dB | 0.64 dB | ss_hot | schematic, extracted | met |
| vga_law_span | at least 26 dB | 34.6 dB | ff_hot | schematic, extracted | met |
| mismatch_sigma | at most 7.5 mV | 2.29 mV | tt, 30 samples | schematic, extracted | met |
| thd_40na | at most -36 dBc | -52.7 dBc | ss_cold | schematic, extracted | met |
| thd_400na | at most -36 dBc | -40.0 dBc | ss_cold | schematic, extracted | met |
| settle_high, settle_low, settle_ratio | 3 ms, 3 ms, 1.5 | 0.57 ms, 0.53 ms, 1.07 | tt | schematic, extracted | met |
| power | at most 500 uW | 274 uW | tt | schematic, extracted | met |
| tia_phase_margin | at least 55 deg | 69.9 deg | ss_hot | schematic | met |
| detector_phase_margin | at least 45 deg | 88.8 deg | ff_hot | schematic | met |
| loop_overshoot | at most 25 % | 0.17 % | ss_hot | schematic, extracted | met |
| loop_limit_cycle | at most 1 % | 0.09 % | tt | schematic, extracted | met |
| startup | at least 90 % | 98.3 % | ss_cold | schematic, extracted | met |
| model_agreement | at most 3 % | 0.27 % | ff_hot (0.14 to 0.27 % at the four corners) | model, and schematic, extracted | met |
| thd_400na_mismatch (own) | at most -36 dBc | -38.5 dBc at tt; -28.3 dBc at ss_cold (sample 16), 15 of 30 samples above | tt, ss_cold samples | schematic, extracted | missed at ss_cold and at ff, 1.71 V, -40 C, pending |
| thd_40na_mismatch (own) | at most -36 dBc | -45.6 dBc | ss_cold sample 30 | schematic, extracted | met |
| amplitude at 400, 120 and 40 nA under mismatch (own) | 135 to 165 mV | 147.3 to 160.5 mV | tt, ss_cold samples | schematic, extracted | met |
| output_balance (own) | at most 1 % | 0.44 % | tt | schematic | met |
| thd_amplitude_400na, thd_amplitude_40na (own) | 135 to 165 mV | 150.4 to 153.4 mV | all four | schematic, extracted | met |
| loop_recovery_40na (own) | at most 1.05 ms | 0.68 ms | ss_cold (0.60 ms at tt) | schematic, extracted | met |
| recovery_ramp (own) | at most 3 ms | 1.60 ms | ss_cold | schematic, extracted | met |
| recovery_ramp_slow (own) | at most 3 ms | 0.19 ms | ss_hot | schematic, extracted | met |
| recovery_dip_zero, recovery_dip_low (own) | at most 3 ms | 1.63 ms, 1.44 ms | ss_cold | schematic, extracted | met |
| reset_on_dip, reset_chatter (own) | 0 dips, 0 edges | 0, 0 | all four | schematic, extracted | met |
| supply_ripple_mean (own) | at most 2 % | 0.51 % | ss_cold, 100 kHz | schematic, extracted | met |
| supply_ripple_envelope (own) | at most 2 % | 1.73 % | ss_cold, 1 kHz | schematic, extracted | met |
| reset_quiet_ripple (own) | 0 edges | 0 | all four | schematic, extracted | met |
| recovery_no_input (own) | at most 3 ms | 0.91 ms | ss_hot | schematic, extracted | met |
| recovery_up20 (own) | at most 3 ms | 0.71 ms | tt | schematic, extracted | met |
| recovery_up_high, recovery_up_low (own) | at most 3 ms | 0.61 ms, 0.54 ms | ss_cold, ff_hot | schematic, extracted | met |
| thd_400na_ff_low_supply (own) | at most -36 dBc | -50.7 dBc | ff_hot at 1.71 V | schematic, extracted | met |
| reset_trip (own) | at most 1.6 V | 1.53 V | ss_hot | schematic | met |
| reset_hysteresis (own) | at least 50 mV | 84 mV | ff_hot | schematic | met |
| reset_trip_chatter (own) | 0 edges | 0 | all four | schematic | met |
| reset_current (own) | at most 1 uA | 0.68 uA | ff_hot | schematic | met |
| release_dead_band (own) | 5 to 16 mV | 9.9 to 11.9 mV | all four | schematic | met |
| release_dead_band_sigma (own) | at most 1.5 mV | 0.80 mV | tt, 30 samples | schematic | met |
| band (own) | at most 1 dB | 0.45 dB | ff_hot | schematic, extracted | met |
| outamp_gate_return (own) | at most 2 ms | 0.50 ms | ss_cold | schematic | met |
| regulation_tight (stretch) | at most 0.5 dB | 0.008 dB | ss_hot | schematic, extracted | met |
| drift (stretch) | at most 2 % | 1.29 % | tt | schematic, extracted | met |

The channel now rejects supply ripple and re-arms its reset. The detector
reads outp - outn through two matched input networks and a
differential-difference opamp; vcm reaches the TIA, and so the sensor
electrode, through a 170 Hz filter; and the PMOS pairs of the opamp, the
release comparator and erramp have their bodies on their tails, since body
effect had coupled ripple into hold (doc/notes/supply_ripple_paths.md). With
50 mV of ripple at 100 Hz to 100 kHz the mean carrier moves by at most 0.51 %
and its envelope by at most 1.73 % peak to peak, the latter at 1 kHz, where
the VGA's gain follows vdd and the loop cannot. The supply-good detector stays
armed while running, with 84 to 101 mV of hysteresis and 0.54 to 0.68 uA;
reset rises in a dip to 0 V or to 1.2 V and the loop regulates within 1.63 ms
of vdd's return. The detector's two pairs sit 75 mV off balance when CH
charges, which multiplies the mirror's and tails' offsets, so its devices and
erramp's were enlarged until mismatch_sigma read 2.29 mV (doc/notes/
detector_tail_size.md); the larger gates on hold then needed a faster droop,
which also took loop_overshoot at ss_cold from 14.7 to 0.10 % (doc/notes/
hold_droop_overshoot.md). The ramp diode and the start-up pull-up left the
model bins that fail ngspice's parameter check at ss; tests/test_bins.py
checks every geometry of the cells in CI. THD at 400 nA under mismatch at
ss_cold and at ff, 1.71 V, -40 C is still set by the VGA quad's pair offsets.

The model (kosvane/model.py) is built at each corner from block runs alone and
compared with the channel in the same run: its regulated amplitude lies within
0.14 to 0.27 % of the channel's at 40, 120 and 400 nA at the four corners in
the run of 96c0753. Its detector reads the differential output through the
measured differential divider of the two input networks. The block runs write
their figures into files of their own, so that no simulator note can cut them
(doc/notes/model_gmin_stepping.md). The model's sweeps over 10 to 50 kHz and
40 to 400 nA at the four corners, its spectra, noise and error budget are in
doc/model_results.rst and doc/budget.rst, from `make model` on commit
c7e9957 (the cells of 62f23ef).

The drawn generator has its own configuration. `signoff run signoff/pwl_exp.toml`
in the same run ended at SIGNOFF PASS: DRC in KLayout and Magic, LVS,
extraction, the planted layout fault caught, and its law row, pwl_law at most
1.5 dB, at 1.08 to 1.34 dB over the four corners on the extracted block, with
ictrl swept to the law's full scale of five times its bias current. It covers
3238 um2.

Four planted faults are caught: tia_miller_small (a Miller capacitor too
small, caught by tia_phase_margin), outamp_load_digits (outamp's outn load
drawn 230 um long in place of 203 um, caught by output_balance; it moves the
model's outamp share), pwl_exp_swapped_sinks (two breakpoint sinks of the
drawing on each other's segment, caught by vga_law_error; it moves the model's
fitted law) and pwl_exp_narrow_sink (caught by LVS in signoff/pwl_exp.toml).

The plot below shows the loop bench at typical, as `make sim` draws it: the
output and its per-cycle amplitude while the motional current falls from 400 to
40 nA in downward steps.

![Loop at typical](doc/loop_tt.png)

The layout of pwl_exp below was drawn by layout/pwl_exp.py and rendered by
KLayout from the GDS (`make layout`).

![pwl_exp layout](doc/pwl_exp_layout.png)

The open items stand in signoff/pending, each with its reason and best figure:
THD under mismatch at 400 nA (missed at ss_cold in the run above, and also
missed at ff, 1.71 V, -40 C), CI's time, supply ripple beside the carrier at
40 nA (50 mV of 19 kHz beats the envelope by 3.1 to 4.5 %, `make
ripple-carrier`, not a row), and the parts not built yet (the drawn VGA and
detector opamp, drive mode).

## 3. Use

Two commands cover the work. Each builds what it needs first: the Python
environment from requirements.txt under build/venv, and the GDS of pwl_exp.

| Command | What it does |
|---|---|
| `make sim` | Runs the loop bench at typical and writes build/sim/loop_tt.png, the output and its per-cycle amplitude |
| `make test` | Draws pwl_exp, runs the pytest tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make model` | Runs the model's block runs at tt, ss_cold, ff_hot and ss_hot and its mismatch runs at tt (30 samples), and writes doc/model_results.rst and doc/budget.rst: the model's amplitude over 10 to 50 kHz and 40 to 400 nA, spectra, settling, gain law, noise and jitter, and the error budget |
| `make datasheet` | Writes the plots and tables of doc/datasheet.rst from the runs that `make test` and `make model` leave under build/ |

The clean run of `.ci/run` on commit 96c0753 above took 50 min 35 s on 8
cores and 369 CPU-minutes (user and system time of the whole run, from
/usr/bin/time), over CI's aim of 30 minutes and 200 CPU-minutes; the aim
stands in signoff/pending as ci_time. `make test` took 3035 s of it; the spec
check of signoff/kosvane.toml 2893 s. The table below gives each bench of
signoff/kosvane.toml in that run: its runs and the sum of their run times,
each taken as the span of the file times in its run folder, which for
single-threaded ngspice runs is close to their CPU time.

| Bench | Runs | Run time, minutes |
|---|---|---|
| band | 4 | 23.8 |
| detector_stability | 4 | 0.0 |
| drift | 1 | 4.4 |
| loop | 4 | 13.0 |
| loop_stability | 4 | 44.8 |
| mismatch | 60 | 125.3 |
| model | 4 | 39.2 |
| outamp_balance | 4 | 0.1 |
| outamp_dc | 4 | 2.1 |
| recovery_input | 4 | 8.5 |
| recovery_up20 | 4 | 9.0 |
| recovery_up6 | 4 | 19.2 |
| release_threshold | 34 | 7.4 |
| reset_trip | 4 | 0.4 |
| settle | 1 | 5.9 |
| startup | 4 | 3.7 |
| supply_dip | 4 | 14.5 |
| supply_ripple | 4 | 16.0 |
| thd | 5 | 26.3 |
| tia_stability | 4 | 0.0 |
| vga_law | 4 | 2.2 |
| all benches | 165 | 365.8 |

The clean run of 62f23ef, with the same cells and benches, took 43 min 9 s
and 297 CPU-minutes (293.2 minutes of benches); the benches do not all move
together between the two runs (loop_stability 26.1 and 44.8 minutes, band
30.5 and 23.8), so the machine's speed varies from run to run. In the run of
62f23ef the benches supply_ripple and supply_dip took 26.5 minutes, and every
other bench ran about 1.5 times as long as in the clean run of 2c58d80
(179.5 CPU-minutes). The loop bench alone at tt on an idle machine took 194 s
on these cells and 156 s on those of 5f173dc, so about a quarter of that rise
is the larger circuit (the differential detector, erramp's larger stacks, the
supply-good detector and vcm's filter). The recovery benches at a 0.5 us step
read within 6 % of their 0.17 us times at tt in scratch runs and would save
about 16 CPU-minutes; that change is not made yet.

## 4. Tools

The project needs the tools below. `.ci/run` installs make and Python's venv
from Debian if they are missing, and fails if signoff, ngspice, Magic, Netgen,
KLayout or the kit is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Only a last line of SIGNOFF PASS is signed off. signoff/pwl_exp.toml ends at SIGNOFF PASS; signoff/kosvane.toml ends at SIGNOFF OPEN while rows of signoff/pending fail, so the channel is not signed off |
| ngspice 45 | Every bench, and the gm/ID sweeps |
| Magic, Netgen, KLayout | DRC, LVS and extraction of pwl_exp (run by signoff); KLayout also draws the layout picture |
| SKY130 (sky130A under PDK_ROOT) | Device models and rule decks |
| Python 3 with numpy, scipy, matplotlib, pytest, gdstk | Measurements, the model, plots, the layout script and the tests |

## 5. Ports

The top cell `kosvane` (cells/kosvane.spice) has these ports, in this order.

| Port | Direction | Nominal | Description |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | Only supply |
| vss | ground | 0 V | Substrate and ground |
| iin | input | vcm, 40 to 400 nA pk | Resonator sense electrode, TIA virtual ground |
| ibias | input | 2 uA into the pin | Bias current, sunk by an NMOS diode |
| vset | input | 75 mV above vss | Amplitude setpoint; the differential output peak is 2 vset |
| en | input | CMOS, high is on | Enable; low turns off every block but the vcm divider and the supply-good detector, and discharges CH and CL |
| outp, outn | output | 150 mV pk diff | Regulated output, 2 pF per side |

## 6. Files

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file for bias, tia, pwl_exp, vga, outamp, detector and erramp, and the top cell kosvane |
| layout/ | pwl_exp.py, the gdstk drawing of pwl_exp, and picture.py, which renders it |
| benches/ | The ngspice decks of the benches, the fixture and channel around the DUT, the resonator model, benches/model/ for the model's block runs, and benches/corners/ for the long runs |
| kosvane/ | measure.py (per-cycle amplitude and carrier, THD, settling, overshoot, ripple, recovery, band, supply ripple and dips, reset edges), bins.py (the cells' transistors through ngspice's model check at ss), model.py (the channel's equations), blocks.py (the block runs and the parameters they give), model_bench.py (the model bench), sweeps.py (`make model`), datasheet.py (`make datasheet`), corners.py, gmid.py, plot.py |
| signoff/ | kosvane.toml and pwl_exp.toml, their locked limits files and the pending list |
| tests/ | pytest tests of the measurements and the model; tests/cases/ holds the garbled inputs and their generator; tests/faults/ the planted faults |
| doc/ | The datasheet with its generated tables and plots, the model's sweeps, the design review record, the corner runs and design notes |

## 7. Known behaviour

The loop is bounded in time from every state that a bench reaches: 1 ms and
10 ms supply ramps, 100 us at 0 V, 20 us at 1.2 V, enable, a 20 dB upward step
and the return of a missing input, each within 1.64 ms at every corner. The release of CH acts on upward steps of 2 dB
and more; in a run with the resonator retuned to 10 kHz (Q 10) the levels of
2 dB steps at tt and ss_cold regulated within 0.3 % of each other. Once hold
is inside the release's dead band only the droop lowers it, and the output
dips by up to about 14 % below its final value before it settles. For the 6 dB
upward steps that dip lies near the edge of the 10 % band, so t_up_high_ms
moves between about 0.7 and 1.5 ms at tt with changes that leave the regulated
state unchanged.

The ramp hold of reset acts on ramps faster than about 0.4 V/ms; on a slower
ramp reset falls at the level trip and the loop acquires while vdd still
rises, as on the 10 ms ramp of the supply_dip bench. Supply ripple also
reaches the output as a tone at its own frequency, largest at 100 kHz, where
the TIA's rejection of vdd has fallen (8.6 mV at worst); the supply
rows read the carrier in each cycle and count the tone's effect on it.

The bench pwl_law, the law of pwl_exp alone, is the row of signoff/pwl_exp.toml
and also runs with `signoff sim signoff/kosvane.toml pwl_law`.

vcm, the TIA's reference and the VGA's second input, reaches the blocks
through 16 MOhm and 60 pF of gate (about 170 Hz, checked by an .ac of the bias
cell at tt: 41.5 dB below its DC share of vdd at 19 kHz). With 3 pF of bypass
it carried 2.7 % of the TIA output at 10 kHz through the VGA's input gates
(doc/notes/vcm_signal.md); the model's TIA block run still reads 1.5 % above
Rf at 20 kHz, a rise whose cause was not traced again. The loop takes the
gain change and no row moves.

The model's settling time of a 6 dB downward step, linearised, is 0.17 to
0.30 ms, well below the settle bench's 0.72 ms at tt: the detector's held
level falls only at its droop rate of about 30 mV/ms. With the droop as a slew
the model gives 0.60 ms for both at tt.

The model's THD at 20 kHz, from the VGA's DC transfer and outamp's odd
transfer, lies within 1 dB of the thd bench at 40 and 400 nA at tt and
ss_cold; at ff_hot it reads -58.7 and -54.4 dBc against -58.9 dBc for both on
transistors. Its noise and jitter are estimates from the TIA's .noise alone:
they leave out the noise of the VGA and outamp, so the channel's SNR is lower
and its jitter larger than the model's.
