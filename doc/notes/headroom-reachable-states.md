# Headroom over every reachable state

The headroom bench (`signoff sim -j 1 signoff/cowmix.toml headroom --corner CORNER`) runs four whole decks and judges every npn13G2 of the IP and of the receiver loads in each state the IP can reach. It prints each state's largest Vce and forward Vbc with the device, the largest of each cell, and the worst of all with its state. Its figures, headroom.vce_max_v and headroom.vbc_max_v, are the worst over every judged state. On this branch the bench fails rows npn_vce and npn_vbc at every corner, so it must not replace the bench in the tree (which holds vc at 60 mV) until the cells listed below are mended. Its code is `cowmix/headroom.py` with its tests in `tests/test_headroom.py`.

## Decks and states

| Deck | States, in order | Supply ramp | Step |
|---|---|---|---|
| stopped+ | 1 us supply ramp and start-up with the bus clock stopped, turbo into the +limit (400 ns), then a 10 us stop in hold with the leak pushing vc outward | 1 us, judged | gear, up to 0.5 ns, 11.5 us |
| stopped- | the same at the -limit | 1 us, judged | gear, up to 0.5 ns, 11.5 us |
| clocked+ | start-up with vc preset to +250 mV, then the pump driven by its own turbo into the +limit (40 ns), tracking (8 ns) and hold (4 ns) | 2 ns, start-up printed, not judged | trap, 6 ps, 152 ns |
| clocked- | the same with vc at -250 mV and the -limit | 2 ns, start-up printed, not judged | trap, 6 ps, 152 ns |

The start-up is judged on a 1 us supply ramp, which is the shortest ramp the IP states in its operating conditions. A chip supply charges its package and on-chip decoupling through a regulator with a current limit, and cannot rise faster than that. On the slow ramp every input, select and control level of the deck rises with the supply, as its driver would. The receiver loads have ideal emitter sources and sinks that do not follow the supply, so the ramp itself is judged on the IP's 117 devices alone, and every later state on all 165. The clocked decks still come up on the deck's 2 ns ramp, because a 1 us ramp at 6 ps steps would cost about 25 core-minutes a deck. Their start-up is printed with "(not judged)" so you can compare the two ramps.

ckref is held still in every deck, so pdrx decides one way and pol alone sets the direction in which the pump drives vc. The bench fails if vc still moves by more than 2 mV in the last 2 ns of a turbo state, or lies on the wrong side. In the clocked decks the input clock runs at 30% (clocked+) or 70% duty (clocked-), which drives dcc1 into either end of its range. dcc2 sees the mixers' duty, which the deck cannot skew, so a 56 uA current between its integrator nodes, the dcc2 pump's average at a 35% error, drives it from 40 ns on. With 32 uA (a 20% error) the clamped dcc2 stopped at 298 mV at tt, short of its flag, because the loop around outbuf pulls back. The bench fails unless a range flag of each integrator is asserted at the end of each clocked deck and of each clock stop. The leak is 10% of the 8 uA tracking step, applied as 0.4 uA from one vc node into the other.

The stopped decks integrate with gear, steps of at most 0.5 ns, a 100 Mohm shunt on every node and gmin 1e-10, and run the level-shift diodes of cml2cmos with their thermal nodes off (doc/notes/deck-headroom-slow-ramp.md).

## Results

Schematic with estimated wire loads and self-heating on, commit 13d0ceb, one corner at a time with `-j 1`. The worst of each state, in V, with the device:

| State | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 us supply ramp, Vce | 1.337, bias Q1 | 1.394, bias Q1 | 1.289, bias Q1 |
| 1 us supply ramp, Vbc | 0.673, mixer A Q1 | 0.578, mixer A Q1 | 0.706, mixer A Q1 |
| start-up after the ramp, clock stopped, Vce | 1.187, dcc2 QP1 | 1.265, mixer B Q2 | 1.226, bias Q1 |
| start-up after the ramp, clock stopped, Vbc | 0.306, mixer A Q18 | 0.305, mixer A Q18 | 0.312, mixer A Q18 |
| turbo to either limit, clock stopped, Vce | 1.264, dcc2 QP1 | 1.245, mixer B Q2 | 1.233, dcc2 QP1 |
| turbo to either limit, clock stopped, Vbc | 0.467, qbd Q1 and Q2 | 0.500, qbd Q1 and Q2 | 0.465, qbd Q1 and Q2 |
| 10 us stop with the leak, Vce | 1.166, dcc1 QP2 | 1.237, mixer B Q2 | 1.223, bias Q1 |
| 10 us stop with the leak, Vbc | 0.451, qbd Q1 and Q2 | 0.487, qbd Q1 and Q2 | 0.445, qbd Q1 and Q2 |
| vc at either limit in turbo, tracking or hold, Vce | 1.321, dcc2 QP1 (hold, -limit) | 1.272, mixer B Q2 (hold) | 1.370, dcc2 QP1 (-limit) |
| the same states, Vbc | 0.460, qbd Q1 and Q2 (tracking) | 0.494, qbd Q1 and Q2 (tracking) | 0.451, qbd Q1 and Q2 (tracking) |
| headroom.vce_max_v | 1.337, bias Q1 | 1.394, bias Q1 | 1.370, dcc2 QP1 |
| headroom.vbc_max_v | 0.673, mixer A Q1 | 0.578, mixer A Q1 | 0.706, mixer A Q1 |
| CPU, stopped+ + stopped- + clocked+ + clocked- (s) | 157 + 125 + 261 + 263 | 147 + 124 + 212 + 236 | 149 + 184 + 282 + 294 |

A corner takes 12 to 14 core-minutes, with three or four other runs sharing the machine's eight cores. The duty integrators ended at dcc1 -424 and +424 mV, dcc2 +503 and -558 mV at tt (dcc1 -431 and +432, dcc2 +498 and -571 mV at ss_hot, dcc1 -400 and +400, dcc2 +472 and -524 mV at ff_cold), and at 510 to 547 mV in every clock stop, each with its range flag asserted. vc fell back from the limit to +26 and -27 mV over the 10 us stop at tt (+15 and -15 mV at ss_hot, +38 and -40 mV at ff_cold), because the pump in the tree pulls inward in hold harder than the leak budget.

The start-up after the 2 ns ramp, printed by the clocked decks and not judged, gives 2.150 V of Vce in bias Q1 and 0.849 V of Vbc in dcc1 QP1 at tt, 2.036 V and 0.819 V at ss_hot, 2.266 V and 0.852 V at ff_cold.

## What still breaks the rows

- **Bias core while off (npn_vce at tt and ss_hot, npn_vbc at every corner).** Q1's collector follows vcc until the core starts near vcc 2 V, so it reaches 1.337 V (tt) and 1.394 V (ss_hot) from collector to emitter during the 1 us ramp (1.289 V at ff_cold), and 0.37 to 0.43 V of forward Vbc as the core snaps on. The cell needs a core that starts below vcc 1.55 V, or a collector held down while the core is off without a path that the start-up sense reads as core current (doc/notes/bias-core-off-vce.md).
- **Mixers during the ramp (npn_vbc, all corners).** Mixer A Q1 and Q7 and mixer B Q2 and Q8 reach 0.58 to 0.67 V of forward Vbc while vcc is below about 1.9 V, and mixer A Q18 0.31 V just after the ramp. The mixers' inner nodes lag their bases as the supply rises. The mixer cell is not part of this work.
- **qbd's replica pair at the control limit (npn_vbc, all corners).** qbd Q1 and Q2 see 0.45 to 0.50 V of forward Vbc with vc at either limit, clocked or stopped. Its collectors must rise to the mixers' level, which is the change on the branch that mends qbd.
- **dcc2 at its end with the clock running (npn_vce, tt and ff_cold).** With the 56 uA push, dcc2's pair sees 1.321 V (tt) and 1.370 V (ff_cold) from collector to emitter with vc at a limit, because its emitters dip at each clock crossing while the high side sits at the clamped end (472 to 558 mV). At ss_hot the same state gives 1.170 V. dcc1 at its end through a 30% or 70% clock stays within 1.21 V. The cell alone with a slow crossing of its held inputs gives 1.32 V at ff_cold. The dcccp cell needs a base shift or load common mode that follows the hv PMOS Vsg less the npn Vbe (doc/notes/dcccp-range-clamp.md).
- **clkamp and outbuf with dcc1 or dcc2 at an end (npn_vbc, ff_cold).** clkamp Q3 (second stage) reaches 0.303 V and outbuf Q6 0.323 V with vc at the +limit and the integrators at their ends at ff_cold (0.284 V and 0.310 V at tt). At the range end the dcc pair shifts the first stage's levels, and the next stage's base follows. outbuf is not part of this work.

Before this work the same bench (commit 6b485d5, 2 ns ramp judged) found 0.84 to 0.87 V of Vbc in dcc1 QP1 at start-up, 1.52 to 1.70 V of Vce in the dcccp pairs at their ends and in the clock stop, 0.28 to 0.58 V of Vbc in the dcccp pairs' low sides, and 0.45 V in clkamp Q5 with the input held. On commit 13d0ceb the dcccp pairs stay within 0.29 V of Vbc in every state at every corner, and clkamp's sensor pair within 0.28 V.

## With the branches that mend qbd and the pump

The bench was run once at tt on a merge of this branch (commit 13d0ceb) with branch swap (commit 6ef215c, qbd's replica collectors and the mixer's cross-coupled copies) and branch pump3 (commit 954c811, the matched-load pump with its hold clamp), schematic, `-j 1`. It failed its own check, because turbo carried vc to +363.6 and -363.5 mV and vc was still falling back by 7.7 mV in the last 2 ns of the 40 ns turbo state. Its figures:

| State | Worst Vce (V) | Worst Vbc (V) |
|---|---|---|
| 1 us supply ramp | 1.337, bias Q1 | 0.673, mixer A Q1 |
| turbo at either limit, clocked | 1.720, mixer A Q14 | 0.870, cp Q3 and Q4 |
| tracking and hold at either limit, clocked | 1.793, mixer A Q14 | 0.308, outbuf Q6 |
| turbo to either limit, clock stopped | 1.765, mixer B Q13 and Q14 | 0.618, cp Q4 |
| 10 us stop with the leak | 1.809, mixer B Q14 | 0.303, mixer A Q16 |

qbd's replica pair no longer sets the Vbc figure in hold, but its Q1 reaches 0.778 V of Vbc in turbo, where vc overshoots the limit, and Q2 1.787 V of Vce in the stop. With the matched-load pump the leak carried vc outward from +298 to +472.7 mV and from -298 to -480.2 mV over the 10 us stop, so the hold clamp does not hold the budget's 0.4 uA at tt, and the mixers' added copies Q13 and Q14 then see up to 1.81 V from collector to emitter. The pump's turbo overshoot needs a longer turbo state in this bench (or a pump that settles within 40 ns), and the mixers' copies, the pump's Q3 and Q4 and the hold clamp need mending on their own branches.
