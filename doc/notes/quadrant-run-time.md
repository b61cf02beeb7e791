# quadrant: one run costs more than 3 core-minutes

The quadrant bench must turn vc through a whole quadrant between boundaries, about 380 mV at tt and 470 mV at ss_hot, and the pump moves it at 5.5 mV/ns in turbo and about 0.4 to 0.7 mV/ns in tracking, so a run spans about 1.5 us. With the bus clock running and the step capped at a fiftieth of the bus period, the deck (bias, qdiv, mixpair, outbuf, cp, qbd and the FSM) costs 0.7 s a bus cycle, and a first run was on course for close to an hour.

These changes brought a run at 2.4 GHz and tt to about 7 minutes of one core:

| Change | Effect |
|---|---|
| the bus clock runs only in windows around the swaps, gated on a falling edge | slow vc travel costs no clock edges |
| the bus and logic clocks are digital (d_osc and d_fdiv), so a stopped clock sets no break point | steps grow while vc travels |
| `xtrtol=7` | keeps the analog truncation tolerance beside the bridges |
| the step cap is a fifth of the bus period between windows, and a gated clock at 16 times the bus rate caps it at a 32nd inside them | fine steps only where edges are measured |
| the logic clock runs at half the bus rate | the FSM's waits take 2 bus cycles a logic cycle, not 32 |

The run is still over the 3 core-minute budget. About 60% of it is in the measuring windows, where a time point costs about 14 ms, three quarters of it in device evaluation. The next steps are fewer swaps in a window at the hi boundaries, which repeat the physics of the first one, and the KLU solver.
