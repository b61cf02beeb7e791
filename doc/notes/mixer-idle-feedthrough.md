# mixer: the idle slot's feedthrough made to lead

Every swap at the pump's control limit stepped the phase backward, because the idle slot still reached the output with the opposite sign to its weight. The window bench found a floor of -0.4 to -1.2 ps below 0.1% of weight, so the two quadrants' curves met at 0.18 to 0.31%, at the replica's assert point. The path was found on a short deck, cancelled with crossed copies of the upper-quad devices, and then overcompensated on purpose, because the kit's mismatch leaves an exact cancellation with either sign.

## Finding the path

The deck ran the mixer alone with its XOR load, slot X driven at 1.2 GHz and slot Y 90 degrees behind, as in the mixer bench, and vc held at 300 mV so that slot X was idle. The netlist of the mixer at commit 2934562 was copied with zero-volt sources in the upper-quad collectors, and nx was toggled at 12 ns. The step is the shift of the output's crossings against slot Y, averaged over the cycles before and after the toggle, and the mean of the rising and falling crossings is given, because J's rising and falling edges both reach the output. The fit noise is about 0.005 ps.

| Case at tt, vc = 300 mV | Rising, falling (ps) | Mean (ps) |
|---|---|---|
| mixer as drawn | -0.439, -0.605 | -0.52 |
| base-collector capacitance of the four upper-quad devices scaled by 1e-3 (cjc, cjep, cbco) | +0.087, -0.075 | +0.006 |
| one crossed copy of each upper-quad device, base and emitter joined | +0.092, -0.079 | +0.007 |
| the same with one copy's area at 1.1 | +0.119, -0.050 | +0.035 |
| two crossed copies of each device | +0.682, +0.503 | +0.59 |
| mixer as drawn, vc at 5.3 VT (0.5% of weight) | +1.499, +1.334 | +1.42 |

Scaling the base-emitter capacitance (cje, cbeo) of the same devices left the idle slot's 1.2 GHz collector current at 3.50 uA against 3.56 uA as drawn. The path is therefore the base-collector junction of the idle pair: the commutator's 260 mV swing reaches the opposite output through each device's Cbc with the opposite sign to the slot's gain. It grows with the clock rate, and it was larger at ss_hot (-0.80 ps) and smaller at ff_cold (-0.31 ps), where the crossed copies gave +0.049 and +0.004 ps.

## Why an exact cancellation is not enough

The kit's mismatch model gives each npn13G2 an independent 10% area spread, and the capacitances scale with it. One device's 10% moves the step by 0.028 ps (the area run above), so the four devices of one slot give a spread of about 0.05 ps at one sigma, 0.018% of weight, at tt and 2.4 GHz. The weight at the pump's limit is under 0.002% at tt, so with an exact cancellation the sign of every swap at the limit would be set by mismatch, and about half of the samples would step backward somewhere. A window bench run with the single copies (tt, on the tree of commit 2934562 with the six-level bench) found the step at 0.04 to 0.1 ps of noise around zero below 0.1% of weight, with the curves "meeting" at 0.046% and 0.026% by chance.

The feedthrough was therefore made to lead by a little more than one device's Cbc. Two crossed copies of each device would do it, but the mixer bench then stopped at its operating point at tt with a NaN in the temperature limiting, and a probe at ff_cold stopped the same way, with the copies' emitters on their bases or on vcc. The copy now has its emitter on its collector, so that its Cbe adds to its Cbc between the commutator output and the opposite output. That runs at every corner.

## Result

Mixer bench, schematic. The toggle is the step when slot X changes sign at 0.5% of weight, and it now includes the leading feedthrough.

| Corner | Commit | span_deg | toggle_ps | amp_min_mv | icc_ma |
|---|---|---|---|---|---|
| tt, as drawn | 2934562 | 90.29 | 1.58 | 190.5 | 1.352 |
| tt, single copies, base on emitter | uncommitted on 2934562 | 90.06 | 2.17 | 187.4 | 1.352 |
| ss_hot, single copies | uncommitted on 2934562 | 89.97 | 2.46 | 166.5 | 1.220 |
| ff_cold, single copies | uncommitted on 2934562 | 90.07 | 1.76 | 210.3 | 1.514 |
| tt | 19431f9 | 89.72 | 2.96 | 185.3 | 1.352 |
| ss_hot | 19431f9 | 89.42 | 3.76 | 163.8 | 1.220 |
| ff_cold | 19431f9 | 89.89 | 2.21 | 208.1 | 1.514 |

The mixpair bench (2.4 GHz, tt) gives the phase step between neighbouring quadrants with vc held at 250 mV, where the idle weight is about 0.006%. It stopped at its operating point at tt as committed, with either mixer, so it now ramps its supplies over 2 ns and starts its levels at 80 ns. On that bench the mixer of commit 2934562 gives steps of -0.61 ps (quadrants 0 to 1 and 2 to 3) and -0.68 ps (1 to 2 and 3 to 0), and the mixer of commit 19431f9 gives +1.005 and +0.94 ps. The output duty stays at 50.73 to 51.64% against 50.73 to 51.54%, and mixpair draws 3.097 mA with either. Both runs were made on the tree of commit 6ef215c with the bench's new start.

The lead adds to every swap, so toggle_ps at ss_hot is 1.3 ps larger than with the single copies, 3.76 ps at 0.5% of weight. A swap at the release point therefore stays under the 5 ps row at the plan's 0.5%, but not with much room, and the quadrant bench does not play such a swap.

The window and quadrant benches on this mixer are in the note on swaps at the control limit stepping forward.
