# quadrant: the curves meet at the replica's assert point

The plan puts the pump's control limit between the replica's assert point (0.25% of the idle slot's weight) and the weight at which the two quadrants' curves meet, taken as about 0.06%, which would leave 1.4 VT for the limit. The window bench measured both on one deck (qdiv, mixpair, the output buffer and qbd at 2.4 GHz, schematic). The curves meet at 0.18 to 0.31% of weight, right at the assert point, so the window holds no limit at any corner.

| Corner | qbd assert, vc and weight | Curves meet, hi | Curves meet, lo | Window, hi / lo |
|---|---|---|---|---|
| tt | 171.8 mV, 0.235% | 172.2 mV, 0.225% | 172.5 mV, 0.266% | 0.3 / 0.6 mV (0.01 / 0.02 VT) |
| ss_hot | 215.6 mV, 0.234% | 209.7 mV, 0.262% | 209.5 mV, 0.307% | -5.9 / -6.1 mV (-0.18 / -0.19 VT) |
| ff_cold | 153.5 mV, 0.238% | 159.6 mV, 0.182% | 161.0 mV, 0.208% | 6.0 / 7.5 mV (0.26 / 0.32 VT) |

The runs were window bench cases on commit e01ed14 (`signoff sim -j 1 --samples 0 benches/long.toml window --corner CORNER`), without mismatch. The assert weight is static and the meeting weight is taken with the clock running, from mixer A's averaged slot currents.

The signed step falls by about 0.7 ps for each halving of the idle weight near 0.3%, as a swap of a vector of weight w should (2 w times the quadrant's 208 ps). Below about 0.1% it stays at a floor instead of going on towards zero, at -0.4 ps at ff_cold, -0.5 to -0.7 ps at tt and -0.7 to -1.2 ps at ss_hot. That floor is the idle slot's feedthrough at 1.2 GHz, which a swap reverses however deep vc goes, and it is four times what the plan assumed. So every swap made at the pump's control limit (about 300 mV, where the weight is near 0.001%) steps the phase backward by the floor, and at ss_hot even a swap at the assert point does.

Finding 43's fix (the limit from a tap of the replica, a fraction of VT past its own assert point) cannot work with this feedthrough, because there is no room past the assert point. The mixer's idle-slot feedthrough must come down by about four times (to meet near 0.06%), or the assert point must move to a larger weight, which raises the largest forward step (2 x 0.5% x 208 ps = 2.1 ps at the release point). Neither was tried here.

The window bench at 1.6 GHz and its mismatch samples are given in the quadrant bench note if they were run.
