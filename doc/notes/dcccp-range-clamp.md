# dcccp: range clamp between the integrator nodes

The DCC integrator had no hard end. At either end of its range, and whenever the bus clock stopped, the low node kept falling until the pump pair saturated, and the high node rose to vcc. With the clock stopped at tt the cell alone settled with pp at 2.500 V and pn at 1.174 V, so QP1 saw 0.48 V of forward Vbc and QP2 1.63 V from collector to emitter (0.61 V and 1.51 V at ss_hot, 0.39 V and 1.67 V at ff_cold). The placement was lopsided as well. At the middle of the range the low side had only 0.16 V (tt), 0.09 V (ss_hot) and 0.22 V (ff_cold) left before the pair's base-collector junction reached 0.3 V, while the high side had 0.45 to 0.67 V left before QP2 reached 1.3 V.

## The clamp

Two lv PMOS diodes, MCA and MCB (20u/0.5u), are placed between pp and pn, one for each direction. Each sits in its own well, tied to its source, so no terminal pair sees more than the clamped differential (about 0.5 V). Once the differential output passes about 0.35 V, the diode on the high side carries the pump's excess current across to the low side. This sets the end of the range without touching the common mode. Below the knee the diode is deep in subthreshold and does not load the integrator.

The pump pair's bases were lowered by 0.1 V. The followers now run at 40 uA (MTF1 and MTF2 at m=2) through 5 kohm of narrow rppd (RF1 and RF2, 0.5 by 9.6 um), 0.2 V in all. This moves the clamped low side inside 0.3 V of forward Vbc at ss_hot. The high side keeps the room it needs, because the clamp stops it about 0.2 V above the middle instead of at vcc.

The flag references MRH and MRL were raised from 1 to 2.75 uA (w from 1u to 2.75u), so each flag trips while the load current on its side is still about a quarter of its share at the middle, ahead of the clamp's knee.

## Results

Schematic runs of the dcccp bench on commit 56179a3 (`signoff sim -j 1 signoff/cowmix.toml dcccp --corner CORNER`). The end is the differential output after 200 ns of a 55% clock.

| Corner | rng_hi at (mV) | rng_lo at (mV) | end at 200 ns (mV) | pair Vbc max (V) | gain (mV/%) | offset (% of duty) | icc (mA) |
|---|---|---|---|---|---|---|---|
| tt | 309.9 | -309.8 | 376 | 0.147 | 175 | -0.205 | 0.181 |
| ss_hot | 360.5 | -360.7 | 369 | 0.216 | 163 | +0.042 | 0.179 |
| ff_cold | 298.3 | -298.7 | 346 | 0.091 | 128 | -0.006 | 0.184 |

Before the change (commit 1bedd61) the end was 597, 623 and 618 mV, the pair's Vbc 0.299, 0.403 and 0.230 V, and the supply current 0.143 mA. Every dcccp row is met at the three corners. The flag at ss_hot asserts only 9 mV below the end reached in 200 ns, which is the smallest margin of the cell.

The dcccp_offset bench with 8 samples at tt (`signoff sim -j 1 --samples 8 signoff/cowmix.toml dcccp_offset --corner tt`, commit 56179a3) reads offsets from -0.58 to +0.81% with a sigma of 0.49%, so row dcccp_offset_mm reads 1.60% (mean + 3 sigma) against 1.66% before the change. It stays missed, as it was.

## Stopped clock

A hand deck of the cell alone (the bench's bias and 50 ohm source) runs a 50% clock for 60 ns, holds ck_p high until 400 ns, then swaps the two input levels over 5 ns, as a stopped clock does when vc drifts and the mixers' still outputs cross. The pair's largest figures, V:

| Base shift | Corner | Vbc, held | Vce, held | Vce, slow crossing |
|---|---|---|---|---|
| 0.25 V (RF 12 um) | tt | 0.162 | 1.209 | 1.328 |
| 0.25 V | ss_hot | 0.234 | 1.079 | not run |
| 0.25 V | ff_cold | 0.105 | 1.243 | 1.366 |
| 0.2 V (RF 9.6 um, in the cell) | tt | 0.213 | 1.159 | 1.279 |
| 0.2 V | ss_hot | 0.290 | 1.023 | 1.136 |
| 0.2 V | ff_cold | 0.151 | 1.198 | 1.321 |
| 0.15 V (RF 7.2 um) | tt | 0.264 | 1.109 | 1.230 |
| 0.15 V | ss_hot | 0.347 | 0.967 | 1.081 |
| 0.15 V | ff_cold | 0.197 | 1.152 | 1.276 |

Both range flags stay asserted while the clock is held and after the swap. At the slow crossing both pair transistors share the tail, so the emitters fall about 0.12 V while the high side still sits at the clamped end. No fixed base shift meets both rules at every corner: ss_hot needs at least about 0.2 V for the held low side, and ff_cold at most about 0.17 V for the slow crossing. The room between the rules tracks the hv PMOS load's Vsg less the npn Vbe, which is 0.2 V larger at ss_hot than at ff_cold. The cell needs a base shift, or a load common mode, that follows that difference, for example a common-mode loop that holds the integrator's middle a fixed step below the pair's bases. This has not been designed, so the cell still breaks npn_vce by about 20 mV at ff_cold in that state.

## Attempts

The first version lowered the bases with 12.5 kohm of rppd (1 by 48 um) at the old 20 uA. On the dcccp bench it met every row, with the pair at 0.09 to 0.15 V of Vbc and up to 1.24 V of Vce. The dcccp_offset bench with 8 samples at tt then read 5.34% (mean + 3 sigma), against 1.66% before. The integrator drifted at a 50% input by up to 2.6 mV/ns in one sample (sample 3). Hand runs of that sample showed the cause:

| Change to sample 3 | offset (% of duty) |
|---|---|
| RF 1 by 48 um rppd, 20 uA (first version) | 3.12 |
| the same with the clamp turned off | about 3.1 (same drift) |
| RF back to 1 by 19.2 um, clamp on | 0.94 |
| RF 4 by 192 um, 20 uA | 44 (drift clamped) |
| followers' sinks 8u/4u | 11 (drift larger) |
| RF rhigh 1 by 9 um, 20 uA | 1.72 |
| RF rhigh 1 by 4.5 um, 40 uA | 0.96 |

The follower's falling edge is slewed by its sink current into the capacitance of the pair's base and of RF. A mismatch of the two sinks then moves the pair's crossing, so a resistor with more area, or a smaller sink current, multiplies the duty offset. rhigh carries the same shift in a tenth of the area, but its negative temperature coefficient leaves the shift too small at ss_hot, where the flags then did not assert at all in 200 ns (end 369 mV). Narrow rppd at 40 uA keeps both the area and the tracking of the bias current. With 6.25 kohm (0.5 by 12 um) at 40 uA the same bench read 2.11% (sigma 0.66%) on commit 069e8b0, and with 5 kohm 1.60%.

Flag references tried on the first version (hand runs of the dcccp bench):

| Flag reference | Corner | rng_hi at (mV) | end at 200 ns (mV) |
|---|---|---|---|
| 1 uA | tt | 403 | 404 |
| 2 uA | ss_hot | 401 | 409 |
| 2 uA | ff_cold | 320 | 367 |
| 3 uA | tt | 276 | 404 |
| 3 uA | ss_hot | 328 | 409 |
| 3 uA | ff_cold | 266 | 367 |

The clamp's knee hardly moves between corners, because the lv PMOS threshold falls with temperature as the ss corner raises it. The flags move more, because they compare the hv PMOS load current with a fixed fraction of the bias current. At 1 and 2 uA the flag sat within 8 mV of the end at tt or ss_hot, and at 3 uA it came within 16 mV of the 250 mV bound of rows dcccp_rng_hi_outside and dcccp_rng_lo_outside at ff_cold.

A clamp of 80u/0.5u in one finger let the high side rise further rather than less (2.17 V against 2.04 V with the clock stopped at ff_cold), which was not traced before it was dropped.
