# Quadrant bench

The quadrant bench measures the phase step of the output clock at every quadrant swap, with the swaps made where the real boundary detector asserts and releases. It runs mixpair (two mixers and the XOR, included from `spice/mixpair.sp`) fed with I and Q from qdiv, loaded by the output buffer and the receivers' estimated load, with qbd and cp on one vc and the bias cell feeding every block. The phase FSM (`rtl/phase_fsm.sv`) runs in d_cosim on Icarus inside a bench wrapper (`benches/quadrant.sv`), which also holds the detector-class capture, the flag synchronisers and the stimulus sequencer. It takes 10 to 17 core-minutes a run, so it is left out of the signoff configuration and lives in `benches/long.toml`. Run it with `make quadrant CORNER=tt`, which runs both clock rates one after the other, or one rate with

```
signoff sim -j 1 --samples 0 benches/long.toml quadrant --corner tt --at fclk_ghz=1.6
```

## Stimulus

The sequencer drives the pump's up input through 50 ohm at CML levels and its turbo input, and reads the detector flags. pd = 0 turns the phase forward in every quadrant. Each of the four boundaries is visited in turn:

1. vc travels forward in turbo until the flag ahead asserts. The flag counts only after it has been seen released, because at ss_hot qbd holds both flags asserted until about 16 ns after the reset.
2. It goes back in turbo until the flag releases, then forward in turbo for half the time it went back, which leaves it near the middle of the hysteresis band. The rest of the way to the assert point is covered in tracking, so the boundary is reached at tracking speed. Should the flag assert while vc is still in turbo, vc creeps back in tracking to the release point and the approach is made from there.
3. The detector classes are let through to the FSM, which swaps forward at the assert point, and then back at once.
4. vc retreats into the hysteresis band in tracking, and the FSM swaps forward from there. On the first visit the retreat goes on to the release point and its length is learned, vc climbs back to the assert point in tracking and the FSM swaps there. Later visits retreat for three quarters of the learned length.

This gives twelve swaps, three at each boundary, with the select that changes in the order i, q, i, q. While vc travels, the classes are marked invalid, so the FSM swaps only where the sequencer asks. The FSM's own rules are unchanged.

The bus clock runs only in windows around the swaps, from 4 logic cycles before the classes are let through to 4 logic cycles after the last swap of the window, and the logic clock runs at half the bus rate instead of a 32nd. Both are digital sources. The gate changes on a falling edge, so qdiv never sees a short pulse. While the bus clock runs, and for 4 logic cycles after it stops, a gated digital clock at 16 times the bus rate caps the time step at a 32nd of the bus period. Between windows the cap is a fifth of the bus period.

## Measure

`cowmix.quadrant` reads the table that the deck writes and checks the swaps against the schedule. A missing, extra or reordered swap fails the run. For each swap it takes the rising output edges from 10 bus periods before to 10 after, skips the first four edges after each clock restart and the edges within 3 periods after the swap, and fits the phase against the bus clock with a common slope, an offset step at the swap and an alternation between even and odd edges. The fitted step is the swap's figure.

| Figure | Meaning |
|---|---|
| step_ps | largest step in magnitude over every swap (rows quad_step and quad_step_mm) |
| swapN_ps | step at swap N |
| swapN_w_pct | weight of the slot that changes sign at swap N, in percent of mixer A's two slot currents, each averaged over the 4 bus periods before the swap |

The deck writes the two slot collector currents of mixer A, and the weight is taken from their averages. If the two average to less than 1 uA before a swap, the weight is undefined and the run fails.
