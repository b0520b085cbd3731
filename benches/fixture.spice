* ---------------------------------------------------------------------------
* fixture.spice: steady supply and enable around the channel
* ---------------------------------------------------------------------------
* The including deck defines node `level`, the wanted motional current in nA
* as a voltage.

vdd      vdd   0     {vdd}
ven      enx   0     pulse(0 {vdd} 1u 100n 100n 1 2)
ren      enx   en    1k

.include channel.spice
