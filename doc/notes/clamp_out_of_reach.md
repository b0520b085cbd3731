# The CL clamp out of reach at ff_hot and ss_hot

**Seen.** `make erramp-range` on commit e16c8b5, the first run of that target
since erramp's ib came from the constant-gm current, found that the CL clamp
never engaged at ff_hot and ss_hot: in the clamp block run V(CL) rose to the
OTA's output limit (1.68 V at 1.89 V, 1.48 V at 1.71 V) with ictrl at 22.8
and 24.3 uA, and the clamp's sink stayed below 1 nA. At tt and ss_cold it
engaged at 17.9 and 13.4 uA. The gain-range margin could not be judged at
the two hot corners, and with no input the gain there unwound from the OTA's
rail instead of from the clamp.

**Cause.** The clamp compares ictrl/16 with ib/2, so it engages near 7.1 to
7.5 times ib, and ib is 1.25 times the constant-gm current: 3.59 uA at
ff_hot and 4.13 uA at ss_hot, which put the clamp near 27 and 31 uA. R1 of
30 kOhm (res_high_po, low at those corners) with XMr's Vgs lets V(CL) reach
only 22.8 and 24.3 uA. The loop needs 16.3 and 19.9 uA at 40 nA and 10 kHz
there, so a clamp 1.25 times above the need (the 0.8 margin) had to sit
below about 6 times ib and inside V(CL)'s swing.

**Fix.** R1 is 24 kOhm and the clamp's replica runs at 1/14 of XMr and R1
(W 20/14, fourteen units of R1 in series), so the clamp engages near 6.3 times
ib: 15.8 uA at tt, 11.9 uA at ss_cold, 21.3 uA at ff_hot and 25.5 uA at
ss_hot, at V(CL) of 1.06 to 1.29 V (scratch `signoff sim` of clamp, ipwl_limit
and range_10k at four corners). The loop needs 0.61 to 0.78 of it. The
loop's speed rises with 1/R1: in scratch runs of loop_stability at the four
corners loop_limit_cycle read 0.10 to 0.14 %, the recovery from the 50 to
40 nA step 0.65 to 0.75 ms, and loop_overshoot at ss_cold 14.8 % (limit
25 %), from the hold drooping through the release's dead band while the
faster integrator winds down. A tail of nine units in place of seven, to
keep the crossover of R1 at 30 kOhm, brought that overshoot to 0.4 % but
slowed the start-up at ss_cold (tail 45 nA on 50 pF) so far that the first
400 nA level of loop_stability read 5.9 % of ripple; seven units stay.
