# Droop of the held level taken as 1/f

**Seen.** The first model put the held cycle mean below its peak by a fixed fraction of one cycle's droop, the droop being the 20 kHz figure scaled as 1/f. It then read 0.9 to 1.0 % above the band bench at 10 kHz and 0.2 to 0.6 % below it at 50 kHz, at every corner, while it agreed within 0.11 % at 20 kHz.

**Cause.** The detector run at tt shows the mean 1.56 mV below the peak at 10 kHz, 1.06 mV at 20 kHz and 0.74 mV at 50 kHz, against 2.12 and 0.42 mV for 1/f scaling. The sink's current falls with the held level, and the follower charges CH over a part of each cycle that depends on the period.

**Fix.** The model takes the mean below the peak from the detector run at each of 10, 20 and 50 kHz and interpolates linearly in the period. Against the band bench it now reads within -0.16 to +0.23 % at every corner.
