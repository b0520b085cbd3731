* ---------------------------------------------------------------------------
* channel.spice: sensor, channel and loads for the channel benches
* ---------------------------------------------------------------------------
* The including deck supplies vdd, en and node `level`, the wanted motional
* current in nA as a voltage. Steps of `level` fall on zero crossings of the
* drive. The resonator is tuned to the drive frequency fdrive.

.param fdrive=20k

* references
ibias    vdd   ibias 2u
rbias    vdd   ibias 10meg
vsetsrc  vsetx 0     75m
rset     vsetx vset  10k

* sensor: drive of Rm times the wanted current, through 1 kOhm
bdrive   drivex 0    v = 1e6 * 1e-9 * v(level) * sin(2 * pi * fdrive * time)
rdrive   drivex drive 1k
xsensor  drive  iin  resonator fres={fdrive}

* channel and its loads
xdut     vdd 0 iin ibias vset en outp outn kosvane
cloadp   outp  0     2p
cloadn   outn  0     2p

.include resonator.spice
.include ../cells/kosvane.spice
