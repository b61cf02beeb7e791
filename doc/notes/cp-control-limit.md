# cp: vc ran past the mixers' useful range

The pump had no limit, so vc held in one direction in turbo kept moving until one node came close to vcc (about +-1.1 V). In the loop the quadrant swap comes about 60 ns after the boundary detector asserts, so vc ran on to about 460 mV and then had to travel all the way back. Past about 250 mV the mixer weights no longer change, so that travel was wasted, and near 460 mV the mixers' control pairs approach forward base-collector bias.

The fix adds M45 and M46 beside the steering pair M23/M24. Each one takes pump current into the node that is already high. Their gates are driven by two weak-inversion hv NMOS pairs that compare vc_p with vc_n shifted by 0.22 V. The shift is the 6 uA standing sink drawn through R13 or R14 (36.8 kohm). At the limit, M45 and the active steering device carry equal currents, so the level is set where lim_p crosses the high level of xo and does not depend on the gear. In hold the pump carries no current, so the limit adds no leakage. When the direction reverses, both devices pull the same node and vc leaves the limit at full slew.

The shift is ib times an rppd resistor, so it holds only when ib comes from the bias cell (vbg over rppd). The bench now makes ib that way. With an ideal 20 uA source, the limit moves by about 11% with the rppd corner.

| Figure (mV) | tt | ss_hot | ff_cold |
|---|---|---|---|
| limit_pos_mv, turbo | 307 | 297 | 304 |
| limit_neg_mv, turbo | -304 | -305 | -299 |
| limit_track_pos_mv | 296 | 294 | 298 |
| limit_track_neg_mv | -294 | -297 | -297 |

Hold droop at +-150 and +-200 mV matches the cell without the limit to within 2 mV/us at every corner. It comes from the loads' restoring conductance and the base currents of the stand-in control pairs. At ss_hot it reaches 278 mV/us at 200 mV, which is more than half of the tracking step there. This has not been fixed.
