.. ---------------------------------------------------------------------------
.. datasheet.rst: Kosvane channel datasheet
.. ---------------------------------------------------------------------------

=====================================================================
Kosvane: automatic gain control channel for resonant pressure sensors
=====================================================================

1. Description
==============

Kosvane turns the motional current of a resonant pressure or density sensor,
40 to 400 nA peak at 10 to 50 kHz, into a differential sine of 150 mV peak held
within 1 dB, for the frequency counter that follows. It is built in SKY130 from
the 1.8 V devices, res_high_po and cap_mim_m3_1, runs from 1.71 to 1.89 V over
-40 to 105 C, draws 274 uW at tt and has no trim.

A transimpedance amplifier (tia, 250 kOhm) takes the sensor current. A Gilbert
quad (vga), whose gain rises with the current ipwl injected at one pair's
sources, and a resistor-loaded stage of gain 5 (outamp) drive the output. A peak
detector holds half the peak of outp - outn on CH, as the counter reads the
output, so supply ripple on the outputs' common mode cancels; an error amplifier (erramp)
integrates vset minus the held level on CL and turns V(CL) into the control
current ictrl. A seven-segment piecewise-linear generator of parallel simple
mirrors (pwl_exp) turns ictrl into ipwl so that the gain in dB is linear in
ictrl, after "Design and simulation of an automatic gain control circuit for
sensor systems", section 2.1. The loop therefore settles in nearly the same time
at every level. A bias block supplies the mirrors, a constant-gm reference for
the VGA and outamp, a filtered vcm and a supply-good reset that stays armed
while running.

.. figure:: block_diagram.png

   Block diagram (python3 -m kosvane.datasheet).

2. Pins
=======

The top cell ``kosvane`` (cells/kosvane.spice) has the pins below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 54

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - Only supply
   * - vss
     - ground
     - 0 V
     - Ground and substrate
   * - iin
     - input
     - vcm, 40 to 400 nA peak
     - Sense electrode of the resonator, the TIA's virtual ground
   * - ibias
     - input
     - 2 uA into the pin
     - Bias current, sunk by an NMOS diode
   * - vset
     - input
     - 75 mV above vss
     - Amplitude setpoint; the output peak is about twice vset (section 6)
   * - en
     - input
     - CMOS, high is on
     - Enable; low turns off every block but the vcm divider and the supply-good
       detector, and empties CH and CL
   * - outp, outn
     - output
     - 150 mV peak differential
     - Regulated output, 2 pF per side

3. Operating conditions
=======================

The channel is specified and simulated over the conditions below. Each row of
section 4 holds at the corners tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
resistors and capacitors high), ff_hot (ff, 1.89 V, 105 C, low) and ss_hot
(ss, 1.71 V, 105 C, low) unless it names fewer.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Bench value
   * - Supply vdd
     - 1.71 to 1.89 V
     - steady; 10 us, 1 ms and 10 ms ramps; 100 us at 0 V; 20 us at 1.2 V;
       50 mV peak of ripple at 100 Hz to 100 kHz
   * - Temperature
     - -40 to 105 C
     - per corner
   * - Motional current
     - 40 to 400 nA peak
     - 40, 70, 120, 220, 400 nA
   * - Resonance
     - 10 to 50 kHz, Q 10
     - 20 kHz; 10 and 50 kHz in the band bench
   * - Resonator
     - Rm 1 MOhm, C0 1 pF
     - Lm 79.58 H, Cm 0.7958 pF at 20 kHz
   * - ibias
     - 2 uA
     - current source with 10 MOhm across it
   * - vset
     - 75 mV
     - through 10 kOhm
   * - Load
     - 2 pF per output
     - 2 pF per output
   * - en edges
     - CMOS
     - 100 ns through 1 kOhm

4. Electrical characteristics
=============================

Every figure below is from a simulation on transistors. Each channel bench
simulates pwl_exp extracted from its drawing (Magic, capacitance only) and the
other blocks from their netlists with estimated wire loads; the source column
says which. The model row compares the model with the channel in the same run.

.. include:: characteristics.rst

The drawn generator is signed off on its own. Its row, pwl_law (ipwl in dB
against ictrl, largest error from its line), reads 1.08 to 1.34 dB over the
four corners on the extracted block, against at most 1.5 dB (``signoff run
signoff/pwl_exp.toml`` in the clean CI run of commit 62f23ef, SIGNOFF PASS).

5. Typical performance curves
=============================

The curves below come from the same sign-off run and from ``make model``. Each
plot carries the run that made it in its lower right corner.

.. figure:: gain_law.png

   VGA gain at 20 kHz against ictrl through pwl_exp: the vga_law bench on
   transistors (points) and the model built from the block runs (lines).

.. figure:: amplitude.png

   Regulated output against motional current at 10, 20 and 50 kHz at tt
   (left; lines are the model, points the loop and band benches), and the
   model's output at 120 nA over frequency at each corner (right).

.. figure:: thd.png

   THD of the regulated output at 20 kHz: the thd bench on transistors at 40
   and 400 nA (points) and the model from the VGA's DC transfer and outamp's
   odd transfer (lines). The dashed line is the -36 dBc limit.

.. figure:: settling.png

   Output envelope at tt through the 6 dB downward steps of the settle bench
   (left) and the 20 dB upward step of the recovery_up20 bench (right).

.. figure:: mismatch.png

   Output at 120 nA over 30 seeded mismatch samples at tt (mismatch bench).

.. figure:: supply.png

   Supply rejection at 120 nA: the mean carrier amplitude's error and its
   peak-to-peak against the ripple's frequency, 50 mV peak on vdd, at each
   corner (left, supply_ripple bench; the dotted line is the 2 % limit), and
   the output amplitude at tt through a 1 ms ramp, 100 us at 0 V, 20 us at
   1.2 V and a 10 ms ramp with en tied high (right, supply_dip bench).

6. Model and error budget
=========================

kosvane/model.py holds the channel as equations, one function a block, with
its parameters taken from block runs at the same corner (benches/model/): the
TIA's transimpedance and output noise with the resonator on its input, the PWL
law fitted by its floor, seven breakpoints and slopes, the VGA gain against
ipwl, outamp's gain, the detector's differential divider, high-pass corner,
droop and offset, and erramp's offset, DC
gain, V(CL) per ictrl and integrator constant. The regulated amplitude is the
loop's fixed point, where the held cycle mean equals what erramp needs at vset
for the control current that the gain chain asks for. The model bench runs the
blocks and the channel at each corner and compares them (row model_agreement).
The TIA enters as its simulated transimpedance rather than Rf and Cf alone:
at tt it lies 1.5 % above Rf at 20 kHz (model bench, clean CI run of
62f23ef). doc/notes/vcm_signal.md traces that rise to the signal that the
VGA's input gates put on vcm while vcm had 3 pF of bypass; vcm now has 60 pF
behind 16 MOhm, and the block run was not repeated with vcm held ideal, so
the cause of the rise that remains is not settled. The loop takes the change
and no row moves.

The output departs from twice vset by the terms below. The detector's divider
and droop raise it, and the offsets move it either way. The mismatch bench's
sigma is that of the clean CI run of commit 62f23ef. The root sum square of
the block terms, 2.71 mV, lies 18 % above the channel's 2.29 mV, somewhat
beyond the spread of a sigma taken from 30 samples (about 13 %); the cause of
the rest was not traced. The detector's term is its offset in the block run,
where its inputs come from ideal sources through outamp's load resistors.

.. include:: budget.rst

The model is compared with the channel at 10, 20 and 50 kHz in the table below.

.. include:: band_comparison.rst

The model's settling time for the two 6 dB downward steps at tt, linearised at
the final level, is 0.23 and 0.19 ms, against 0.72 and 0.66 ms on the settle
bench. A 6 dB downward step is a large signal for the detector: its held level
falls only at the droop rate of about 30 mV/ms, so the loop sees a small error
until the held level meets the new peaks. With the droop as a slew the model
gives 0.60 ms for both steps at tt (model_results.rst, section 3). The noise,
SNR and jitter figures of the model are estimates from the TIA's .noise through
the VGA's response; at 40 nA they give 40.7 to 46.5 dB of SNR and 26.5 to
51.7 ns rms of zero-crossing jitter over the four corners (make model on commit
c7e9957, model_results.rst section 5). They leave out the noise of the VGA and
outamp, so the channel's SNR is lower and its jitter larger than these
figures. The full sweeps are in model_results.rst.

7. Application notes
====================

7.1 Resonator
-------------

The sensor connects between a drive node and iin, which the TIA holds at vcm.
The electrode feedthrough C0 adds a current in quadrature, 2 pi f C0 Rm of the
motional current, so the TIA sees 0.8 % more current at 20 kHz and 4.8 % more
at 50 kHz for C0 of 1 pF and Rm of 1 MOhm. The loop absorbs it. The TIA keeps
its phase margin with 1 pF of feedthrough (row tia_phase_margin); a larger C0
was not simulated.

7.2 Setpoint
------------

The differential output peak is twice vset plus the departure of section 6,
about 1.3 % at tt. vset was simulated at 75 mV only, from a 10 kOhm source; the
detector and erramp inputs draw no DC current.

7.3 Bias current
----------------

ibias of 2 uA sets every block current; the constant-gm cell in the bias
block sets the VGA's and outamp's tails against their res_high_po loads, so
their gains track the resistors over the corners. Power at tt is 274 uW at the
larger of 40 and 400 nA (row power).

7.4 Enable, reset and recovery
------------------------------

While en is low every block but the vcm divider and the supply-good detector
is off, and CH and CL are held at vss. The ibias pin's diode stays on, so the
bias source keeps flowing. After en rises, reset stays high for about 45 us,
so that the coupling capacitors of outamp and the detector charge to their
running levels, and the loop then acquires. reset is also high while vdd is
below the supply-good detector's trip and while vdd rises faster than about
0.4 V/ms. The detector stays armed while running: its trip falls by its
hysteresis once vdd is good, and a dip below the falling trip raises reset
again. The table below gives the trip from slow ramps (reset_trip bench, bias
cell alone, 10 mV of 10 kHz on the ramps).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Over the four corners
     - Row
   * - Rising trip
     - 1.32 to 1.53 V
     - reset_trip, at most 1.6 V
   * - Falling trip
     - 1.23 to 1.43 V
     - (none)
   * - Hysteresis
     - 84 to 101 mV
     - reset_hysteresis, at least 50 mV
   * - Supply current of the detector while running
     - 0.54 to 0.68 uA
     - reset_current, at most 1 uA

With en tied high the channel regulates again within 3 ms after each supply
event of the supply_dip bench; the table below gives the worst time over the
four corners, from vdd's return to the output inside 10 % of its final
value.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Worst time
     - Row
   * - 1 ms ramp from 0 V
     - 1.60 ms
     - recovery_ramp
   * - 100 us at 0 V, then a 10 ms ramp
     - 0.19 ms
     - recovery_ramp_slow
   * - 100 us at 0 V, 10 us edges
     - 1.63 ms
     - recovery_dip_zero
   * - 20 us at 1.2 V, 10 us edges
     - 1.44 ms
     - recovery_dip_low

reset rose in every dip and fell once after each, with no other edge while vdd
was above 0.9 V (rows reset_on_dip and reset_chatter). The channel also
regulates within 3 ms of the return of a missing input and of a 20 dB upward
step (rows recovery_no_input and recovery_up20).

7.5 Supply rejection
--------------------

The detector reads outp - outn, so the outputs' common mode, which follows vdd
through outamp's loads, cancels to the match of its two input networks. vcm,
the sensor electrode's DC, reaches the TIA through 16 MOhm and 60 pF (about
170 Hz), so that ripple on the divider drives little current through the
sensor's capacitance. With 50 mV peak of ripple at 120 nA the mean carrier
amplitude moves by at most 0.51 % and its peak-to-peak is at most
1.73 % over 100 Hz to 100 kHz and the four corners (rows
supply_ripple_mean and supply_ripple_envelope, at most 2 %). The largest
envelope ripple is at 1 kHz, where the VGA's gain follows vdd and the loop
cannot. The TIA passes supply ripple above its dominant pole, so the output
also carries the ripple as a tone of its own, up to 8.6 mV at 100 kHz;
it is not an envelope change, but it moves the mean carrier at 100 kHz
(doc/notes/supply_ripple_paths.md). 50 mV of 19 kHz at 40 nA, next to the
carrier, leaves the mean within 0.05 % but beats the envelope at 1 kHz by
3.1 to 4.5 % peak to peak over the four corners (`make ripple-carrier`, not
a row, listed as open).

8. Layout of pwl_exp
====================

pwl_exp is drawn by layout/pwl_exp.py in gdstk, with the ictrl mirror and the
breakpoint reference in common-centroid rows. It passes DRC in KLayout and
Magic and LVS in Netgen, covers 3238 um2, and every channel bench simulates its
extracted netlist.

.. figure:: pwl_exp_layout.png

   pwl_exp as drawn (make layout, rendered by KLayout from the GDS).

9. Open items
=============

The items below are not met or not built, and stand in signoff/pending with
their best figures: THD under mismatch at 400 nA, missed at ss_cold (15 of 30
samples above -36 dBc, worst -28.3 dBc, sample 16, in the clean CI run of
62f23ef) and at ff, 1.71 V, -40 C, supply ripple beside the carrier at 40 nA,
CI's time, the drawn VGA and detector opamp, and drive mode.
