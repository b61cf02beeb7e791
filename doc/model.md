# Phase-domain model

The phase-domain model predicts what a linear PLL calculator cannot for this loop: lock time from any start, the one-sign runs that set the lock detector's limits, dither and jitter transfer. It steps the loop one bus cycle at a time in NumPy, on parameters fitted from short block benches run at the same corner, and it runs the loop logic's rules once every logic cycle (32 bus cycles). Every figure it prints is a model figure.

You run it with `make model CORNER=tt` (or `ss_hot`, `ff_cold`). The target runs bench `model` through `signoff sim` at fclk_ghz 1.6 and 2.4, one rate after the other. At each rate the bench measures the blocks, fits the parameters, works out R, G and L for that corner and rate, and sweeps lock time. The code is in `cowmix/blocks.py` (block decks and their measures), `cowmix/fit.py` (parameters), `cowmix/model.py` (loop and plant) and `cowmix/modelbench.py` (sweeps, step comparison and the bench).

## Loop equations

In each bus cycle n the model applies the pump for the decision taken latency cycles earlier, then updates vc, the boundary flags and the new decision:

| Quantity | Equation |
|---|---|
| pump | vc[n+1] = vc[n] + s step(gear) + (offset - leak(vc[n])) / f, clipped to the control range; s = +1 when the delayed decision equals pol and -1 otherwise; s = 0 in hold |
| leak | leak(vc) = g1 vc + g3 vc^3, in V/s, in both gears and in hold |
| weight | w = 1 / (1 + exp(-(vc - centre) / scale)) |
| phase of J | theta = 90 q + offset_q + span_q g(w) + r_q(vc), with g(w) = w - a sin(2 pi w) / (2 pi) + b (1 - cos(2 pi w)) / (2 pi), in half-rate degrees; r_q is the fit's residual at each measured level of quadrant q, interpolated in vc |
| output edge | t_out = theta / 180 T, so a quadrant is half a bus period |
| decision | pd = 1 (output late) when (t_out - t_ref + t_offset + s) mod T < duty T + 2 s, with s = +h/2 after a late decision and -h/2 after an early one |
| flags | hi asserts above hi_assert and releases below hi_release, lo likewise below zero; each flag asserts one assert lag and releases one release lag after vc crosses |

pol is sel_i XOR sel_q, so the pump raises vc while pd equals pol, as the logic assumes. Each of the four quadrants has its own offset, span, centre, scale and shape, fitted on its own levels. h is the detector's hysteresis, the skew between its flip going up and its flip going down, so a late decision holds until the output is h/2 past the offset. The residual r_q matters at the ends of each quadrant, where the idle slot's feedthrough pulls the phase back and the smooth shape cannot follow, because the step at a swap is the difference of two such ends. pol reaches the pump with hold's engage delay, because at a swap the pump keeps its old sense until hold stops it.

## Block benches

Each bench is a short ngspice deck that includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so it picks up the cells as they are at the time of the run. Clocks come through 50 ohm with 40 ps edges, and logic inputs through 1 kohm.

| Deck | Cells | What is measured |
|---|---|---|
| curve | qdiv, mixpair (both mixers and the XOR), outbuf | output phase against ck at 16 vc levels from -300 to +300 mV in each of the four quadrants, swept so that the phase rises all the way round (vc up in quadrants 0 and 2, down in 1 and 3), then four +-40 mV steps of vc placed across the period for the mixer delay; ckout carries 285 fF a side, the outbuf bench's estimate of nine receiver clock inputs and their wire |
| pump | cp | tracking and turbo slopes in both directions, a swap as the logic makes it (turbo on, hold for the logic's swap hold, pol toggled with hold) and the cycles that hold takes to stop the pump and to restart it the other way, the drift in hold at seven levels from -240 to +240 mV, the control limit in turbo; vc is loaded by three control pairs at 400 uA with their tails, whose collectors sit on diodes one Vbe under the supply as on the mixers' upper quads, and ib comes from the bandgap voltage over the bias cell's rppd pair |
| detector | pdrx, cp, cml2cmos | the skews of ckref against the clock at which the decision flips on a ramp of 0.3 ps a cycle from -18 to +6 ps and back, giving the offset (their mean) and the hysteresis (their difference), and the delay from a deciding edge to the turn of vc; ck and d carry 20 fF of wire a side, and vc the same control pairs as in the pump deck |
| flags | qbd | hi and lo assert and release points on a 4 us triangle, then the assert and release lags of both flags on a ramp up and back down at the pump's measured turbo slew |

### Pump deck schedule

The pump's common mode and its base-current sampler settle over tens of bus cycles after every change of gear, and the step and the drift are wrong until they have. The deck therefore runs each gear first with vc held by the preset switch, which fixes the difference only, and reads a figure only from the settled pump. It starts from the operating point in hold with vc preset to zero and releases hold after one cycle. Cycles are bus cycles, and the windows are counted from the start of their part.

| Part | Gear | vc | Cycles | Read |
|---|---|---|---|---|
| tracking settle | tracking, up | held at 0 mV | 100 | nothing |
| tracking up, down | tracking | free | 24 each | slope from cycle 8 to 23 |
| turbo settle | turbo, up | held at -38 mV | 48 | nothing |
| turbo up, down | turbo | free | 24 each | slope from cycle 8 to 23, across 0 mV |
| swap | turbo, up; hold and pol rise together and hold lasts the logic's swap hold (4 logic cycles today) | held at -60 mV for 6 cycles, then free | 12 + 128 + 48 | cycles from hold rising to the first cycle that moves less than half a turbo step; from hold falling, the delay after which a full turbo step the other way would have moved vc as far by the end of the part |
| hold levels, -240 to +240 mV in steps of 80 mV | hold | held for 60 cycles at the first level and 24 at the others | + 20 each | drift fitted from cycle 2 to 19 after the switch opens |
| limits | turbo, towards each rail | held at +-260 mV for 6 cycles | 66 each | mean from cycle 60 to 65 |

The tracking step is half the difference of the two tracking slopes, and the offset is half their sum. The swap's hold length follows `model.LogicSettings().hold_cycles`, so the deck holds the pump as long as the logic does. The pump restarts over some 20 cycles after a swap rather than at once, so its restart is read as that equivalent delay (doc/notes/model-swap-restart.md). The whole deck is 908 bus cycles, 378 ns at 2.4 GHz.

The loop latency is the number of bus cycles from a decision to the first output edge that has moved half a step: latency = ceil((t_pump + T/2 + t_mixer) / T).

## Bench figures

| Figure | Meaning |
|---|---|
| lock_ns | worst time from the release of reset to the lock flag, over the sweep below; a run that never locks, raises the flag away from the lock point or ends away from it counts as the whole run (2000 ns) |
| false_locks | runs whose lock flag rose while the output was more than 15 ps from lock, at any point of the logic cycle that raised it |
| lock_lost_runs | runs that lost lock |
| settled_run, exit_run, step_run | longest one-sign run in settled tracking, after a turbo exit, and after a 30-degree step across a boundary |
| run_lock_need, run_turbo_need, run_loss_need | R, G and L that this corner and rate need |
| defaults_cover | 1 when the logic's defaults are at least those needs |
| dither_pp_ps | peak-to-peak output skew in settled tracking, worst lock position and duty |
| jitter_bw_mhz, jitter_peak_db | -3 dB frequency and peaking of the jitter transfer at mid-curve for a 2 ps sine |
| track_step_mv, turbo_step_mv, leak_200mv_pct, pump_offset_pct, detector_offset_ps, detector_hysteresis_ps, latency_cycles, hold_engage_cycles, hold_release_cycles, hi_assert_mv, hi_release_mv, lo_assert_mv, lo_release_mv, flag_lag_ns, flag_release_lag_ns, vc_limit_mv, curve_qN_centre_mv, curve_qN_scale_mv (N from 0 to 3) | the fitted parameters |

The lock sweep starts from reset at 40 start phases spread over the four quadrants (two bus periods of J's phase, each start set by a quadrant and a vc preset), with inputs of 45, 50 and 55% duty, at lock positions on mid-curve, 1, 10 and 20 degrees to either side of each of the four boundaries, and every 0.25 degrees from 3 degrees before to 3 degrees past each of them. Because the start phases cover every quadrant, the loop travels in both directions and meets every boundary. Degrees are bus-clock degrees. The boundaries 0/1 and 2/3 are hi boundaries, where sel_i swaps, and 1/2 and 3/0 are lo boundaries.

## R, G and L

R, G and L follow the architecture's Quadrants section. R is 1.5 times the longest one-sign run in settled tracking over lock positions every bus degree through all four quadrants and finely across each boundary. G is at least R + 1 and above the longest one-sign run that follows the first turbo exit in the acquisition sweep. L is at least 1.5 times the longest one-sign run after a 30-degree step back across each of the four boundaries from lock 10, 15 and 20 degrees past it, with G at its value, and above G. The defaults in `model.LogicSettings` are the largest values over the three corners and both clock rates.

## Plant for the logic bench

`model.Plant` is the analog loop alone, for a testbench that runs the RTL. Each call to `step(sel_i, sel_q, turbo, hold)` advances one bus cycle and returns `(pd, hi, lo)`. pd is the decision of pdrx, 1 when ckref is already high at the rising output edge, so the output is late. `Plant.typed(corner)` builds it from typed-in parameters, so it needs no ngspice, and `step_reference(degrees)` moves ckref. The typed-in sets are the fits of commit 5889022, from before the four-quadrant deck, so they copy quadrants 0 and 1 to 2 and 3 and carry no detector hysteresis.

```python
from cowmix import model

plant = model.Plant.typed("ss_hot", frequency=2.4e9, reference_deg=120.0, vc=-0.05)
pd, hi, lo = plant.step(sel_i=0, sel_q=0, turbo=1, hold=0)
plant.step_reference(-30.0)
```

## Comparison with the transistors

`modelbench.step_error_pct(transistor_skew, model_skew, step, transistor_quadrant, model_quadrant)` gives the model's error on a step response. Both skews are the output edge against ckref in seconds, one value a bus cycle, from the first output edge after ckref steps to the end of the run. The error is 100 max |transistor - model| / |step| over that span. When the two runs make a different number of quadrant swaps, the error is at least 100%. `modelbench.model_step_response` runs the model from the transistor run's vc, quadrant and skew at the step, and `modelbench.model_error_pct(parameters, frequency, skew_after, quadrant_after, vc, quadrant, skew_before, step)` does both in one call. The loop bench fits the model on the block benches at its own corner and clock rate while its three decks run, takes the step run's state over the logic cycle before the step (mean vc and skew, quadrant, gear and lock flag), and prints the result as model_error_pct.

## Results

Bench `model` on commit 4ea8b8a, block benches on the schematic, with R = 20, G = 21, L = 45 and LOCKCFG = 6. All figures are from the model.

| Figure | tt 1.6 GHz | tt 2.4 GHz | ss_hot 1.6 GHz | ss_hot 2.4 GHz | ff_cold 1.6 GHz | ff_cold 2.4 GHz |
|---|---|---|---|---|---|---|
| lock_ns (limit 500) | 1420 | 2000 (false lock) | 1460 | 1040 | 720 | 2000 (false lock) |
| settled_run, exit_run, step_run | 1, 1, 10 | 0, 1, 11 | 9, 1, 22 | 13, 1, 30 | 0, 0, 8 | 0, 1, 10 |
| R, G, L needed | 2, 3, 15 | 1, 2, 17 | 14, 15, 33 | 20, 21, 45 | 1, 2, 12 | 1, 2, 15 |
| dither_pp_ps | 6.08 | 2.54 | 4.10 | 1.56 | 9.80 | 3.56 |
| jitter_bw_mhz, jitter_peak_db | above 400, 3.15 | 203, 0.43 | 272, 0.97 | 126, 0.08 | above 400, 5.58 | 325, 0.82 |
| track_step_mv, turbo_step_mv | 0.331, 3.47 | 0.220, 2.29 | 0.269, 2.62 | 0.178, 1.71 | 0.419, 4.45 | 0.279, 2.95 |
| leak_200mv_pct | 18.1 | 18.5 | 54.5 | 55.1 | 10.0 | 10.4 |
| detector_offset_ps | 2.15 | 1.85 | 3.06 | 2.61 | 2.88 | 2.73 |
| latency_cycles | 2 | 2 | 2 | 2 | 2 | 2 |
| hi assert, release (mV) | 160.8, 137.0 | 160.8, 137.0 | 201.9, 174.7 | 201.9, 174.7 | 144.7, 123.4 | 144.7, 123.4 |
| flag_lag_ns | 24.2 | 24.2 | 25.2 | 25.2 | 21.0 | 21.0 |
| vc_limit_mv | 295 | 287 | 288 | 279 | 305 | 299 |
| curve scale q0, q1 (mV) | 27.3, 25.3 | 23.9, 22.9 | 28.0, 26.5 | 29.1, 29.4 | 23.8, 25.4 | 24.0, 21.6 |

The lock-time row is not met. The causes and the attempts are in doc/notes/model-lock-time.md, model-boundary-lock-qualify.md and model-false-lock-at-boundary.md. Each corner's bench run took 6 to 7 minutes of one core for both clock rates, about 4 of them in ngspice.

The signoff run of commit d7072c5 ran the bench on the merged cells (the qbd replica at the mixers' current density, the taps in qdiv, xor and pdrx, the new bias start-up) with R = 6, G = 7 and L = 30:

| Figure | tt 1.6 GHz | tt 2.4 GHz | ss_hot 1.6 GHz | ss_hot 2.4 GHz | ff_cold 1.6 GHz | ff_cold 2.4 GHz |
|---|---|---|---|---|---|---|
| lock_ns (limit 500) | 1380 | 2000 (false lock) | 1440 | 773 | 680 | 2000 (false lock) |
| R, G, L needed | 2, 3, 15 | 1, 2, 15 | 14, 15, 33 | 1, 74, 113 | 1, 2, 11 | 1, 2, 14 |
| dither_pp_ps | 6.01 | 2.44 | 3.98 | 1.37 | 8.90 | 3.57 |
| track_step_mv, turbo_step_mv | 0.331, 3.47 | 0.220, 2.29 | 0.269, 2.62 | 0.178, 1.71 | 0.419, 4.45 | 0.279, 2.95 |
| leak_200mv_pct | 18.1 | 18.5 | 54.5 | 55.1 | 10.0 | 10.4 |
| detector_offset_ps | -1.60 | -0.85 | -1.29 | -0.69 | -1.31 | -0.42 |

The detector offset changed sign against the earlier run because pdrx's latches now take their bases from taps of the loads. At ss_hot and 2.4 GHz the model now asks for G = 74 and L = 113. The cause has not been traced, and the pump's leak there (55% of a step at 200 mV) is the first suspect.

Bench `model` on commit 54401a1, with a pump redrawn with current-source loads and a base-current return (a redesign that is not in the tree, see the note on the redesign against the leak), the settled pump deck and the detector deck with wire loads on its inputs (block benches on the schematic, R = 6, G = 7, L = 30):

| Figure | tt 1.6 GHz | tt 2.4 GHz | ss_hot 1.6 GHz | ss_hot 2.4 GHz | ff_cold 1.6 GHz | ff_cold 2.4 GHz |
|---|---|---|---|---|---|---|
| lock_ns (limit 500) | 1400 | 2000 (false lock) | 1460 | 2000 (false lock) | 680 | 2000 (false lock) |
| R, G, L needed | 2, 3, 15 | 1, 2, 17 | 2, 3, 17 | 1, 2, 20 | 1, 2, 11 | 1, 2, 14 |
| track_step_mv, turbo_step_mv | 0.334, 3.54 | 0.223, 2.37 | 0.267, 2.61 | 0.177, 1.75 | 0.426, 4.68 | 0.285, 3.13 |
| leak_200mv_pct | -3.0 | -2.8 | 2.8 | 3.0 | -3.0 | -2.7 |
| pump_offset_pct | 0.25 | 0.35 | 0.38 | 0.14 | 0.18 | 0.31 |
| vc_limit_mv | 295 | 318 | 309 | 312 | 295 | 314 |
| detector_offset_ps | -1.61 | -1.00 | -1.29 | -0.54 | -1.32 | -0.42 |
| dither_pp_ps | 6.07 | 2.47 | 3.99 | 1.37 | 9.06 | 3.64 |

A negative leak_200mv_pct is a drift away from zero. The pump now leaks about 3% of a step at 200 mV at every corner, against 10 to 55% before, and at ss_hot and 2.4 GHz the model asks for G = 2 and L = 20 where it asked for 74 and 113. The defaults cover every corner and rate. At 2.4 GHz one or two runs at every corner raise the lock flag away from the lock point at a boundary, as tt and ff_cold did in the earlier runs. The limit is read while vc still moves by up to 0.3 mV a cycle near it (at tt it overshoots and comes back), so vc_limit_mv is good to a few mV.

With the earlier pump back in the tree, the settled pump deck, whose control pairs now work into diodes as the mixers' pairs do, gives a tracking step of 0.220, 0.179 and 0.279 mV, a turbo step of 2.30, 1.75 and 2.95 mV and a leak at 200 mV of 38.3, 79.0 and 25.3% of a step at tt, ss_hot and ff_cold and 2.4 GHz (`modelbench.fitted` on commit 1c310c2, schematic). The earlier deck read 18.5, 55.1 and 10.4% with the control pairs' collectors on the supply. The new figures agree with the cp bench, which loads the pump with the mixers' control pairs (44, 78 and 32% of a step). Bench `model` by hand on commit 28cdc1f (`signoff sim signoff/cowmix.toml model --corner CORNER`, schematic, R = 6, G = 7, L = 30) gave:

| Figure | tt 1.6 GHz | tt 2.4 GHz | ss_hot 1.6 GHz | ss_hot 2.4 GHz | ff_cold 1.6 GHz | ff_cold 2.4 GHz |
|---|---|---|---|---|---|---|
| lock_ns (limit 500) | 1400 | 2000 (false lock) | 1460 | 773 | 680 | 2000 (false lock) |
| R, G, L needed | 2, 3, 15 | 1, 19, 39 | 35, 36, 65 | 1, 119, 165 | 1, 2, 11 | 1, 2, 14 |
| leak_200mv_pct | 38.3 | 38.3 | 79.1 | 79.0 | 25.3 | 25.3 |

With the leak as the cp bench sees it, the model now asks for more at tt at 2.4 GHz and at ss_hot than with the earlier deck, and the defaults do not cover those cases (logic-run-limits in the pending list).

Bench `model` on commit 1bdcb7d fits all four quadrants from the phase path's deck, starts in every quadrant, places lock across all four boundaries, and takes pdrx's hysteresis, the pump's restart after a swap and both lags of both flags from their decks (block benches on the schematic, R = 6, G = 7, L = 30). Each corner's run took 5.7 to 5.8 minutes for both clock rates, about 4 of them in ngspice, on a machine shared with other runs. All figures are from the model.

| Figure | tt 1.6 GHz | tt 2.4 GHz | ss_hot 1.6 GHz | ss_hot 2.4 GHz | ff_cold 1.6 GHz | ff_cold 2.4 GHz |
|---|---|---|---|---|---|---|
| lock_ns (limit 500) | 2000 (runs never lock) | 2000 (runs never lock) | 2000 (runs never lock) | 2000 (runs never lock) | 2000 (runs never lock) | 2000 (runs never lock) |
| slowest run that locked (ns) | 760 | 600 | 820 | 2000 | 1800 | 533 |
| false_locks (limit 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| settled_run, exit_run, step_run | 21, 21, 31 | 33, 22, 44 | 66, 12, 84 | 103, 0, 115 | 14, 14, 22 | 23, 20, 30 |
| R, G, L needed | 32, 33, 47 | 50, 51, 66 | 99, 100, 126 | 155, 156, 173 | 21, 22, 33 | 35, 36, 45 |
| dither_pp_ps | 16.7 | 13.4 | 15.2 | 11.9 | 19.4 | 14.0 |
| detector_offset_ps, detector_hysteresis_ps | -7.33, 11.09 | -6.12, 11.09 | -6.87, 11.40 | -5.52, 10.50 | -6.44, 10.50 | -5.69, 10.78 |
| hold_engage_cycles, hold_release_cycles | 4, 11.1 | 6, 16.0 | 4, 13.4 | 6, 18.8 | 3, 9.8 | 5, 14.3 |
| flag_lag_ns, flag_release_lag_ns | 11.30, 6.24 | 11.38, 6.18 | 11.48, 7.57 | 11.49, 7.51 | 9.75, 5.09 | 9.75, 5.00 |
| hi_assert_mv, vc_limit_mv | 190.2, 293.5 | 190.2, 295.5 | 240.1, 294.7 | 240.1, 288.0 | 169.2, 294.6 | 169.2, 304.5 |
| leak_200mv_pct | 38.3 | 38.4 | 79.1 | 79.1 | 25.3 | 25.3 |

pdrx's hysteresis of 10.5 to 11.4 ps makes one-sign runs of up to 103 logic cycles in settled tracking, so some runs never qualify lock with R = 6, and it brings the model's dither to the 10 to 13 ps of the transistor loop (doc/notes/model-detector-hysteresis.md). The phase path steps back by 0.2 to 0.9 ps at every swap made at the control limit (doc/notes/model-backward-swap.md), and the model now follows that step, yet no run raised its flag more than 15 ps from lock. The attempts at the lock-time row with the hysteresis removed and the new logic's cycle counts are in doc/notes/model-lock-time.md.
