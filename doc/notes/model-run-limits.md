# Model: R, G and L set by the leak at ss_hot

At ss_hot the pump in hold restores vc toward zero at about 55% of a tracking step at 200 mV (bench `model`, pump deck, 1.6 and 2.4 GHz). When lock lies on a quadrant boundary the loop swaps back and forth, and during each 4-cycle hold the leak pulls vc a few mV away from the end of the range. After a few dozen swaps vc has climbed above the release point of the boundary flag. The pump then has to bring vc back past the assert point against the leak, at under half a tracking step a bus cycle, while the output barely moves in the bend, and the detector shows one sign for up to 13 logic cycles at 2.4 GHz (9 at 1.6 GHz). At tt and ff_cold, where the leak is 10 to 17% of a step, no settled run was longer than one logic cycle.

The rules of the architecture's Quadrants section then give R = ceil(1.5 x 13) = 20 and G = 21, because no turbo exit was followed by a run longer than one cycle. With G = 21, a 30-degree step back across a boundary from lock 10 to 20 degrees past it gives one-sign runs of up to 30 logic cycles at ss_hot and 2.4 GHz (28 at 1.6 GHz), so L = 45. Each field needs 6 bits. A smaller leak at ss_hot (finding 13 of the design review) would bring all three down.
