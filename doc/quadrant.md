# Quadrant bench

The quadrant bench measures the phase step of the output clock at a swap made with vc at the pump's control limit, which is where every swap in turbo lands. It runs mixpair (two mixers and the XOR, included from `spice/mixpair.sp`) fed with I and Q from qdiv, loaded by the output buffer and the receivers' estimated load, with qbd and cp on one vc and the bias cell feeding every block. The phase FSM (`rtl/phase_fsm.sv`) runs in d_cosim on Icarus inside a bench wrapper (`benches/quadrant.sv`), which also holds the detector-class capture, the flag synchronisers and the stimulus sequencer. The bench is in `signoff/cowmix.toml` and carries rows quad_step (every corner, 1.6 and 2.4 GHz) and quad_step_mm (8 mismatch samples at tt). Run one case with

```
signoff sim -j 1 --out build/signoff/quadrant.tt signoff/cowmix.toml quadrant --corner tt --at fclk_ghz=2.4
```

or both clock rates one after the other with `make quadrant CORNER=tt`. Add `SAMPLES=8` for the mismatch samples.

## Stimulus

The sequencer drives the pump's up input through 50 ohm at CML levels and its turbo input. pd = 0 turns the phase forward in every quadrant, so the boundary ahead is hi (vc positive) where pol = 0 and lo where pol = 1. The FSM starts in quadrant 0 and is taken once round, through quadrants 1, 2 and 3 and back to 0, with one swap at each boundary. Each swap is made in three steps:

1. vc travels forward in turbo with the bus clock stopped, for 120 logic cycles to the first boundary and 220 to each later one. That is long enough to reach the control limit at every corner and clock rate. The bus clock starts 4 logic cycles before the end.
2. The detector classes are let through to the FSM, which sees the flag ahead and swaps under its own rules.
3. The pump goes back to tracking at the swap, so the phase stays still for the fit, and the clock stops 6 logic cycles later.

Before the first travel, vc is preset to 6.2 VT, about 0.4 VT short of the replica's assert point, through a 200 ohm switch that forces only the difference of vc_p and vc_n, while the reset is held (until 70 ns, because at ss_hot the bias cell and the pump come up only after about 60 ns) and for 8 logic cycles after it. Later boundaries are reached by crossing the whole quadrant in turbo instead, because a preset switch that closed on a vc 470 mV away stopped the run with a time step too small in mixer A's control pair. The crossing costs few time points, since the clock is stopped.

While vc travels, the classes are marked invalid, so the FSM swaps only with vc at the limit.

The bus clock runs only in windows around the swaps, and the logic clock runs at half the bus rate instead of a 32nd. Both are digital sources. The gate changes on a falling edge, so qdiv never sees a short pulse. While the bus clock runs, and for 4 logic cycles after it stops, a gated digital clock at 16 times the bus rate caps the time step at a 32nd of the bus period. Between windows the cap is a fifth of the bus period.

## Measure

`cowmix.quadrant` reads the table that the deck writes and checks the swaps against the schedule (i, q, i, q). A missing, extra or reordered swap fails the run. For each swap it takes the rising output edges from 10 bus periods before to 10 after, skips the first four edges after each clock restart and the edges within 3 periods after the swap, and fits the phase against the bus clock with a common slope, an offset step at the swap and an alternation between even and odd edges. The fitted step is the swap's raw step.

The step is then signed so that forward, the direction of travel, is positive. The direction is read from J against I at half rate, where the travel from one swap to the next turns J by about a quarter of its period and so has an unambiguous sign. The run fails if that travel is not between a quarter and three quarters of a bus period, or if its sign changes from one pair of swaps to the next. It also fails if vc moves by more than 0.5 mV/ns over the 8 periods before a swap, because the swap was then not made at the control limit.

| Figure | Meaning |
|---|---|
| step_ps | largest step in magnitude over every swap, printed only if no swap steps backward (rows quad_step and quad_step_mm) |
| swapN_ps | signed step at swap N, forward positive |
| swapN_vc_mv | vc over the 8 periods before swap N, the control limit |
| swapN_w_pct | weight of the slot that changes sign at swap N, in percent of mixer A's two slot currents, each averaged over the 4 bus periods before the swap |
| backward_swaps | number of swaps with a negative signed step |

A backward step makes the bench print no step_ps, so rows quad_step and quad_step_mm fail as a missing figure, and the bench names each backward swap and its step on stderr. The swapN_ps figures are still printed. The deck writes the two slot collector currents of mixer A, and the weight is taken from their averages. If the two average to less than 1 uA before a swap, the weight is undefined and the run fails.

## Window bench

The window bench (`benches/window.sp`, in `benches/long.toml`) measures where the two quadrants' curves meet, which is the idle slot's weight at which a swap gives no phase step, and the replica's assert point against it, on one deck with one mismatch sample. It runs qdiv, mixpair, the output buffer and qbd at 2.4 GHz, with vc driven from the bench through 1 kohm per side. The deck makes two transient runs:

1. With the bus clock still, vc creeps from 4.5 to 7.6 VT over the hi assert point and then the lo assert point, at about 0.2 mV/ns. vc and the mixer weight are read where each flag asserts, once the flag has been seen released.
2. With the clock running, vc steps through eight levels beside each boundary, from 5.5 to 13.2 VT in steps of 1.1 VT, and the idle slot's select (sel_i at hi, sel_q at lo) toggles halfway through each level of 20 bus periods. The deepest level lies past the pump's control limit at every corner (13.2 VT is 310 mV at ff_cold).

Each toggle is fitted as in the quadrant bench, with the first 3 periods of a level left out. A sel_i rise at hi (quadrant 0 to 1) and a sel_q fall at lo (quadrant 3 to 0) are forward swaps, so at a large weight the two boundaries' steps, taken in the same sense of the select, have opposite signs. Both first levels vote on which sign of the output skew is forward. The meeting point is interpolated between the two levels where the forward-signed step first turns negative. If the first level already steps backward, the run fails.

The mixer's idle-slot feedthrough leads (see the note on it), so on a nominal mixer every level steps forward and the curves do not meet above the deepest level. The bench then prints the deepest level as hi_forward_to_mv and the window from it, which is a lower bound of the window. Note that below about 0.01% the weight is under the resolution of the averaged slot currents, which carry a few nA of junction current, and it can read slightly negative.

| Figure | Meaning |
|---|---|
| hi_assert_mv, lo_assert_mv | replica's assert point as the magnitude of vc |
| hi_assert_w_pct, lo_assert_w_pct | idle slot's weight in mixer A at that point, static |
| hi_meet_mv, lo_meet_mv | vc where the quadrants' curves meet, if they meet within the levels |
| hi_meet_w_pct, lo_meet_w_pct | idle slot's weight there, with the clock running |
| hi_forward_to_mv, hi_forward_to_w_pct | deepest level and its weight, printed instead where every level steps forward |
| hi_met, lo_met | 1 where the curves meet within the levels, 0 where the window is a lower bound |
| hi_window_mv, lo_window_mv | meeting point (or deepest level) less assert point, which must hold the pump's control limit |
| hi_window_vt, lo_window_vt | the same in VT at the corner's temperature |
| window_mv, window_vt | the smaller of the two boundaries |
| hi_levelN_ps, hi_levelN_w_pct | signed step and idle weight at each level |

Run it with

```
signoff sim -j 1 --samples 0 --out build/signoff/window.tt benches/long.toml window --corner tt
```
