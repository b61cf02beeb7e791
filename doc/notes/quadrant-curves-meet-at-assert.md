# quadrant: the curves meet at the replica's assert point

The plan puts the pump's control limit between the replica's assert point (0.25% of the idle slot's weight) and the weight at which the two quadrants' curves meet, taken as about 0.06%, which would leave 1.4 VT for the limit. The window bench measured both on one deck (qdiv, mixpair, the output buffer and qbd at 2.4 GHz, schematic). The curves meet at 0.18 to 0.31% of weight, right at the assert point, so the window holds no limit at any corner.

| Corner | qbd assert, vc and weight | Curves meet, hi | Curves meet, lo | Window, hi / lo |
|---|---|---|---|---|
| tt | 171.8 mV, 0.235% | 172.2 mV, 0.225% | 172.5 mV, 0.266% | 0.3 / 0.6 mV (0.01 / 0.02 VT) |
| ss_hot | 215.6 mV, 0.234% | 209.7 mV, 0.262% | 209.5 mV, 0.307% | -5.9 / -6.1 mV (-0.18 / -0.19 VT) |
| ff_cold | 153.5 mV, 0.238% | 159.6 mV, 0.182% | 161.0 mV, 0.208% | 6.0 / 7.5 mV (0.26 / 0.32 VT) |

The runs were window bench cases (`signoff sim -j 1 --samples 0 benches/long.toml window --corner CORNER`) without mismatch, on the bench as committed in c2ed64e to e01ed14, whose creep changed in step size and integration method between the corners while its levels did not. The clocked run took 1.4 to 1.7 core-minutes of transient analysis a case. The assert weight is static and the meeting weight is taken with the clock running, from mixer A's averaged slot currents.

The signed step falls by about 0.7 ps for each halving of the idle weight near 0.3%, as a swap of a vector of weight w should (2 w times the quadrant's 208 ps). Below about 0.1% it stays at a floor instead of going on towards zero, at -0.4 ps at ff_cold, -0.5 to -0.7 ps at tt and -0.7 to -1.2 ps at ss_hot. That floor is the idle slot's feedthrough at 1.2 GHz, which a swap reverses however deep vc goes, and it is four times what the plan assumed. So every swap made at the pump's control limit (about 300 mV, where the weight is near 0.001%) steps the phase backward by the floor, and at ss_hot even a swap at the assert point does.

Finding 43's fix (the limit from a tap of the replica, a fraction of VT past its own assert point) cannot work with this feedthrough, because there is no room past the assert point. The mixer's idle-slot feedthrough must come down by about four times (to meet near 0.06%), or the assert point must move to a larger weight, which raises the largest forward step (2 x 0.5% x 208 ps = 2.1 ps at the release point). Neither was tried here.

## Mismatch samples

The 8 samples at tt were first run on the bench of commit e01ed14 with `signoff sim -j 2 --samples 8 benches/long.toml window --corner tt`. Six gave a window, from -9.6 to +10.1 mV at one boundary or the other, and the smaller of each sample's two windows lay between -0.37 and +0.04 VT. The replica's assert point moved by up to 8 mV with mismatch, and the meeting point by about as much, independently.

| Sample | hi assert / meet (mV) | lo assert / meet (mV) | window_vt |
|---|---|---|---|
| 1 | 174.6 / 184.2 | 168.6 / 167.1 | -0.058 |
| 3 | 176.8 / 178.2 | 169.7 / 170.7 | 0.040 |
| 4 | 177.9 / 168.3 | 162.9 / 173.0 | -0.370 |
| 5 | 169.7 / 173.4 | 176.7 / 170.0 | -0.259 |
| 6 | 170.8 / 163.3 | 169.3 / 172.8 | -0.293 |
| 7 | 178.5 / 174.3 | 170.8 / 170.8 | -0.163 |

Sample 2 failed because that bench took the forward sign from the first level alone, which at hi already stepped backward (-0.07 ps at 0.255%), so every level looked forward. Sample 8 failed because its hi flag came out of the supply ramp asserted and the creep, which then started at 5.6 VT, never released it. The bench now signs the steps from both boundaries' first levels, starts its levels at 5.5 VT and its creep at 4.5 VT, and reads an assert point only after its flag was seen released. On the same data, sample 2's hi curves meet above 0.255%, a negative window.
