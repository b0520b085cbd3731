# Reference of the CL clamp

**Seen.** With the clamp's replica current compared against 1 uA from two copies of the erramp's PMOS bias diode, the clamp engaged at 11.1 uA of ictrl at fs and 14.8 uA at sf. A cascode on the replica changed this by less than 0.2 uA.

**Cause.** The PMOS bias diode carries the current of a W 0.5 NMOS copy of the W 2 ib diode, in another model bin, and the ratio across bins moves with process, most between sf and fs.

**Fix.** The reference is two units of the ib diode in series, in its own model bin, against a PMOS copy of the replica current. With the replica at 1/16 of XMr and R1 the clamp engages between 13.5 uA (ff_hot) and 14.8 uA (ss_cold), 1.1 to 1.4 times the 10.9 uA that ff_hot needs at 40 nA, where it sinks 0.1 nA from CL.
