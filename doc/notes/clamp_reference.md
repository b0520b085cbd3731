# Reference of the CL clamp

**Seen.** With the clamp's replica current compared against 1 uA from two copies of the erramp's PMOS bias diode, the clamp engaged at 11.1 uA of ictrl at fs and 14.8 uA at sf. A cascode on the replica changed this by less than 0.2 uA.

**Cause.** The PMOS bias diode carries the current of a W 0.5 NMOS copy of the W 2 ib diode, in another model bin, and the ratio across bins moves with process, most between sf and fs.

**Fix.** The reference is two units of the ib diode in series, in its own model bin, against a PMOS copy of the replica current. With the replica at 1/16 of XMr and R1 the clamp engages between 13.7 uA (ff_hot) and 14.9 uA (ss_cold), 1.25 to 1.4 times the 10.9 uA that ff_hot needs at 40 nA.

**Seen next.** With a W 2 L 2 sink on CL, the clamp still took 0.1 nA from CL at 10.9 uA and ff_hot, and the loop bench's 40 nA amplitude there fell by 0.24 %. Below the clamp the reference sits in triode at 80 % of its current, so qc rests near 0.1 V, not at vss, and at 105 C the sink conducts at that gate voltage. The sink and its diode are now W 1.1 L 6, a fifth of the W/L, and take 26 pA.
