# cp: start of the matched-load pump with the bias cell

The matched-load pump (see the note on the pump's matched diode and cross-coupled loads) was given a start-up on commit 1f271f0. It is not in the tree (see the note on why it stays out). Its gate lines follow the bias cell by 20 to 30 ns at tt, against 60 to 150 ns before, and the base-current return stays off until the tails conduct, so the return pair no longer saturates while vc floats up.

## Design

The bias cell's 20 uA now charges only the input line ib (M0, M51 and the start sink M91), which carries 38 units in place of 327. Every other mirror that hung on ib moved to a mirror line ibl with its own diode (M100), fed from the PMOS reference line sd_g. The turbo line gl is fed from sd_g as well, so its own PMOS reference (M47, M48) is gone, and sd_g is the one PMOS line that feeds sd, gl and ibl.

Each of the four slow lines has a follower that charges it at start and turns off by itself. A sense device on the line and a feed of half its current at the level share a node that drives the follower. While the line is low the sense device is off, the node rises and the follower charges the line. Once the sense device carries the feed, at half the line's current, the node falls to ground and the follower is off with a negative gate-source voltage, so it adds nothing in operation. The last part of the way is the line's own diode, with a time constant of about 10 ns. The ratio of one half leaves margin for mismatch and for the drain voltage of the sense device, and a ratio near one could leave a follower on for good. sd_g is a PMOS line, so its follower is a PMOS that pulls it down.

The return's mirror gate bc_d is held at ground by M107 while the start flag st is high. st is pulled up by a PMOS of under 1 uA and by C9 during the supply ramp, and M105 pulls it low once sd conducts. Before the bias cell starts, the sampler's base node sits low (C8) and M72 conducts, so without the flag the return pair would run with no tail current on vc. With the flag, Q3 and Q4 carry nothing until the tails, the standing sinks and the keep-alive sinks conduct.

| Part | Devices | Purpose |
|---|---|---|
| input line | M0, M51, M91 | only what the bias current must charge |
| reference line start | M91 to M93 | pulls sd_g down until M92 carries 12 uA |
| long-device line start | M94 to M96 | charges sd until M95 carries 6 uA |
| turbo line start | M97 to M99 | charges gl until M98 carries 12 uA |
| mirror line | M100, M101 | 1 uA a unit for the shifters, XOR, followers, limit tails and sampler |
| mirror line start | M102 to M104 | charges ibl until M103 carries 12 uA |
| start flag | M105 to M107, C9 | return off until sd conducts |

The mirror line's diode has 20 units for an 18 uA feed, because the feed M101 has 0.9 V more across it than the diode M52 it copies. With 18 units every ibl unit carried 11% more than an ib unit at tt, which raised the sampler's tail and with it the return (see the failures below).

## Start runs

Scratch copy of the cp bench at tt with the internal lines saved, commit 1f271f0, schematic. The bench holds the pump with vc preset from time zero, and the bias current reaches 20 uA at 18 ns.

| Time, ns | 10 | 20 | 30 | 40 | 50 | 60 | 100 | 150 | 290 |
|---|---|---|---|---|---|---|---|---|---|
| bias current, uA | 7.6 | 19.8 | 20.8 | 19.3 | 21.0 | 20.4 | 20.6 | 20.6 | 20.6 |
| sd, V (0.907 settled) | 0.069 | 0.083 | 0.236 | 0.902 | 0.886 | 0.879 | 0.899 | 0.905 | 0.907 |
| gl, V (0.653 settled) | 0.258 | 0.291 | 0.326 | 0.607 | 0.638 | 0.635 | 0.651 | 0.653 | 0.653 |
| ibl, V (0.681 settled) | 0.160 | 0.170 | 0.242 | 0.668 | 0.669 | 0.676 | 0.681 | 0.681 | 0.681 |
| sampler base qs_b, V | 1.223 | 1.264 | 1.301 | 1.330 | 1.361 | 1.385 | 1.455 | 1.514 | 1.602 |
| start flag st, V | 1.30 | 1.55 | 1.76 | 1.74 | 0.17 | 0.03 | 0.02 | 0.02 | 0.02 |
| common mode of vc, V | 1.606 | 1.634 | 1.652 | 1.611 | 1.413 | 1.353 | 1.372 | 1.307 | 1.251 |

A start deck made from the cp bench with the pump in tracking from time zero and no preset gave, on the cell of commit 2b49baf, sd at 0.054, 0.162 and 0.713 V at 20, 60 and 100 ns, gl at 0.311, 0.303 and 0.543 V, and the common mode at 2.13 V at 60 ns. On the cell of commit 1f271f0 the same deck gives sd at its level by 40 ns and the common mode at 1.35 V at 60 ns.

The pdcp bench at tt, nominal run, now runs through (commit 1f271f0, schematic; the earlier cell stopped at 33.7 ns with "Timestep too small" in xcp.xq3). See the note on pdcp with the matched-load pump for its figures.

## Failures met on the way

The first start-up charged sd and gl by followers but left every mirror on ib. The input line then took 30 ns to charge after the bias current had arrived, and sd followed only at 55 ns. Moving the mirrors to ibl brought ib to within 10% of its level by 14 ns.

With sense feeds of 3 uA the turbo and mirror lines reached their levels 8 to 14 ns after sd, because each sense node carries the follower's gate and the sense devices' drains. The feeds of the turbo and mirror line starts were raised to 12 uA with 24 sense units, and the followers made 4u/1u.

The sampler's base node cannot follow within a few ns. It settles at the rate of its own base current (0.14 uA at tt, 100 uA over a current gain near 700) on the gate capacitance of M71, M72 and C8, which is about 70 ns a time constant at tt and longer at ff_cold. Two ways to start it from above were tried in scratch decks. A pull-down that stopped when the return reached a threshold overshot to 0.73 V (1.18 V with its current limited to 16 uA), because the falling node kicked bc_d down through M72's gate-drain capacitance and the return was seen only late. Removing C8 and holding qs_b low until sd conducts settled it only slightly faster (1.54 V at 100 ns against 1.46 V). The cell keeps C8, so the node settles from below, and the flag keeps the surplus return off until the tails conduct.

The return was first gated by a long device in series with its tail, M105 with 8 units on sd. At ss_hot the return pair's emitters sit at 0.13 to 0.5 V, and the series device starved the tail at the ends of the range. cp_leak was 12.99% at ss_hot (signoff run, commit 13c190f), with the tracking limit at 260 and -226 mV, and 16.6% once the mirror line was trimmed as well (scratch deck), with the limit pulled in to 235 and -198 mV. Holding the mirror gate with the start flag instead gave 7.96%.

The start flag first used a 0.5u/40u load. The supply ramp coupled st to -0.66 V, the load was too weak to lift it, and the return ran before sd conducted. C9 from vcc and a 0.5u/20u load hold it at 1.3 to 1.8 V from the ramp to the moment sd conducts, and it falls within 10 ns after that.

## Cost

The start-up adds 18 devices, removes two, and adds about 45 uA of supply current at tt, mostly the four sense feeds (6, 6, 12 and 12 uA), which stay on. The pump and the bias cell draw 0.94 mA at tt, against 0.89 mA for the cell of commit 2b49baf.
