# bias: low state on slow supply ramps

With vcc ramped over 20 us or 100 us, and in a plain operating point, the bias cell settled with vbg at 0.59 to 0.82 V and every output at 9 to 13 uA (tt, ss_hot, ff_cold and ss at 0 C). The preset start-up caused it. Its sense node sd was pulled up by about 2 uA and pulled down by eight times the diode current of half the Q1 current, so it released at a Q1 current near 0.5 uA. In the low state Q1 carried exactly that, sd stood at 1.0 V, the inverter after it sat between its rails, and MSP was half on while MS3 was off. The replica MR was then a diode on pg with no sink beside it, so it pulled pg up against Q2 and held the core below its own start point.

The new start-up compares half the Q1 current with a quarter of an output current (MN1 against MSU), so it stays engaged until Q1 carries about half of the output current. At the old low state Q1 carries 0.5 uA against 13 uA of output current, and at the designed state 18 to 25 uA against 19 to 23 uA. While engaged it can only pull pg down: MS3 sinks from w, MR sources up to four output units into w, and MSK passes the difference from pg. The pull-down stops by itself once the outputs are near 25 uA, which keeps the 2 ns ramp from overshooting, and it is cut off by MS3 once the core runs. There is no device left that can pull pg up during start-up, so the core has no equilibrium below its designed state while the start-up is engaged.

A 100 us ramp at ss_hot then stopped with a time step too small in Q1 at the moment the core turned on. The same deck with the Q1 and Q2 thermal nodes turned off ran through. Q1 and Q2 dissipate under 50 uW, so their thermal node is turned off in the cell (selft=0).
