# Return of the input after the ipwl limit

**Seen.** With the ipwl limit and no input for 3 ms after enable, ipwl stops at the limit and the VGA outputs keep their DC, but when 40 nA returns the output rises to 350 to 420 mV, then falls to the gain floor and is still there at 7.5 ms, so recovery_input gives no figure.

**Cause.** With no input the integrator runs CL to 1.67 to 1.80 V and the gain to its top. The first cycles at 40 nA charge the hold capacitor far above vset, CL takes 0.5 to 1.3 ms to come down from its wound-up level, and the gain then runs to its floor until the droop has released the hold capacitor.

**Fix.** Not in the VGA. The limit removes the collapse of the outputs and the kick it gave; the fast release of the hold capacitor and a clamp of CL are separate changes, and the row needs both.
