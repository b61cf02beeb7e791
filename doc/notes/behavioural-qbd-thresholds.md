# Behavioural qbd: the cell's thresholds and lag

The behavioural boundary detector still asserted hi at 0.125% and released it at 0.25% of slot X's weight, with no lag, while the transistor cell asserts at 0.241 to 0.244% and releases at 0.466 to 0.499%, and its flag follows vc by 6.3 to 7.5 ns on a 10 mV/ns ramp (qbd bench, schematic, in the note on the thresholds at a quarter percent). The view predated the shorter sense resistors of the replica. A behavioural loop therefore swapped at half the cell's weight and as soon as vc crossed, so it showed neither the turbo overshoot during the lag nor the room that the control limit loses to it.

The view now switches at ln((100 - p)/p) VT for the cell's weight p of each edge, using the behavioural mixer's own law, and the flag passes through a node that slews half its swing in one lag. The assert and release lags differ, as in the cell, whose sense node is slow at the small current it carries near the assert point. The corner's figures are parameters of the subcircuit with tt as the default, as the note on the behavioural views lists. The comparator is now 0.02 mV wide, because at 0.1 mV the threshold's feedback still moved each edge by about 0.3 mV (see the note on the behavioural qbd snapping early).

The behavioural test creeps vc through each edge at 0.02 mV/ns and then ramps it at 10 mV/ns. On the view of this change it gives, at 27 C:

| Figures | hi assert (mV) | hi release (mV) | assert lag (ns) | release lag (ns) |
|---|---|---|---|---|
| tt defaults | 155.92 (155.85 expected) | 137.50 (137.54) | 7.50 (7.5) | 4.70 (4.7) |
| ss_hot figures | 155.81 (155.75) | 138.69 (138.74) | 7.26 (7.3) | 5.73 (5.7) |
| ff_cold figures | 155.58 (155.53) | 136.97 (136.96) | 6.28 (6.3) | 3.91 (3.9) |

lo gives the same figures within 0.05 mV with the sign reversed. The edges of the creep include the 0.1 to 0.15 mV that vc moves during each lag. With a 0.2 ns step limit the release lags came out up to 0.15 ns short, because the step was coarse against the output edge, so the deck limits the step to 0.05 ns. The loop test on behavioural views (`tests/test_loop_behavioural.py`) still locks with one swap before and one after the step on this view.

Measured as the note on the behavioural views describes, with vc ramped through both edges of each sign during the 200 cycles, the view costs 1.4 ms a bus cycle (three runs of 5.39 to 5.88 s for 20 instances on a shared machine), against 1.2 ms for the old view.
