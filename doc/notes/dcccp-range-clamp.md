# dcccp: range clamp between the integrator nodes

The DCC integrator had no hard end. At either end of its range, and whenever the bus clock stopped, the low node kept falling until the pump pair saturated, and the high node rose to vcc. With the clock stopped at tt the cell alone settled with pp at 2.500 V and pn at 1.174 V, so QP1 saw 0.48 V of forward Vbc and QP2 1.63 V from collector to emitter (0.61 V and 1.51 V at ss_hot, 0.39 V and 1.67 V at ff_cold). The placement was lopsided as well. At the middle of the range the low side had only 0.16 V (tt), 0.09 V (ss_hot) and 0.22 V (ff_cold) left before the pair's base-collector junction reached 0.3 V, while the high side had 0.45 to 0.67 V left before QP2 reached 1.3 V.

## The clamp

Two lv PMOS diodes, MCA and MCB (20u/0.5u), are placed between pp and pn, one for each direction. Each sits in its own well, tied to its source, so no terminal pair sees more than the clamped differential (about 0.5 V). Once the differential output passes about 0.4 V, the diode on the high side carries the pump's excess current across to the low side, which sets the end of the range without touching the common mode. Below the knee the diode is deep in subthreshold and does not load the integrator.

The pump pair's bases were lowered by 0.15 V (RF1 and RF2 from 19.2 to 48 um, 12.5 kohm at 20 uA), which moves the clamped low side inside 0.3 V of forward Vbc at ss_hot. The high side keeps the room it needs, because the clamp now stops it near 0.2 V above the middle instead of at vcc.

The flag references MRH and MRL were raised from 1 to 2.5 uA (w from 1u to 2.5u), so each flag trips while the load current on its side is still a quarter of its share at the middle, ahead of the clamp's knee. With 1 uA the flags tripped only 8 mV below the clamped end at ss_hot, and with 3 uA the flag at ff_cold came within 16 mV of the 250 mV bound of rows dcccp_rng_hi_outside and dcccp_rng_lo_outside.

## Results

Schematic runs of the dcccp bench on commit 9d5774b (`signoff sim -j 1 signoff/cowmix.toml dcccp --corner CORNER`). The end is the differential output after 200 ns of a 55% clock. The pair's largest Vce was read by hand from the same deck with a probe added (pp less ps).

| Corner | rng_hi at (mV) | rng_lo at (mV) | end at 200 ns (mV) | pair Vbc max (V) | pair Vce max (V) | gain (mV/%) | offset (% of duty) |
|---|---|---|---|---|---|---|---|
| tt | 316.7 | -317.0 | 404 | 0.092 | 1.198 | 275 | -0.223 |
| ss_hot | 370.5 | -370.8 | 409 | 0.152 | 1.056 | 273 | +0.036 |
| ff_cold | 310.2 | -309.9 | 367 | 0.045 | 1.235 | 178 | -0.006 |

Before the change (commit 1bedd61) the end was 597, 623 and 618 mV and the pair's Vbc 0.299, 0.403 and 0.230 V. Every dcccp row is met at the three corners, and both flags stay asserted with the clock stopped.

With the clock stopped, the cell alone (hand deck with the bench's bias and 50 ohm source, ck_p held high) settles with the pair at 0.18 V Vbc and 1.19 V Vce at tt, 0.26 V and 1.06 V at ss_hot, and 0.12 V and 1.23 V at ff_cold.

## Attempts

Hand runs of the dcccp bench on the same cell netlist, varied one step at a time:

| Flag reference | Corner | rng_hi at (mV) | end at 200 ns (mV) |
|---|---|---|---|
| 1 uA | tt | 403 | 404 |
| 2 uA | ss_hot | 401 | 409 |
| 2 uA | ff_cold | 320 | 367 |
| 3 uA | tt | 276 | 404 |
| 3 uA | ss_hot | 328 | 409 |
| 3 uA | ff_cold | 266 | 367 |

The clamp's knee hardly moves between corners (367 to 409 mV), because the lv PMOS threshold falls with temperature as the ss corner raises it. The flags move more (310 to 371 mV at 2.5 uA), because they compare the hv PMOS load current with a fixed fraction of the bias current. The margin between a flag and the end is therefore smallest at ss_hot (38 mV).

The lower bases raised the integrator's gain from 151 to 275 mV per % of duty at tt, because the pair now switches fully at every crossing, and moved the offset at tt from -0.055% to -0.223%.
