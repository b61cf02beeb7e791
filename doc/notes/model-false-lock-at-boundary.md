# Model: lock flag raised half a period from lock

In the model's lock sweep at tt and 2.4 GHz (bench `model`, block benches on the schematic), one run raised the lock flag at 773 ns with the output edge 206 ps from ckref, half a bus period away from lock. Lock was placed 0.25 degrees before the hi boundary with a 50% input, so the falling edge of ckref, where the detector changes sign the other way, fell inside the 0.13-degree quadrant step at the lo boundary. There the detector reads late in quadrant 0 and early in quadrant 3, and each reading pushes vc toward lo with the polarity of its own quadrant. The phase FSM swaps at every whole push toward lo, and each swap reverses the detector's sign, so lock_detect counts one reversal for each swap and qualifies lock after LOCKCFG of them.

The logic needs a rule that keeps swaps from qualifying lock when no tracking happens between them, for example no reversal counted on the first class after a swap when the class before the swap pushed toward the same boundary in the other quadrant. The same case raised a false lock at ff_cold and 2.4 GHz. The model bench counts such a run as never locked, so lock_ns prints the length of the run (2000 ns) while it happens.
