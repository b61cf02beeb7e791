# Headroom over every reachable state

This bench is not in the tree. It fails rows npn_vce and npn_vbc at every corner, and a row once met may not stand in the pending list, so the bench that holds vc at 60 mV judges those rows until qbd, dcccp and the start-up are mended. The bench below is `cowmix/headroom.py` of commit df00daa (`git show df00daa:cowmix/headroom.py`), with its tests in `tests/test_headroom.py` of the same commit.

That bench (`signoff sim signoff/cowmix.toml headroom --corner CORNER`) runs three whole decks and judges every npn13G2 of the IP and of the receiver loads in each state, from the end of the supply ramp on. It prints each state's largest Vce and forward Vbc with the device, the largest of each cell, and the worst of all with its state. Its figures, headroom.vce_max_v and headroom.vbc_max_v, are the worst over every state.

| Deck | States, in order | Step |
|---|---|---|
| clocked+ | start-up with vc preset to +250 mV, then the pump driven by its own turbo into the +limit (40 ns), tracking (8 ns) and hold (4 ns) | 6 ps, 152 ns |
| clocked- | the same with vc at -250 mV and the -limit | 6 ps, 152 ns |
| stopped | start-up with the bus clock stopped, then turbo into the +limit (400 ns) and a 10 us stop in hold with the leak pushing vc outward, then the same at the -limit | up to 1 ns, 20.9 us |

ckref is held still in every deck, so pdrx decides one way and pol alone sets the direction in which the pump drives vc. The bench fails if vc still moves by more than 2 mV in the last 2 ns of a turbo state, or lies on the wrong side. In the clocked decks the input clock runs at 30% (clocked+) or 70% duty (clocked-), which drives dcc1 into either end of its range. dcc2 sees the mixers' duty, which the deck cannot skew, so a 32 uA current between its integrator nodes, the dcc2 pump's average at the same 20% error, drives it from 40 ns on. The bench fails unless a range flag of each integrator is asserted at the end of each clocked deck. The leak is 10% of the 8 uA tracking step, applied as 0.4 uA from one vc node into the other.

The stopped deck runs first and integrates with gear, steps of at most 1 ns and a 100 Mohm shunt on every node. With longer steps and a lighter shunt the idle level-shift diode of cml2cmos on I (xtop.xc2c_i.xq4) stopped the run with "timestep too small": with trap at 1.4 ns, with gear alone at 115 ns, with a 1 Gohm shunt at 92 ns at ss_hot, and with 5 ns steps at 10.5 us at ff_cold.

Each clocked deck takes 200 to 260 s of one core and the stopped deck 110 to 120 s, so a corner takes 9 to 10.5 core-minutes.

## Results

Schematic with estimated wire loads and self-heating on. ff_cold ran the whole bench on commit 6b485d5. ss_hot ran the clocked decks on commit 81b5168, whose clocked decks are those of commit 6b485d5. Its stopped deck stopped there on the earlier settings (see above), and was run again by hand with gear, 1 ns steps, the 100 Mohm shunt and its first two stops, which is the stopped deck of commit 6b485d5. tt ran on commit 6b485d5. The worst of each state, in V:

| State | tt | ss_hot | ff_cold |
|---|---|---|---|
| start-up, Vce | 2.156, bias Q1 | 2.040, bias Q1 | 2.272, bias Q1 |
| start-up, Vbc | 0.869, dcc1 QP1 | 0.837, dcc1 QP1 | 0.866, dcc1 QP1 |
| vc at either limit in turbo, tracking or hold, Vbc | 0.460, qbd Q1 and Q2 (tracking) | 0.494, qbd Q1 and Q2 (tracking) | 0.451, qbd Q1 and Q2 (tracking) |
| the same states, Vce | 1.624, dcc2 QP1 | 1.270, mixer A Q8 | 1.704, dcc2 QP1 |
| 10 us clock stop with the leak, Vbc | 0.484, dcc2 QP1 and QP2 | 0.578, dcc1 QP1 | 0.450, clkamp Q5 |
| 10 us clock stop with the leak, Vce | 1.650, dcc1 QP2 | 1.516, dcc1 QP2 | 1.696, dcc1 QP2 |
| CPU of the decks, stopped + clocked+ + clocked- (s) | 118 + 224 + 214 | 111 + 200 + 206 | 110 + 249 + 260 |

The CPU figures were taken on a shared machine with other runs on most of its eight cores.

### What breaks the rows

Both rows are missed at every corner that ran, where before they were met, because the bench now judges states that the old one skipped.

- **Start-up.** In the first nanoseconds after the 2 ns supply ramp the integrator nodes of both dcccp cells and the mixers' inner nodes still charge up from zero while the followers already hold their bases near the clock level. This forward-biases dcc1 QP1 and dcc2 QP2 by 0.82 to 0.87 V, the mixers' Q1 and Q8 by 0.61 to 0.74 V, and at ff_cold pdrx Q5 by 0.71 V. The bias core's Q1 sees 2.04 to 2.27 V from collector to emitter (the pending item bias-start-vce), and the mixers' Q2 and Q8 1.32 to 1.35 V. Each of these figures sets its row at its corner.
- **vc at the control limit.** The pump's own limit is +-301.9 mV in turbo, +-298.3 mV in tracking and +-297.2 mV in hold at tt (+-303.1, 301.7 and 300.5 mV at ss_hot, +-300.5, 297.6 and 297.0 mV at ff_cold), and +-301 to 306 mV in turbo with the clock stopped. With vc there, qbd's replica control pair sees 0.44 to 0.50 V of forward Vbc in every gear and in hold, with the clock running or stopped. At ss_hot with vc at +303 mV its collectors sit at 1.07 V, while the mixers' control-pair collectors sit at 1.50 to 1.59 V, where their Vbc is at most 0.067 V. qbd needs its replica's collectors raised by about 0.45 V, to the mixers' level. No other cell passes 0.3 V at the limits apart from the duty loops below.
- **Duty integrators at their ends.** The dcccp pairs' low sides reach 0.28 to 0.33 V of forward Vbc at tt and 0.37 V (dcc1) and 0.42 V (dcc2) at ss_hot. clkamp's input pair Q5 and Q6 reaches 0.32 V with the 30% and 70% input at tt and ss_hot, and outbuf Q5 and Q6 0.31 to 0.33 V with dcc2 at its end at tt and ff_cold. The pairs' high sides see up to 1.62 V from collector to emitter at tt, 1.23 V at ss_hot and 1.70 V at ff_cold, where the push sets dcc2 at -1059 mV (tt) and -1065 mV (ff_cold), because the integrator has no hard end (doc/notes/dcccp-range-end-headroom.md).
- **Clock stop.** With the bus clock stopped the pump pairs of both integrators are steered one way for good, so they run to their far ends. dcc1's pair then sees 1.65 V (tt), 1.52 V (ss_hot) and 1.70 V (ff_cold) from collector to emitter, and 0.58 V of forward Vbc at ss_hot, and dcc2's pair 0.48 V at tt. clkamp Q5, whose base holds the still input's high level, sees 0.45 V. vc does not pass the limit: with the leak pushing outward it fell back from +301 to +26 mV and from -301 to -27 mV over 10 us at tt (+15 and -15 mV at ss_hot, +38 and -40 mV at ff_cold), because the pump's own hold leak pulls inward harder than the budget's 10%. A pump that meets cp_leak will not pull back like this, so this state must be run again on it.
