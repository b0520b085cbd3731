.. ---------------------------------------------------------------------------
.. corner_runs.rst: mismatch, error amplifier range and crossing runs
.. ---------------------------------------------------------------------------

==================================
Kosvane channel: long corner runs
==================================

1. Scope
========

Three make targets run the cases that are too long for CI: mismatch at 40 and
400 nA at ss_cold and ff_hot, the output range of the error amplifier, and the
crossings of process, supply, temperature and passives beyond the three named
corners. They read benches/corners/corners.toml, a configuration outside
signoff/, so that `make test` does not run it. It includes the locked limits,
adds the crossing corners and simulates pwl_exp extracted from its drawing, as
signoff/kosvane.toml does.

Every result below is on the first-cut circuits: none of the recovery circuits
(supply-good reset, fast release of the hold capacitor, ipwl limit) was in the
cells that these runs simulated. They have since been merged (commit 49e49b5).
One run of the erramp-range case on that commit (2026-12-23 02:20 UTC, outside
the make target) showed that the configuration, the metered top cell and the
thd bench still run on it (V(CL) 0.657 to 0.981 V, thd_400 -40.2 dBc at
ss_cold); the three targets are to be run again on it in full. Two schematics
were run; the table below names them, and every figure in this record names
its schematic by letter.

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

The benches of A are those of commit 570961a (mismatch: f657686); the
uncommitted change to cells/pwl_exp.spice in the tree during A touched its
comments only.

2. Targets
==========

Each target runs all its cases, prints its tables, writes them under build/
and exits 1 if a run failed or a figure missed its limit. CORES (default 4)
bounds the ngspice runs at once; run one target at a time, since they share
build/corners_top. The table below gives each target's command, runs and
time. CPU time is user plus system time of every process; wall times are on a
shared 8-core machine.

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

The targets share one channel bench, benches/corners/thd_levels.sp, named thd
in the configuration so that the locked rows thd_400na and thd_40na judge it.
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

The failures met in these runs follow; each has a design note, named below.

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
- `-j` bounds one invocation only; the four-run bound holds because each
  target runs one invocation at a time.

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
