.. ---------------------------------------------------------------------------
.. corner_runs.rst: mismatch, error amplifier range and crossing runs
.. ---------------------------------------------------------------------------

==================================
Kosvane channel: long corner runs
==================================

1. Scope
========

Three make targets run the cases that are too long for CI: mismatch at
ff_hot and ss_hot, the gain range of the loop against the error amplifier's
clamp and the VGA's ipwl limit at four corners, and the crossings of process,
supply, temperature and passives beyond the named corners. They read
benches/corners/corners.toml, a configuration outside signoff/, so that
`make test` does not run it. It includes the locked limits, with their corners
tt, ss_cold, ff_hot and ss_hot, adds the crossing corners and simulates
pwl_exp extracted from its drawing, as signoff/kosvane.toml does.

Sections 3 to 9 record the earlier forms of the mismatch and error amplifier
targets, which ran benches/corners/thd_levels.sp at ss_cold and ff_hot, and
the crossings; sections 10 to 12 describe the present forms and their trial
runs. Every result of sections 3 to 8 is on the first-cut circuits: none of
the recovery circuits (supply-good reset, fast release of the hold capacitor,
ipwl limit) was in the cells that these runs simulated. They have since been merged (commit 49e49b5).
One run of the erramp-range case on that commit (2026-12-23 02:20 UTC, outside
the make target) showed that the configuration, the metered top cell and the
thd bench still run on it (V(CL) 0.657 to 0.981 V, thd_400 -40.2 dBc at
ss_cold); the three targets are to be run again on it in full. Four sets of
cells were run; the table below names them, and every figure in this record
names its set by letter.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Label
     - Cells
     - Runs
   * - A
     - Commit c80870a: vcm at 5/9 of vdd, every block schematic
     - 2026-12-23, 00:19 to 01:05 UTC
   * - B
     - Commit 884b760: vcm at 3/5 of vdd (section 6), pwl_exp extracted, the
       other blocks schematic
     - 2026-12-23, from 01:12 UTC
   * - C
     - Commit a562a89 (comment changes only in cells/bias.spice): every
       round 2 repair, pwl_exp extracted, the other blocks schematic
     - 2026-12-23, from 02:46 UTC (section 9)
   * - D
     - Commit 2941e45, the first with the locked corner ss_hot: pwl_exp
       extracted, the other blocks schematic
     - 2026-12-23, from 12:27 UTC (sections 10 to 12)
   * - E
     - Commit 1be9c08: erramp's tail and the droop from unit stacks, R1 of
       24 kOhm and the clamp's replica at 1/14; pwl_exp extracted, the other
       blocks schematic
     - 2026-12-23, from 22:46 UTC (section 15)

The benches of A are those of commit 570961a (mismatch: f657686); the
uncommitted change to cells/pwl_exp.spice in the tree during A touched its
comments only.

2. Targets
==========

Each target runs all its cases, prints its tables, writes them under build/
and exits 1 if a run failed or a figure missed its limit, which make reports
as an error (make itself then exits 2). CORES (default 4) bounds the ngspice
runs at once; run one target at a time, since they share build/corners_top.
SAMPLES, MISMATCH_CORNERS, RANGE_CORNERS and CROSSINGS narrow a target for a
trial, as in `make erramp-range RANGE_CORNERS=ss_hot CORES=2`, and its table
then expects only those runs. The table below gives each target's runs and
its CPU time on the full run, estimated from the trial runs of sections 10
to 12 on a shared 8-core machine. CPU time is user plus system time of
every process.

.. list-table::
   :header-rows: 1
   :widths: 22 46 14 18

   * - Command
     - Runs
     - CPU, estimated
     - Table
   * - `make mismatch-corners`
     - mismatch, 30 samples and one run without mismatch, at ff_hot and
       ss_hot (62)
     - 6800 s
     - build/corners_mismatch/mismatch.rst
   * - `make erramp-range`
     - range_10k, range_20k, range_50k, clamp and ipwl_limit at tt, ss_cold,
       ff_hot and ss_hot (20)
     - 2000 s
     - build/corners_erramp/erramp.rst
   * - `make crossings`
     - seven benches at six crossings (42)
     - 4000 s
     - build/corners_crossings/crossings.rst

A mismatch run took 92 s (without mismatch) to 110 s (a sample) at ss_hot.
The runs of erramp-range at ss_hot took 63 s (range_10k), 127 s
(range_20k), 289 s (range_50k), 21 s (clamp) and 3 s (ipwl_limit). The
seven crossing benches took 670 s at sf (section 12), of which thd took 341 s
and loop 286 s; thd, at 0.1 us for 8 ms, is the longest run of the three
targets. At CORES=4 the wall time of a target is about a quarter of its CPU
time, or its longest run if that is more.

The earlier forms of the targets took the times below.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 12 12 14

   * - Command
     - Runs
     - Set
     - Wall
     - CPU
     - Cores
   * - `make mismatch-corners`
     - thd, 30 samples and one without mismatch, at ss_cold and ff_hot (62)
     - A
     - 1276 s
     - 4890 s
     - 4
   * - `make mismatch-corners`
     - as above
     - B
     - 1525 s
     - 5029 s
     - 4
   * - `make erramp-range`
     - thd at ss_cold and ff_hot (2)
     - A
     - 75 s
     - 147 s
     - 4
   * - `make erramp-range`
     - as above
     - B
     - 206 s
     - 186 s
     - 1
   * - `make crossings`
     - seven benches at six crossings (42)
     - A
     - 215 s
     - 823 s
     - 4
   * - `make crossings`
     - as above
     - B
     - 430 s
     - 1098 s
     - 3

`make crossings` runs the channel bench benches/corners/thd_levels.sp, which
the earlier forms of the other two targets also ran. It is named thd in the
configuration, so that the locked rows thd_400na and thd_40na judge it.
It reaches 400 nA from enable and 40 nA by a downward step, holds each 4 ms
and takes every figure from the last 20 cycles of each level; the loop has
settled about 1.5 ms after each event at typical. It runs the project's fixture
and top cell with 0 V meters on ictrl and ipwl, which `make corners-top` writes
into build/corners_top/ before each target. Its figures at level L (400 or 40)
follow.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - amp_L_mv, thd_L_dbc
     - Output amplitude and THD (harmonics 2 to 9) of outp minus outn
   * - tia_thd_L_dbc, vga_thd_L_dbc
     - THD of tia_out and of vga_outp minus vga_outn in the same window
   * - gain_L_db, sign_L
     - VGA gain from tia_out to vga_outp minus vga_outn at 20 kHz; the sign is
       +1 on the working branch (gm of pair A above pair B, output in antiphase
       with the input) and -1 on the inverted one
   * - cl_L_v, ictrl_L_ua, ipwl_L_ua, hold_L_mv
     - Means of V(CL), ictrl, ipwl and the held voltage
   * - settle_L_pct
     - Change of the amplitude between the two halves of the window, so that
       a window still inside a recovery shows

Where this bench and benches/thd.sp were both run (ff, 1.71 V, 105 C on B),
their thd_400 agree within 0.01 dB, at -49.54 dBc.

The crossing corners follow. The first two swap the supply of ss_cold and
ff_hot and keep their passives; the next two swap the passives and keep the
supply. The kit moves resistors and capacitors together.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 22

   * - Corner
     - Process
     - vdd
     - Temp
     - Resistors and capacitors
   * - ss_cold_1v89
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ff_hot_1v71
     - ff
     - 1.71 V
     - 105 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.89 V
     - 105 C
     - high
   * - sf, fs
     - sf, fs
     - 1.80 V
     - 27 C
     - typical

3. Mismatch at ss_cold and ff_hot
=================================

`make mismatch-corners` runs 30 seeded samples (seeds 1 to 30) of the thd
bench at each corner. The table below summarises them on both schematics; the
run without mismatch stands beside each.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 10 10 10 10 8

   * - Figure
     - Corner, set
     - No mismatch
     - Mean
     - Sigma
     - Min
     - Max
     - Unit
   * - Out at 400 nA
     - ss_cold, A
     - 154.84
     - 154.93
     - 3.90
     - 147.11
     - 161.45
     - mV
   * - Out at 40 nA
     - ss_cold, A
     - 154.46
     - 154.61
     - 3.78
     - 146.95
     - 162.28
     - mV
   * - THD at 400 nA
     - ss_cold, A
     - -40.38
     - -37.20
     - 2.42
     - -40.90
     - -33.31
     - dBc
   * - THD at 40 nA
     - ss_cold, A
     - -51.75
     - -45.06
     - 4.24
     - -54.45
     - -38.10
     - dBc
   * - VGA gain at 400 nA
     - ss_cold, A
     - -11.56
     - -11.56
     - 0.51
     - -12.64
     - -10.65
     - dB
   * - ictrl at 400 nA
     - ss_cold, A
     - 1.74
     - 1.83
     - 0.28
     - 1.25
     - 2.56
     - uA
   * - Out at 400 nA
     - ss_cold, B
     - 154.66
     - 154.48
     - 3.99
     - 146.79
     - 162.15
     - mV
   * - Out at 40 nA
     - ss_cold, B
     - 154.40
     - 154.17
     - 3.63
     - 146.64
     - 161.28
     - mV
   * - THD at 400 nA
     - ss_cold, B
     - -40.18
     - -36.03
     - 3.60
     - -40.52
     - -28.53
     - dBc
   * - THD at 40 nA
     - ss_cold, B
     - -52.29
     - -44.62
     - 5.82
     - -54.66
     - -32.22
     - dBc
   * - VGA gain at 400 nA
     - ss_cold, B
     - -11.62
     - -11.61
     - 0.55
     - -12.49
     - -10.31
     - dB
   * - ictrl at 400 nA
     - ss_cold, B
     - 1.71
     - 1.77
     - 0.32
     - 1.09
     - 2.46
     - uA
   * - Out at 400 nA
     - ff_hot, A
     - 153.90
     - 154.14
     - 3.59
     - 146.44
     - 161.84
     - mV
   * - Out at 40 nA
     - ff_hot, A
     - 153.15
     - 153.30
     - 3.64
     - 145.44
     - 161.41
     - mV
   * - THD at 400 nA
     - ff_hot, A
     - -54.76
     - -54.31
     - 6.04
     - -66.60
     - -44.53
     - dBc
   * - THD at 40 nA
     - ff_hot, A
     - -58.77
     - -51.64
     - 4.18
     - -58.60
     - -44.07
     - dBc
   * - VGA gain at 400 nA
     - ff_hot, A
     - -9.45
     - -9.45
     - 0.31
     - -10.26
     - -8.92
     - dB
   * - ictrl at 400 nA
     - ff_hot, A
     - 4.25
     - 4.29
     - 0.21
     - 3.95
     - 4.84
     - uA
   * - Out at 400 nA
     - ff_hot, B
     - 153.49
     - 153.19
     - 3.23
     - 145.69
     - 159.09
     - mV
   * - Out at 40 nA
     - ff_hot, B
     - 153.14
     - 152.87
     - 3.24
     - 145.57
     - 158.92
     - mV
   * - THD at 400 nA
     - ff_hot, B
     - -59.12
     - -54.76
     - 6.00
     - -65.02
     - -44.30
     - dBc
   * - THD at 40 nA
     - ff_hot, B
     - -58.88
     - -52.29
     - 5.01
     - -59.43
     - -40.45
     - dBc
   * - VGA gain at 400 nA
     - ff_hot, B
     - -9.49
     - -9.52
     - 0.31
     - -10.18
     - -8.72
     - dB
   * - ictrl at 400 nA
     - ff_hot, B
     - 4.19
     - 4.20
     - 0.20
     - 3.83
     - 4.58
     - uA

Every sample on both schematics regulated inside 135 to 165 mV at 40 and
400 nA, settled (the envelope moved less than 0.03 % across each window), and
sat on the working branch: the VGA gain at 400 nA was positive in every
sample, and ictrl stayed above 1.08 uA (ss_cold) and 3.83 uA (ff_hot), far
from the rail at zero. ff_hot met -36 dBc in every sample. ss_cold did not, as the
counts below show.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Count of 30 samples
     - ss_cold, A
     - ss_cold, B
     - ff_hot, A
     - ff_hot, B
   * - Runs failed
     - 0
     - 0
     - 0
     - 0
   * - Outside 135 to 165 mV at 40 or 400 nA
     - 0
     - 0
     - 0
     - 0
   * - THD at 400 nA above -36 dBc
     - 13
     - 15
     - 0
     - 0
   * - THD at 40 nA above -36 dBc
     - 0
     - 2
     - 0
     - 0
   * - Wrong branch at 400 nA (gain negative, or ictrl under 0.1 uA)
     - 0
     - 0
     - 0
     - 0
   * - Envelope moving more than 1 % across a window
     - 0
     - 0
     - 0
     - 0

The failing samples at ss_cold are 1, 5, 6, 8, 11, 12, 15, 18, 19, 22, 24, 28
and 30 on A (worst -33.3 dBc at 400 nA, sample 22), and 5, 6, 9, 10, 12, 14,
15, 18, 19, 21, 24, 25, 26, 27, 28 and 30 on B (worst -28.5 dBc at 400 nA,
sample 12, and -32.2 dBc at 40 nA, sample 5).

The failing samples at ss_cold come from two causes, both set out in the note
THD under mismatch at ss_cold. The first is the quad's pair offsets, whose
second harmonic is scaled by Itail / ipwl (about 23 at ss_cold, 400 nA). The
second is a DC offset between outamp's gates: the coupling capacitors hold the
change of the VGA's output offset since reset released the gates, and it
decays only over seconds, so outamp makes a second harmonic at both levels. A
trial on B's cells with outamp's pair at 16 times its area (same W/L, so each
seed draws the same values; 2026-12-23 02:07 UTC) left the counts as they were
(15 samples above -36 dBc at 400 nA, 3 at 40 nA), so outamp's own offset is
not the part that matters. The vcm change of section 6 remedies neither. A
seed draws other values on B, which has one device more (the held voltage of
sample 2 reads 73.1 mV on A and 75.7 mV on B), so the samples of A and B are
not compared one by one.

4. Error amplifier output range
===============================

`make erramp-range` runs the thd bench at ss_cold and ff_hot without mismatch.
V(CL) must stay within 0.15 to 1.3 V with margin; the table below gives it with
ictrl and ipwl at each settled level.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 12 14 12 12 10

   * - Corner
     - Input
     - Set
     - V(CL)
     - Margin
     - ictrl
     - ipwl
     - Out
   * - ss_cold
     - 400 nA
     - A
     - 0.677 V
     - 0.527 V
     - 1.74 uA
     - 0.39 uA
     - 154.8 mV
   * - ss_cold
     - 40 nA
     - A
     - 0.952 V
     - 0.348 V
     - 7.30 uA
     - 3.61 uA
     - 154.5 mV
   * - ff_hot
     - 400 nA
     - A
     - 0.638 V
     - 0.488 V
     - 4.25 uA
     - 1.36 uA
     - 153.9 mV
   * - ff_hot
     - 40 nA
     - A
     - 0.906 V
     - 0.394 V
     - 10.86 uA
     - 11.18 uA
     - 153.1 mV
   * - ss_cold
     - 400 nA
     - B
     - 0.675 V
     - 0.525 V
     - 1.71 uA
     - 0.39 uA
     - 154.7 mV
   * - ss_cold
     - 40 nA
     - B
     - 0.951 V
     - 0.349 V
     - 7.27 uA
     - 3.59 uA
     - 154.4 mV
   * - ff_hot
     - 400 nA
     - B
     - 0.635 V
     - 0.485 V
     - 4.19 uA
     - 1.34 uA
     - 153.5 mV
   * - ff_hot
     - 40 nA
     - B
     - 0.905 V
     - 0.395 V
     - 10.83 uA
     - 11.14 uA
     - 153.1 mV

The same bench in the other targets widens the range. Over the crossings on B
(`make crossings`), V(CL) runs from 0.526 V (ff_hot_rc_high, 400 nA) to
0.958 V (ss_cold_rc_low, 40 nA); over the mismatch samples of A and B
(`make mismatch-corners`) it runs from 0.617 V (ff_hot, 400 nA, B) to
0.986 V (ss_cold, 40 nA, A). The least margin seen
is 0.31 V, to the 1.3 V end. At 40 nA ictrl passes the 10 uA for which R1
was sized at ff_hot and ff_hot_1v71 (10.9 uA without mismatch, up to 11.6 uA
in the ff_hot samples), and ipwl reaches 12.3 uA.

5. Crossings
============

`make crossings` runs the shortest bench of each block and the channel's loop
and thd benches at the six crossings. Each figure is compared with its locked
row (pwl_law's from the locked limits of pwl_exp); power, function_tt and the
settling rows hold at named corners only and are left out, and the THD window
amplitudes are held to the function row's band. The table below gives schematic B; every figure met its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 16 11 9 9 9 9 8 8 9

   * - Figure
     - Row
     - Limit
     - ss_cold_1v89
     - ff_hot_1v71
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf
     - fs
     - Status
   * - tia_stability.pm_deg
     - tia_phase_margin
     - at least 55
     - 87.24
     - 70.62
     - 75.69
     - 81.63
     - 79.52
     - 77.2
     - met
   * - detector_stability.pm_deg
     - detector_phase_margin
     - at least 45
     - 87.82
     - 88.31
     - 86.88
     - 88.94
     - 88
     - 89.65
     - met
   * - pwl_law.fit_err_db
     - pwl_law
     - at most 1.5
     - 1.171
     - 0.9596
     - 1.223
     - 0.917
     - 0.7682
     - 1.273
     - met
   * - pwl_law.span_db
     -
     -
     - 33.95
     - 31
     - 34.39
     - 30.68
     - 30.49
     - 34
     - no row
   * - vga_law.fit_err_db
     - vga_law_error
     - at most 1.5
     - 1.116
     - 0.4045
     - 0.4485
     - 0.5749
     - 0.3429
     - 0.4944
     - met
   * - vga_law.span_db
     - vga_law_span
     - at least 26
     - 37.15
     - 31.55
     - 35.72
     - 32.68
     - 32.18
     - 35.22
     - met
   * - startup.bias_min_pct
     - startup
     - at least 90
     - 96.89
     - 98.17
     - 96.7
     - 98.51
     - 97.5
     - 97.71
     - met
   * - loop.out_120_mv
     - function
     - 135 to 165
     - 154.8
     - 153.2
     - 155
     - 152.5
     - 154
     - 154.1
     - met
   * - loop.reg_err_db
     - regulation
     - at most 1
     - 0.006644
     - 0.0415
     - 0.006764
     - 0.02397
     - 0.008781
     - 0.01
     - met
   * - loop.reg_err_db
     - regulation_tight
     - at most 0.5
     - 0.006644
     - 0.0415
     - 0.006764
     - 0.02397
     - 0.008781
     - 0.01
     - met (stretch)
   * - loop.power_uw
     -
     -
     - 208.2
     - 298.1
     - 248.6
     - 240
     - 243
     - 243.6
     - no row
   * - thd.thd_400_dbc
     - thd_400na
     - at most -36
     - -40.09
     - -49.54
     - -50.46
     - -47.75
     - -50.53
     - -49.85
     - met
   * - thd.amp_400_mv
     - function band
     - 135 to 165
     - 154.9
     - 154
     - 155.1
     - 153.4
     - 154.2
     - 154.3
     - met
   * - thd.thd_40_dbc
     - thd_40na
     - at most -36
     - -53.03
     - -58.3
     - -55.43
     - -53.02
     - -54.21
     - -56.32
     - met
   * - thd.amp_40_mv
     - function band
     - 135 to 165
     - 154.7
     - 153
     - 154.9
     - 152.9
     - 153.9
     - 154
     - met

On schematic A (`make crossings`, 2026-12-23 00:32 UTC) every figure met its
limit but one: thd_400 at ff_hot_1v71 read -30.4 dBc against -36 dBc, with the
window amplitude at 158.1 mV and regulation at 0.233 dB there. Apart from that
case, between A and B the THD figures moved by at most 1.1 dB, the law errors
by at most 0.05 dB and the spans by at most 0.5 dB, start-up by at most
0.25 %, and the phase margins not at all.

6. THD at ff, 1.71 V, 105 C
===========================

On schematic A, with 400 nA reached from enable and regulated, thd_400 read
-30.4 dBc at ff_hot_1v71 (`make crossings`, A). The stage figures of that run,
beside those of ff_hot at 1.89 V (`make erramp-range`, A), follow; the VGA
makes the distortion, nearly all of it as second harmonic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node, 400 nA
     - ff_hot_1v71
     - ff_hot
     - Second harmonic at ff_hot_1v71
   * - tia_out
     - -48.8 dBc
     - -53.5 dBc
     - -48.8 dBc
   * - vga_outp minus vga_outn
     - -30.4 dBc
     - -54.5 dBc
     - -30.6 dBc
   * - outp minus outn
     - -30.4 dBc
     - -54.8 dBc
     - -30.7 dBc

A copy of the thd deck that saved device operating points over the last
millisecond at 400 nA (a private run on A, 2026-12-23 00:27 UTC) gave the
figures below. The other devices read (the quad, bleeds, ipwl mirror and half
copies of the VGA, outamp's pair and tail, the TIA's pair, loads, tail and
output stage) kept more than 0.2 V of Vds over their Vdsat.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure at 400 nA
     - ff_hot_1v71
     - ff_hot
   * - vcm
     - 0.950 V
     - 1.050 V
   * - sa (tail A drain), mean and range
     - 0.143 V, 0.109 to 0.181 V
     - 0.221 V, 0.183 to 0.261 V
   * - sb (tail B drain), mean and range
     - 0.160 V, 0.124 to 0.199 V
     - 0.236 V, 0.198 to 0.277 V
   * - Tail A current, peak to peak
     - 4.3 % of 17.3 uA
     - 1.1 % of 17.9 uA
   * - Tail B current, peak to peak
     - 3.2 % of 17.5 uA
     - 1.0 % of 18.0 uA

The quad's gates sit at vcm, 5/9 of vdd, so the tails lose 0.1 V with the
supply, while the quad's Vgs is 0.81 V. At 105 C U_T is 32.6 mV, and a drain
at 0.11 to 0.2 V is the edge of saturation in weak inversion. The tail
currents then follow the pair sources, which move by half the single-ended
input, and the two tails differ because sb sits above sa; their difference
reaches the output scaled by Itail / ipwl, about 11 here.

The change below puts vcm at 3/5 of vdd, 1.03 V at 1.71 V. It is the fix
proposed from these runs; commit 884b760 has since applied it unchanged.

.. code-block:: diff

   --- a/cells/bias.spice
   +++ b/cells/bias.spice
   @@ -94,8 +94,10 @@
    XMS0  gp     kick   gn    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
    
    * ---------------------------------------------------------------- vcm
   -* 5/9 of vdd, left on while disabled so vcm is ready at enable
   -* nine 200 kOhm units for ratio matching, 1 uA
   +* 3/5 of vdd, left on while disabled so vcm is ready at enable. At 5/9 the
   +* VGA tails sat at 0.14 V at ff, 1.71 V, 105 C, the edge of saturation in
   +* weak inversion, and thd_400 read -30.4 dBc.
   +* ten 200 kOhm units for ratio matching, 0.9 uA
    XRV1  vdd    vcm1   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
    XRV2  vcm1   vcm2   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
    XRV3  vcm2   vcm3   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
   @@ -104,8 +106,9 @@
    XRV6  vcm5   vcm6   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
    XRV7  vcm6   vcm7   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
    XRV8  vcm7   vcm8   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
   -XRV9  vcm8   vss    vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
   -* 3 pF bypass, 1.3 us with the 444 kOhm source
   +XRV9  vcm8   vcm9   vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
   +XRV10 vcm9   vss    vss   sky130_fd_pr__res_high_po w=0.35 l=200.05
   +* 3 pF bypass, 1.4 us with the 480 kOhm source
    XCV   vcm    vss    sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

The table below gives thd_400 and thd_40 before and after the change. The
before figures are A's (`make crossings` and `make erramp-range`, and the thd
bench at tt, 00:19 UTC); the after figures come from a copy of A's cells with
the change, run through the corner configuration with
`-D cells=build/corners_fix/t4p/cells` (2026-12-23 00:40 UTC). The runs of B at
ss_cold, ff_hot and ff_hot_1v71, with pwl_exp extracted, agree with them within
0.01 dB.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - thd_400 before
     - thd_400 after
     - thd_40 before
     - thd_40 after
   * - ff_hot_1v71
     - -30.42 dBc
     - -49.55 dBc
     - -57.24 dBc
     - -58.30 dBc
   * - tt
     - -50.39 dBc
     - -50.14 dBc
     - -54.62 dBc
     - -54.89 dBc
   * - ss_cold
     - -40.38 dBc
     - -40.18 dBc
     - -51.75 dBc
     - -52.30 dBc
   * - ff_hot
     - -54.76 dBc
     - -59.11 dBc
     - -58.77 dBc
     - -58.88 dBc

At ff_hot_1v71 the change also brings regulation from 0.233 to 0.041 dB; the
VGA law's error moves by 0.03 dB and its span by 0.5 dB, start-up by 0.25 %,
and the TIA's phase margin not at all (its bench holds its own vcm). The other
remedies tried on A at ff_hot_1v71 did less or cost ss_cold, as the table
below shows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Trial on A
     - ff_hot_1v71
     - ss_cold
     - tt
   * - Quad W 14 (from 10.5), lower Vgs
     - -46.2 dBc
     - -37.3 dBc
     - -45.6 dBc
   * - Quad W 12.5
     - -39.9 dBc
     - -38.4 dBc
     - not run
   * - Tails and their diodes twice as wide
     - -34.0 dBc
     - not run
     - not run
   * - vcm at 3/5 of vdd
     - -49.5 dBc
     - -40.2 dBc
     - -50.1 dBc

The wider quad loses at ss_cold through its third harmonic and its larger gate
load on the TIA (the TIA's own THD at tt went from -49.2 to -45.8 dBc).

7. Failures
===========

The failures met in these runs follow. Those of sets A and B have a design
note, named below; the last two come from the trial runs of sections 10 and
11, on set D.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Failure
     - Set
     - State
   * - thd_400 at ff_hot_1v71, -30.4 dBc (`make crossings`)
     - A
     - Fixed by vcm at 3/5 of vdd (B: -49.5 dBc). Note: VGA tails at low
       supply and high temperature.
   * - thd_400 above -36 dBc in 13 of 30 samples at ss_cold
       (`make mismatch-corners`)
     - A
     - Open. Note: THD under mismatch at ss_cold.
   * - thd_400 above -36 dBc in 15 of 30 samples and thd_40 in 2 at ss_cold
       (`make mismatch-corners`)
     - B
     - Open. Same note.
   * - Gain-range margin at ss_hot: ictrl 0.909 of the clamp's engagement
       and ipwl 0.802 of the limit, both above 0.8 (`make erramp-range`,
       trial at ss_hot, section 11)
     - D
     - Open.
   * - No settled window at ss_hot in the mismatch bench, with or without
       mismatch; thd_400 -28.9 dBc without mismatch, and -29.8 dBc in a
       settled 400 nA window (`make mismatch-corners`, trial at ss_hot,
       section 10)
     - D
     - Open.

8. Limits of the tools
======================

`signoff sim` served every run; the points below shaped how it was used.

- `--samples N` on a bench that no sampled row names adds N seeded samples
  beside one run without mismatch for each row of that bench; the targets use
  that run as the reference. The seeds are 1 to N at every corner.
- Per-sample figures stand only in each run's post.log; spec/values.csv lists
  named rows only, so kosvane.corners reads the logs and fails on a missing or
  garbled one.
- `--corner` replaces each row's corners, so rows held at tt only (function_tt,
  power) are judged at the crossings too; the crossing table leaves them out.
- `-j` bounds one invocation only; the bound holds because each target runs
  one invocation at a time.
- `--samples 0` leaves the sampled rows out and runs a bench once at each
  corner given; `make mismatch-corners` takes its run without mismatch so, in
  a folder of its own, since a bench that sampled rows name gets no such run
  beside its samples.
- A bench with no row, such as range_10k or clamp, runs once at each corner
  that `--corner` names.

9. Round 2 circuits
===================

The targets were run again on set C. `make erramp-range` took 113 s wall on
4 cores and `make crossings` 347 s.

The error amplifier's range on set C follows (`make erramp-range`). The CL
clamp engages above 13.7 uA of ictrl and is idle at every point.

=======  ==========  =========  ===========================  ==========  =========  ========  =====
Corner   Input (nA)  V(CL) (V)  Margin to 0.15 or 1.3 V (V)  ictrl (uA)  ipwl (uA)  Out (mV)  Range
=======  ==========  =========  ===========================  ==========  =========  ========  =====
ss_cold  400         0.713      0.563                        2.359       0.385      154.5     met
ss_cold  40          0.981      0.319                        7.941       3.569      154.3     met
ff_hot   400         0.657      0.507                        4.691       1.341      153.3     met
ff_hot   40          0.941      0.359                        11.775      11.166     152.6     met
=======  ==========  =========  ===========================  ==========  =========  ========  =====

Every crossing figure of set C met its row (`make crossings`), as the table
below shows.

=========================  =====================  ===========  ============  ===========  ==============  ==============  ========  ======  =============
Figure                     Row                    Limit        ss_cold_1v89  ff_hot_1v71  ss_cold_rc_low  ff_hot_rc_high  sf        fs      Status
=========================  =====================  ===========  ============  ===========  ==============  ==============  ========  ======  =============
tia_stability.pm_deg       tia_phase_margin       at least 55  87.24         70.62        75.69           81.63           79.52     77.2    met
detector_stability.pm_deg  detector_phase_margin  at least 45  87.94         88.34        87.08           88.94           88.11     89.69   met
pwl_law.fit_err_db         pwl_law                at most 1.5  0.9653        0.8741       1.001           0.8382          0.6893    1.072   met
pwl_law.span_db                                                33.89         31.25        34.29           30.95           30.69     33.96   no row
vga_law.fit_err_db         vga_law_error          at most 1.5  0.3323        0.4577       0.5063          0.1904          0.2298    0.6021  met
vga_law.span_db            vga_law_span           at least 26  35.94         31.48        35.15           32.15           31.87     34.57   met
startup.bias_min_pct       startup                at least 90  96.95         97.74        96.54           98.53           97.27     97.58   met
loop.out_120_mv            function               135 to 165   154.6         152.9        154.9           152.7           153.9     154     met
loop.reg_err_db            regulation             at most 1    0.006971      0.04686      0.009096        0.05471         0.008519  0.0105  met
loop.reg_err_db            regulation_tight       at most 0.5  0.006971      0.04686      0.009096        0.05471         0.008519  0.0105  met (stretch)
loop.power_uw                                                  217.5         311.6        259.7           250.6           253.2     254.1   no row
thd.thd_400_dbc            thd_400na              at most -36  -40.07        -49.56       -50.75          -47.71          -50.36    -49.8   met
thd.amp_400_mv             function band          135 to 165   154.7         153.8        155             153.1           154.1     154.2   met
thd.thd_40_dbc             thd_40na               at most -36  -53.09        -58.36       -55.53          -54.06          -54.47    -56.47  met
thd.amp_40_mv              function band          135 to 165   154.5         152.4        154.7           152.6           153.8     153.9   met
=========================  =====================  ===========  ============  ===========  ==============  ==============  ========  ======  =============

`make mismatch-corners` on set C took 2047 s wall on 4 cores. It ran on the
cells of commit 67f2631, before the CL clamp's sink was resized (the clamp is
idle in every window of this bench). The statistics of the 30 samples at
ss_cold follow, beside the run without mismatch.

=======================  ===========  ======  =====  ======  ======
Figure                   No mismatch  Mean    Sigma  Min     Max
=======================  ===========  ======  =====  ======  ======
Out at 400 nA (mV)       154.54       154.95  4.38   144.69  166.03
Out at 40 nA (mV)        154.29       154.38  3.83   144.93  164.65
THD at 400 nA (dBc)      -40.17       -35.97  3.66   -40.47  -27.51
THD at 40 nA (dBc)       -52.36       -41.14  5.69   -51.17  -28.42
VGA gain at 400 nA (dB)  -11.63       -11.42  0.48   -12.37  -10.11
ictrl at 400 nA (uA)     2.36         2.30    0.31   1.67    2.72
=======================  ===========  ======  =====  ======  ======

The counts at ss_cold follow. The target exits 1 on them.

=============================================================  =======
Count                                                          Samples
=============================================================  =======
runs failed                                                    0
outside 135 to 165 mV at 40 or 400 nA                          1
THD at 400 nA above -36 dBc                                    12
THD at 40 nA above -36 dBc                                     6
wrong branch at 400 nA (gain negative, or ictrl under 0.1 uA)  0
envelope moving more than 1 % across the window                0
=============================================================  =======

Every sample regulated on the working branch, and every window had settled. At
ss_cold THD under mismatch is worse than on set B: 12 samples miss -36 dBc at
400 nA (worst -27.5 dBc) and 6 at 40 nA (worst -28.4 dBc), and one sample reads
166.0 mV at 400 nA, above the function band. The causes named in section 3, the
quad's pair offsets and outamp's gate offset, are not addressed by the round 2
repairs, and the case stays open in signoff/pending. The statistics at ff_hot
follow; there every sample met every limit.

=======================  ===========  ======  =====  ======  ======
Figure                   No mismatch  Mean    Sigma  Min     Max
=======================  ===========  ======  =====  ======  ======
Out at 400 nA (mV)       153.30       153.67  3.48   143.32  163.79
Out at 40 nA (mV)        152.61       152.84  3.42   142.69  162.60
THD at 400 nA (dBc)      -58.94       -52.64  5.51   -65.99  -43.66
THD at 40 nA (dBc)       -58.91       -49.80  5.64   -59.46  -39.55
VGA gain at 400 nA (dB)  -9.50        -9.41   0.27   -9.84   -8.89
ictrl at 400 nA (uA)     4.69         4.68    0.22   4.34    5.17
=======================  ===========  ======  =====  ======  ======

10. Mismatch at ff_hot and ss_hot
=================================

`make mismatch-corners` runs the 30 seeded samples (seeds 1 to 30) of the
mismatch bench that CI runs at tt and ss_cold, here at ff_hot and ss_hot, and
the same bench once without mismatch at each. Its bench,
benches/corners/mismatch_levels.sp, is benches/mismatch.sp with the metered
fixture and top cell: the same levels (400 nA from enable for 4 ms, then
120 nA for 2 ms and 40 nA for 2.5 ms by downward steps), the same step of
0.25 us and `.options klu`. It is named mismatch in the configuration, so that
signoff also judges the locked mismatch rows at these corners. The meters add
no device, so a seed draws the same sample: samples 1 and 2 at ss_hot gave the
five figures of CI's bench (`signoff sim signoff/kosvane.toml mismatch`) to
six digits.

Each sample records the figures below. Every window is that of CI's bench:
the last 10 cycles at 120 nA and the last 20 cycles at 400 and 40 nA.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning and limit
   * - amp_400_mv, out_mv, amp_40_mv
     - Output amplitude at 400, 120 and 40 nA; 135 to 165 mV
   * - thd_400_dbc, thd_40_dbc
     - THD of outp minus outn; at most -36 dBc
   * - vga_thd_L_dbc, gain_L_db, sign_L
     - THD of vga_outp minus vga_outn, and the VGA gain and its sign as in
       section 2, at 400 and 40 nA
   * - ictrl_L_ua, ipwl_L_ua, cl_L_v, hold_L_mv
     - Means of ictrl, ipwl, V(CL) and the held voltage at 400 and 40 nA
   * - settle_400_pct, settle_120_pct, settle_40_pct
     - Change of the amplitude from the first half of the last 20 cycles of
       the level to the second; at most 1 %

A sample fails on a missed limit, on an unsettled window, or on the wrong
branch (a negative gain at either level, or ictrl under 0.1 uA at 400 nA).
The table lists every sample, failures included, with the loop's state in a
second table, then the statistics beside the run without mismatch, and the
count of each kind of failure.

The target was run once in a reduced form, `make mismatch-corners
MISMATCH_CORNERS=ss_hot SAMPLES=2 CORES=2`, on the cells of commit 2941e45
(2026-12-23 12:27 UTC): three runs in 210 s wall and 319 s CPU. It exited
with both samples failed; the figures follow.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at ss_hot
     - No mismatch
     - Sample 1
     - Sample 2
   * - Out at 400, 120, 40 nA (mV)
     - 140.5, 148.8, 140.5
     - 122.8, 136.3, 133.4
     - 142.2, 149.6, 144.3
   * - THD at 400, 40 nA (dBc)
     - -28.9, -53.3
     - -30.7, -49.5
     - -34.9, -58.3
   * - Settle at 400, 120, 40 nA (%)
     - 25.6, 38.3, 11.1
     - 37.8, 43.6, 8.8
     - 18.9, 32.3, 8.0
   * - VGA THD at 400 nA (dBc)
     - -29.0
     - -31.2
     - -34.5
   * - ictrl at 400, 40 nA (uA)
     - 5.94, 13.28
     - 5.53, 12.98
     - 5.56, 12.59
   * - ipwl at 400, 40 nA (uA)
     - 1.84, 13.43
     - 1.52, 12.49
     - 1.66, 12.84

No window of the three runs had settled, so their amplitude and THD are those
of a recovering loop. Without mismatch the output reaches 151 mV only 2.0 ms
after enable and is still rising at the 400 nA window; after each downward
step it falls to about 60 mV within 0.5 ms, while hold droops at about
13 mV/ms (74.6 to 57.4 mV in 1.3 ms), and it is still rising when the level
ends: 135.6 to 152.7 mV across the 120 nA window, 142.8 to 150.1 mV across
the last 0.45 ms at 40 nA. The schedule is that of CI's bench, which runs at
tt and ss_cold only.

The THD at 400 nA is not an effect of the unsettled window alone. The 400 nA
window of range_20k at ss_hot (section 11), settled to 0.002 %, read with the
same THD measure gives -29.8 dBc (a reading of that run's waveform outside the
target); its 40 nA window gives -59.2 dBc.

11. Gain-range margin
=====================

`make erramp-range` runs three channel benches and two block runs at tt,
ss_cold, ff_hot and ss_hot. The channel benches, benches/corners/range_10k.sp,
range_20k.sp and range_50k.sp, run the metered fixture and top cell with the
resonator retuned to 10, 20 and 50 kHz as benches/band.sp retunes it (Q 10,
C0 1 pF, the drive through 1 kOhm): 400 nA from enable for 4 ms (3.5 ms at
50 kHz), then 40 nA by a downward step, held 6 ms, at about 200 points a
cycle with `.options klu`. In the last 20 cycles of each level each records
the amplitude, V(CL), ictrl and ipwl, and two settledness figures: the change
of the amplitude and of ictrl from the first half of the window to the
second, each at most 1 %. The window's zero crossings must match the bench's
frequency, so that a run left at 20 kHz is refused.

The block runs measure the two ends of the control range at each corner. The
bench clamp (benches/corners/clamp.sp) runs the bias block, erramp, and
pwl_exp as the load of ictrl; vset and hold come through 10 kOhm, hold 20 mV
below vset, so that the integrator drives CL upward at 0.15 to 0.35 V/ms from
the end of reset until the clamp stops it. The bench ipwl_limit
(benches/corners/ipwl_limit.sp) runs the bias block, pwl_exp, the VGA and
outamp as benches/vga_law.sp does, with ictrl from a current source with
10 MOhm across it, swept in DC from 0 to 30 uA. The two figures are defined
as follows.

- The clamp's engagement ictrl is the ictrl at which the clamp's sink device
  XMqk carries 1 nA from CL while the integrator drives CL upward in the
  clamp block run.
- The ipwl limit is 0.99 of the ipwl that the VGA gives pwl_exp with ictrl at
  30 uA, three times full scale, in the ipwl_limit block run.

The clamp's reading does not depend on the ramp: at tt, hold 10 and 20 mV
below vset (CL rising at 0.12 and 0.20 V/ms) gave 15.234 and 15.235 uA. The
run fails if the sink never reaches 1 nA, or if CL still moves by more than
5 mV in the last 0.5 ms. The limit's run fails if ipwl moves by more than 1 %
over the last third of the sweep, where it would not yet have stopped rising.

The gain-range margin holds at a corner when the largest ictrl of the six
points (40 and 400 nA at each frequency) is at most 0.8 of the clamp's
engagement ictrl, and the largest ipwl is at most 0.8 of the ipwl limit. A
point that did not regulate (135 to 165 mV) or did not settle leaves its
corner unjudged, and counts as a failure.

The target was run once in a reduced form, `make erramp-range
RANGE_CORNERS=ss_hot CORES=2`, on the cells of commit 2941e45 (2026-12-23
12:43 UTC): five runs in 359 s wall and 512 s CPU. The block runs were also
run alone at the other three corners (`signoff sim
benches/corners/corners.toml clamp ipwl_limit --corner tt,ss_cold,ff_hot`,
12:49 UTC, 58 s wall). Their figures follow.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Clamp ictrl
     - Clamp V(CL)
     - ipwl limit
     - ictrl at the limit
     - ipwl at 10 uA ictrl
   * - tt
     - 15.24 uA
     - 1.183 V
     - 11.08 uA
     - 12.24 uA
     - 7.30 uA
   * - ss_cold
     - 15.50 uA
     - 1.306 V
     - 7.76 uA
     - 10.62 uA
     - 6.94 uA
   * - ff_hot
     - 14.78 uA
     - 1.052 V
     - 15.99 uA
     - 14.56 uA
     - 7.75 uA
   * - ss_hot
     - 15.15 uA
     - 1.088 V
     - 17.90 uA
     - 15.88 uA
     - 7.28 uA

At ss_hot every point regulated and settled; the loop's state follows.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Frequency
     - Input
     - Out
     - V(CL)
     - ictrl
     - ipwl
     - Settle, ictrl settle
   * - 10 kHz
     - 400 nA
     - 159.0 mV
     - 0.754 V
     - 6.27 uA
     - 2.09 uA
     - 0.066, 0.050 %
   * - 10 kHz
     - 40 nA
     - 153.7 mV
     - 1.039 V
     - 13.78 uA
     - 14.35 uA
     - 0.027, 0.005 %
   * - 20 kHz
     - 400 nA
     - 158.4 mV
     - 0.753 V
     - 6.25 uA
     - 2.10 uA
     - 0.002, 0.011 %
   * - 20 kHz
     - 40 nA
     - 152.9 mV
     - 1.037 V
     - 13.72 uA
     - 14.25 uA
     - 0.003, 0.001 %
   * - 50 kHz
     - 400 nA
     - 161.7 mV
     - 0.752 V
     - 6.23 uA
     - 2.04 uA
     - 0.002, 0.006 %
   * - 50 kHz
     - 40 nA
     - 156.1 mV
     - 1.034 V
     - 13.63 uA
     - 14.09 uA
     - 0.000, 0.001 %

The margin missed at ss_hot on both counts. The loop needs 13.78 uA of ictrl
at 40 nA and 10 kHz, 0.909 of the clamp's 15.15 uA, and 14.35 uA of ipwl,
0.802 of the 17.90 uA limit. It works beyond pwl_exp's full scale of 10 uA,
where ipwl rises in its last segment alone: 5.9 dB over the 3.8 uA above full
scale, about half of the law's 3 dB/uA below it. The loop is correspondingly
slow there: in the first form of these benches, with 40 nA held 4 to 5 ms,
the 20 kHz point had not settled (1.13 %), and the output regulated again
only 3 to 3.5 ms after the step.

12. Crossings on commit 2941e45
===============================

`make crossings` needed no change. Run once in a reduced form,
`make crossings CROSSINGS=sf CORES=2` (2026-12-23 12:50 UTC), it ran the seven
benches at sf in 355 s wall and 670 s CPU, and every figure met its row:
tia_phase_margin 79.5 deg, detector_phase_margin 88.1 deg, pwl_law 0.69 dB,
vga_law_error 0.23 dB and span 31.9 dB, startup 97.3 %, function 153.9 mV,
regulation 0.0085 dB, thd_400 -50.4 dBc at 154.1 mV and thd_40 -54.5 dBc at
153.8 mV.

13. Runs of the production-margin stage
=======================================

The cells of this stage differ from those of sections 10 to 12 in four ways:
vcm at 7/10 of vdd, pwl_exp's and erramp's bias from the constant-gm current
at 1.25 times the unit, outamp's gate bias, and the mismatch bench's first
level held 4 ms. The three targets were not run in full on these cells: a run
of `make erramp-range` was started on commit fb707d9 and stopped unfinished to
free the cores for the sign-off run, and `make mismatch-corners` and
`make crossings` were not started. Their results on these cells are therefore
not recorded here, and the gain-range margin stays in signoff/pending.

The runs below were made on scratch copies of the cells with `signoff sim`,
one bench at a time, and are the attempts at THD under mismatch and at the
fourth corner that the sign-off run of this stage then judged.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cells
     - Run
     - Result
   * - Commit 51fb743
     - thd_levels at four corners, no mismatch
     - thd_400 -50.1, -40.2, -58.9 and -29.8 dBc at tt, ss_cold, ff_hot and
       ss_hot; ictrl at 40 nA 13.7 uA at ss_hot, at the clamp
   * - vcm at 7/10 of vdd
     - 400 nA for 2.5 ms at ss_cold and ss_hot, no mismatch
     - thd_400 -39.9 dBc at ss_cold (VGA -37.9 dBc) and -54.9 dBc at ss_hot;
       tails at 0.38 to 0.47 V and 0.24 to 0.34 V
   * - vcm at 7/10 of vdd
     - the same at ss_cold, 30 seeded samples
     - 21 of 30 samples above -36 dBc at the output (worst -26.9 dBc), 18 of
       30 at the VGA output (worst -28.0 dBc); the output read worse than the
       VGA in most samples, from outamp's gate offset (doc/notes/outamp_gate_bias.md)
   * - Half drive of the quad through an RC network, quad and tails doubled
     - 400, 120 and 40 nA at four corners, no mismatch
     - thd_400 at ss_cold -41.8 and -42.6 dBc in two variants (VGA -40.9 and
       -42.6 dBc); the VGA's largest gain fell by about 5 dB; set aside
       (doc/design_review.rst, section 8)
   * - vcm, bias from the constant-gm current at 1.0 and 1.25 times the unit
     - loop_stability at ss_hot
     - ripple 6.25 % (vcm alone), 2.08 % and 1.23 % (doc/notes/loop_ss_hot.md)

14. The quad's operating point and the VGA prototypes
=====================================================

A scratch block bench of the VGA (the channel's bias block, outamp as load,
a 20 kHz sine about vcm at the TIA output level of 400 nA for each corner,
ipwl set by bisection for 31 mV peak differential at the VGA output) read
the quad's operating point of the cells of commit 940241a and of the first
prototype of doc/notes/vga_quad_divider.md (a divider of 0.61 to 0.64, a
standard-Vt quad on its own gate level, 0.9 MOhm loads). K is the change of
HD2 per volt of offset in series with one quad gate, from runs at +2 and
-2 mV; the tails' lowest drain voltage is read over the last 20 cycles; the
gain ratio is the VGA's gain at 50 kHz at its ipwl limit over 10.5 times its
400 nA gain. The runs were made with `signoff sim` on 2026-12-23 between
17:35 and 18:20 UTC; the bench and the prototype cells were not committed.
The table below gives each figure as before / after.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ss_cold
     - tt
     - ss_hot
     - ff_hot
   * - TIA output peak V
     - 109 mV
     - 102 mV
     - 87 mV
     - 93 mV
   * - Divider ratio at the quad
     - 1 / 0.64
     - 1 / 0.63
     - 1 / 0.61
     - 1 / 0.62
   * - ipwl at 400 nA
     - 0.43 / 0.35 uA
     - 0.73 / 0.71 uA
     - 1.70 / 2.12 uA
     - 1.33 / 1.59 uA
   * - Tails' drain voltage, lowest
     - 0.376 / 0.210 V
     - 0.407 / 0.287 V
     - 0.244 / 0.385 V
     - 0.410 / 0.387 V
   * - K
     - 13.5 / 7.1 per V
     - 7.7 / 4.2 per V
     - 4.5 / 2.6 per V
     - 4.5 / 2.5 per V
   * - HD3 at the VGA output
     - -37.9 / -46.5 dBc
     - -46.1 / -55.7 dBc
     - -60.8 / -71.6 dBc
     - -56.2 / -79.2 dBc
   * - HD2 without offset
     - -55.0 / -57.3 dBc
     - -54.7 / -60.8 dBc
     - -56.0 / -54.6 dBc
     - -52.7 / -60.6 dBc
   * - Gain ratio at 50 kHz
     - 2.65 / 3.51
     - 2.20 / 2.65
     - 1.50 / 1.47
     - 1.73 / 1.82

The prototype met thd_40na and thd_400na at four corners (-51.3 dBc at
ss_cold the worst at 400 nA), vga_law (0.27 to 0.61 dB, 36.6 to 38.0 dB),
tia_phase_margin, startup and recovery_no_input in `signoff sim` runs, and
failed the 30 seeded samples of the mismatch bench at ss_cold: 13 of 30
amplitudes at 400 nA outside 135 to 165 mV, and 5 of 30 with the quad's
gates held at their level during reset (doc/notes/vga_quad_divider.md). It
was not built. outamp's new pair (standard Vt, W 3.9 L 1.6) was built; its
block runs are in doc/design_review.rst, finding 44.

`make mismatch-corners`, `make erramp-range` and `make crossings` were not
run in this stage: the VGA change that they were to check was not built, and
the cells differ from those of commit 940241a only in outamp's pair. Their
last results stay those of sections 10 to 13, and the gain-range margin stays
in signoff/pending.

`make model` was run on commit 706e3a2 after the clean CI run. Its model
sweeps at tt, ss_cold and ff_hot ran (218 s on 8 cores) and feed the
datasheet; its mismatch step failed in 13 of 30 samples at tt, where the
outamp block run had not settled (doc/notes/model_outamp_settling.md), so
doc/model_results.rst and doc/budget.rst were not rewritten.

15. Gain range and crossings on commit 1be9c08
==============================================

The cells of set E differ from those of section 14 in erramp and the
detector only: erramp's tail is ib/32 and the droop sink 1/9000 of the
detector's 2 uA, each through unit stacks (doc/notes/loop_ss_hot.md), R1 is
24 kOhm and the clamp's replica runs at 1/14 (doc/notes/clamp_out_of_reach.md).
The targets ran with CORES=7 on an otherwise idle 8-core machine.

`make erramp-range` on commit e16c8b5 (the same cells with R1 at 30 kOhm and
the replica at 1/16; 2026-12-23 22:30 UTC, 249 s wall, 1393 s CPU) failed
twice: the clamp never engaged at ff_hot and ss_hot, where V(CL) rose to the
OTA's limit with ictrl at 22.8 and 24.3 uA. An earlier run on e1b0905 also
failed its ipwl limit at ss_hot, whose sweep ended at 30 uA of ictrl; the
bench now sweeps to 45 uA. `make erramp-range` on 1be9c08 (22:46 UTC, 206 s
wall, 1187 s CPU) then passed at every corner. Its margins follow.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 12 18 16 12

   * - Corner
     - Largest ictrl
     - Clamp ictrl
     - Ratio
     - Largest ipwl
     - ipwl limit
     - Ratio
   * - tt
     - 10.66 uA
     - 15.78 uA
     - 0.676
     - 6.34 uA
     - 11.08 uA
     - 0.572
   * - ss_cold
     - 7.22 uA
     - 11.89 uA
     - 0.607
     - 3.55 uA
     - 7.76 uA
     - 0.457
   * - ff_hot
     - 16.29 uA
     - 21.32 uA
     - 0.764
     - 11.62 uA
     - 15.99 uA
     - 0.727
   * - ss_hot
     - 19.88 uA
     - 25.45 uA
     - 0.781
     - 14.07 uA
     - 17.90 uA
     - 0.786

The largest ictrl and ipwl are at 40 nA and 10 kHz at every corner. Every
point (40 and 400 nA at 10, 20 and 50 kHz) settled: output 152.8 to 156.6 mV,
V(CL) 0.666 to 0.783 V at 400 nA and 0.891 to 1.129 V at 40 nA. CL stops
0.009 to 0.017 V above the clamp's engagement.

`make crossings` on 1be9c08 (22:50 UTC, 289 s wall, 1917 s CPU) met every row
at the six crossings: tia_phase_margin at least 70.6 deg (ff_hot_1v71),
detector_phase_margin at least 87.9 deg, pwl_law at most 1.373 dB
(ff_hot_rc_high), vga_law_error at most 0.54 dB and its span at least 34.3 dB,
startup at least 97.8 %, the function row 153.0 to 154.5 mV, regulation at
most 0.018 dB, thd_400na at most -39.7 dBc (ss_cold_1v89) and thd_40na at most
-53.2 dBc. A run on e1b0905, before the R1 change, read every figure within
0.15 dB, 0.2 mV and 0.1 % of these.

`make mismatch-corners` was not run on these cells: THD under mismatch at
ff_hot and ss_hot is set by the VGA's quad and outamp's pair, which this stage
did not change, and its last results stay those of section 10.


16. Supply ripple beside the carrier, on commit 62f23ef
=======================================================

`make ripple-carrier` on 62f23ef (05:30 UTC, 275 s wall, 276 s CPU, one core
beside `make model`) ran the channel at 40 nA with 50 mV peak of 19 kHz on
vdd, 1 kHz from the carrier, where the sensor's current is smallest against
what supply ripple injects. The table below gives the carrier's amplitude in
each cycle over the two milliseconds from 5 ms, against its clean value
before the ripple starts at 4 ms.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Clean amplitude
     - Mean change
     - Peak to peak
   * - tt
     - 152.17 mV
     - 0.005 %
     - 3.09 %
   * - ss_cold
     - 153.61 mV
     - 0.020 %
     - 4.17 %
   * - ff_hot
     - 151.03 mV
     - 0.001 %
     - 3.57 %
   * - ss_hot
     - 150.54 mV
     - 0.050 %
     - 4.48 %

The envelope beats at 1 kHz, 149.6 to 154.3 mV at tt, steady over both
milliseconds; the output carries a 2.6 mV tone at 19 kHz there. The mean
holds, but the beat is twice the 2 % that the supply rows allow at 100 Hz to
100 kHz and 120 nA. At 40 nA the gain from the TIA's output to the channel's
is about ten times that at 400 nA, so both the current that vcm's ripple
drives through the sensor and the TIA's own supply ripple above its dominant
pole (review finding 64) reach the output larger. This case is not a row; it
stands in signoff/pending as ripple_beside_carrier.

`make crossings` on 117bb6f (the cells of 62f23ef; 06:03 UTC, 428 s wall,
2955 s CPU) met every row at the six crossings: tia_phase_margin at least
70.6 deg (ff_hot_1v71), detector_phase_margin at least 88.8 deg, pwl_law at
most 1.373 dB (ff_hot_rc_high), vga_law_error at most 0.54 dB and its span at
least 34.3 dB, startup at least 98.4 %, the function row 150.1 to 154.6 mV,
regulation at most 0.0064 dB, thd_400na at most -39.9 dBc (ss_cold_1v89) and
thd_40na at most -53.4 dBc.

`make mismatch-corners` on 67e0a17 (the cells of 62f23ef; 06:15 UTC, 823 s
wall, 5597 s CPU) failed its own settling test in 25 of 60 samples and met
every other limit. At ff_hot the amplitudes under mismatch read 146.6 to
154.5 mV, THD at most -42.4 dBc at 400 nA and -54.7 dBc at 40 nA; at ss_hot
144.7 to 154.7 mV, -43.2 and -55.9 dBc. The envelope moved by more than 1 %
across a window in 10 samples at ff_hot and 15 at ss_hot, by up to 1.71 and
1.96 %: the levels of this bench are 2 to 2.5 ms long, and some samples are
still recovering from the step into them at the end (the same as the CI's
mismatch bench shows at tt and ss_cold, up to 2.0 %). Its table is
build/corners_mismatch/mismatch.rst, not committed.

`make erramp-range` was not run on these cells. The loop's gain range is set
by the VGA, pwl_exp and the clamp, which did not change, but the amplitude
that the loop holds did, so its last result (section 15) is not that of the
channel as it stands.
