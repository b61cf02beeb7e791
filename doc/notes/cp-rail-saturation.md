# cp: where vc saturates

The cross-coupled PMOS are 0.96 of the diodes, so the loads keep a small restoring conductance (about 2 uS at tt) and never latch. The pump imbalance is far larger than what the loads can absorb with both devices of a side in saturation, so vc held in one direction does not stop at a soft knee near the range. It keeps going until the starved node is close to vcc, about +-1.1 V differential at tt in a DC sweep of the loads alone. It comes back at full slew as soon as the direction reverses. The range figures of the bench are the values reached by turbo in a fixed number of cycles, so they are lower bounds, not a saturation level. Note that the mixers' control pairs will forward-bias their base-collector junctions if the logic leaves vc there.
