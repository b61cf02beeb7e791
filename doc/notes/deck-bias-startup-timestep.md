# Time step collapsed during the bias start-up

With the supplies ramped in 2 ns, every whole-deck run stopped with "timestep too small" between 35 and 50 ns, each time in a different npn13G2 (cml2cmos, qbd, clkamp). No tolerance, integration method or shunt option helped. The node voltages showed the cause: the bias cell took about 50 ns to start, and its start-up device pulled the gate line of every output mirror hard down meanwhile, so each CML block ran at several times its tail current (the clock amplifier swung 1.2 V instead of 0.3 V). The bias cell now presets its mirrors near their final current and starts in 26 ns at tt with no output above 23 uA, and the whole deck runs through. The npn13G2 thermal node, turned off in whole-deck runs during this search, has stayed off.
