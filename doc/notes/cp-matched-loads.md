# cp: matched diode loads and a base-current return

This pump is not in the tree. Its last form is `cells/cp.sch` of commit 07c6655, with a start-up added on commit 1f271f0 so that its gate lines follow the bias cell within 20 to 30 ns and its return stays off until the tails conduct (see the note on its start with the bias cell). It was first drawn on commit 2b49baf and kept out of the tree because its return pair saturated while vc floated at the start, which stopped the pdcp bench. The figures under Results are of commit 2b49baf, and those under Results with the start-up are of commit 07c6655. On that cell rows cp_leak, cp_turbo_slew and cp_leak_mm are met: 5.44, 6.46 and 6.40% at tt, ss_hot and ff_cold, 10.8 mV/ns at ss_hot, and 8.91% at 3 sigma over 16 samples at tt (commit 07c6655).

The pump described here has diode-connected hv PMOS loads with cross-coupled hv PMOS of exactly the same size (8u/8u) on each side of vc. Each side carries the same current whatever the difference, so the loads restore nothing, while their diodes hold the common mode near vcc - 1.25 V in every gear and in hold without a loop that must settle. The control pairs' base current is given back by a return pair on vc, and the idle turbo tails are steered to vcc. The cell's ports are unchanged.

| Part | Devices | Purpose |
|---|---|---|
| matched loads | M35 to M38 | zero differential conductance, common mode from the load current |
| follower level shift | M55, M56, M59, M60 (and M57, M58, M61, M62 for the limit) | drop the XOR levels by a Vgs, so the steering pair M23, M24 stays saturated with vc near 1.1 V |
| tracking tails on a line of long devices | M51 to M54, M5, M6, M9, M10, M79, M80 | 1 uA units of 2u/8u, so that the tails, standing sinks and keep-alive sinks match |
| turbo tails on their own line | M49, M50, M7, M8 | 132 uA a side in 4u/1u units, idle into vcc through M30, M33 |
| switched feed-forward | M63, M67 to M69, M85 to M88, R19 | 100 uA a side into vc in turbo without hold, so the common mode holds in turbo |
| hold folded into the turbo shifter | M89, M90 | hold turns the turbo tails to vcc at the shifter |
| base-current sampler | M70 to M73, Q1, Q2, C8 | one npn13G2 at 100 uA, its base current times 12.5 |
| start-up | M91 to M107, C9 | followers that charge sd_g, sd, gl and ibl and turn off at half current, and a flag that holds the return off until sd conducts |
| return pair | M74 to M78, Q3, Q4 | splits the sampled current by the same tanh as the control pairs and returns it to the side that draws it |

The sampler runs at a quarter of a control pair's current, so it costs 100 uA where a full-current sampler costs 400 uA. The current gain of one npn13G2 at 400 uA is 0.88, 0.89 and 0.81 of its gain at 100 uA (tt, ss_hot, ff_cold, operating point), so three pairs need about 13.5 times the sampled base current. A DC run with vc forced showed that 13.5 returned 12% too much at tt and 7% at ss_hot, and the mirror ratio was trimmed to 12.5. Note that C8 holds the sampler's base node low during the supply ramp, so that it settles from below with its mirror conducting. Without it the node started high and had not settled 340 ns after the ramp.

## Results

cp bench, schematic, commit 2b49baf (`signoff sim -j 1 --samples 0 signoff/cowmix.toml cp --corner CORNER`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| leak_pct (hold, tracking) | 7.09 (7.09, 6.80) | 8.42 (8.42, 6.50) | 6.83 (6.55, 6.83) |
| tracking step at 0 mV, mV a bus cycle | 0.235 | 0.185 | 0.300 |
| turbo slew, slower direction, mV/ns | 15.9 | 10.9 | 22.4 |
| common mode in tracking (lowest), V | 1.239 | 1.099 | 1.385 |
| common mode shift with turbo (mean), mV | +132 | +33 | +90 |
| lowest common mode in turbo, in hold, at the limit, V | 1.006, 0.861, 0.748 | 0.818, 0.671, 0.537 | 1.108, 1.005, 0.910 |
| common mode at the end of the long hold (1.125 us), V | 1.230 | 1.082 | 1.375 |
| highest common mode in the long hold, V | 1.542 | 1.126 | 1.767 |
| vd at the end of the long hold, from the limit, mV | -222 | -172 | -178 |
| limit in turbo, mV | 338, -321 | 309, -273 | 313, -296 |
| limit in tracking, mV | 306, -290 | 259, -224 | 279, -270 |
| supply current of pump and bias cell, mA | 0.89 | 0.81 | 1.02 |

With mismatch (`signoff sim -j 2 --samples 16 signoff/cowmix.toml cp --corner tt`, commit 2b49baf, schematic) leak_pct runs from 5.54 to 16.32% over the 16 samples, with a mean of 8.66% and a sigma of 2.42%, so mean + 3 sigma is 15.9% against 10% and row cp_leak_mm is missed. The hold figure alone runs from 4.35 to 9.84% (mean 7.25%, sigma 1.44%, so 11.6% at 3 sigma). The two worst samples (16.3 and 11.1%) are the tracking figure at +250 mV, where the limit in tracking sat at 277 and 304 mV and its knee slowed the step toward it. Over the samples the limit in tracking spreads from 261 to 351 mV (sigma 23 mV), and the turbo slew from 14.6 to 17.4 mV/ns.

The limit's knee is soft because the pump gates sit only 30 mV under vcc (R10), so the limit pair must nearly switch off before M45 competes with the steering pair. A sharper limit (XOR high level 0.15 V under vcc, 30 kohm limit loads, 0.28 V offset) gave 23.5% at tt and 11.0 mV/ns of turbo in a scratch deck (attempt 20), so it was not kept.

The hold leak has an offset of about +3% of a step at 0 mV and its worst point is at +100 mV, where the return exceeds the base current. The tracking figure is worst at -200 and -250 mV, where the limit's knee begins.

## Results with the start-up

cp bench, schematic, commit 07c6655 (`signoff sim -j 1 --samples 0 signoff/cowmix.toml cp --corner CORNER`). This cell has the start-up, the return trimmed to 11.5 times, the wider limit followers with a 0.19 V offset and the clamp in hold (see the notes on the pump's start and on the limit in hold, and attempts 21 to 28).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| leak_pct (hold, tracking) | 5.44 (5.44, 4.83) | 6.46 (4.50, 6.46) | 6.40 (5.70, 6.40) |
| tracking step at 0 mV, mV a bus cycle | 0.235 | 0.186 | 0.300 |
| turbo slew, slower direction, mV/ns | 16.1 | 10.8 | 23.0 |
| common mode in tracking (lowest), V | 1.236 | 1.092 | 1.383 |
| common mode shift with turbo (mean), mV | +125 | +39 | +76 |
| lowest common mode in turbo, in hold, at the limit, V | 0.999, 0.858, 0.729 | 0.816, 0.655, 0.503 | 1.099, 1.020, 0.919 |
| common mode at the end of the long hold, V | 1.226 | 1.073 | 1.376 |
| highest common mode in the long hold, V | 1.522 | 1.092 | 1.758 |
| vd at the end of the long hold, from the limit, mV | -204 | -129 | -192 |
| limit in turbo, mV | 349, -325 | 309, -268 | 314, -300 |
| limit in tracking, mV | 296, -276 | 225, -186 | 285, -287 |
| supply current of pump and bias cell, mA | 0.94 | 0.84 | 1.08 |

Against commit 2b49baf the turbo limit moved by -5 to +11 mV, the lowest common mode at the limit fell by 19 mV at tt and 34 mV at ss_hot, and the supply current rose by 4 to 6%, mostly the start-up's sense feeds and the clamp's tail. The hold leak still carries an offset of +2.6 to +4.0% of a step at 0 mV at every corner, whose cause was not found. It is not the return, because trimming the return changed only the odd part of the hold leak.

With 16 mismatch samples at tt (`signoff sim -j 3 --samples 16 --out build/signoff/cp.mm signoff/cowmix.toml cp --corner tt`, commit 07c6655, schematic) leak_pct runs from 3.76 to 7.81% (mean 5.69%, sigma 1.07%), so mean + 3 sigma is 8.91% and row cp_leak_mm is met. Over the samples the turbo limit spreads from 289 to 383 mV and from -260 to -366 mV, the turbo slew from 14.6 to 17.3 mV/ns, and the lowest common mode at the limit from 0.66 to 0.77 V.

## Attempts

Attempts 9, 18 and 19 are signoff runs of the schematic. The others ran in scratch decks that put the SPICE netlist of the cell into the cp bench, one corner at a time. Leak is the worst of hold and tracking over the seven levels, as a share of the tracking step.

| Attempt | What was tried | Figure |
|---|---|---|
| 0 | cell of commit 6b28465 | 44.2% tt (cp bench as it was) |
| 1 | matched 8u/8u loads, idle turbo tails to vcc, feed-forward switched at its reference, followers to the pump gates, sampler at 100 uA, long-device line fed by 6 uA | tracking step 0.004 mV at tt: the long-device line (1.5 pF) had not started when the bench measured, and the hold selectors conducted |
| 2 | bench settles 700 bus cycles, long-device line fed by 12 uA in 2u/8u units, selector levels 0.5 V lower | 54.7% ss_hot, common mode 0.41 V in turbo |
| 3 | selector reference at vcc - 1 V, XOR high level 30 mV under vcc, 80u steering and selectors | 116% ss_hot, hold in turbo pumped at 4.4 mV a bus cycle |
| 4 | hold level at vcc - 0.55 V | 43.2% tt, 112% ss_hot |
| 5 | hold shifter at 40 uA and 1.1 V swing, limit offset resistor 40 um | 57.6% ss_hot, common mode 0.42 V in turbo |
| 6 | equal gate widths on both turbo selector lines | 61.6% ss_hot |
| 7 | feed-forward always biased and switched at its outputs, turbo shifter at 40 uA and 0.6 V swing, hold folded into the turbo shifter | 37.5% tt, 62.0% ss_hot, turbo 13.7 and 9.3 mV/ns, common mode +480 mV in turbo at tt |
| 8 | feed-forward 22 units, limit devices 8u | 23.7% tt, 49.8% ss_hot, 14.7% ff_cold, limit moved to 390 to 510 mV |
| 9 | feed-forward 20 units, limit devices 24u, cell in the tree as a schematic | 35.6% tt (-15% at 0 mV in tracking, 36% at -250 mV) |
| 10 | return mirrors 3u/3u in place of 8u/8u, limit offset resistor 48 um, commit 8d9c64f | 6.82% tt, 7.63% ss_hot, 6.85% ff_cold, turbo 9.1 mV/ns at ss_hot |
| 11 | turbo tails 124 units, feed-forward 23, feed-forward switch line 50 kohm | 7.70% ss_hot, turbo 10.0 mV/ns |
| 12 | turbo tails 132 units, feed-forward 24, limit offset 56 um | 7.55% ss_hot, limit in tracking 163 and -114 mV, common mode 0.45 V at the limit |
| 13 | turbo line in 4u/1u units, steering pair 40u, feed-forward 28, limit offset 48 um | 8.42% ss_hot, turbo 11.0 mV/ns, common mode +189 mV in turbo |
| 14 | feed-forward 26, limit offset 40 um | 13.5% ss_hot (limit knee at -250 mV) |
| 15 | feed-forward 26, limit offset 48 um | 7.09% tt, 8.42% ss_hot, 6.90% ff_cold, common mode +213, +88 and +181 mV in turbo |
| 16 | feed-forward 24, limit offset 44 um | 7.53% tt, 8.57% ss_hot, 6.71% ff_cold, common mode +51, -23 and +1 mV in turbo, limit in tracking 143 to 289 mV |
| 17 | feed-forward 25, limit offset 46 um | 7.09% tt, 8.42% ss_hot, 6.83% ff_cold |
| 18 | feed-forward switch line 25 kohm | 6.83% ff_cold, but turbo 5.5 mV/ns at ss_hot (signoff run), because M87 and M88 could not pull the line low against 100 uA at 1.14 V logic, so it went back to 50 kohm |
| 19 | attempt 17 as the schematic, commit 2b49baf | the results above, and 15.9% mean + 3 sigma over 16 samples at tt |
| 20 | XOR high level 0.15 V under vcc, limit loads 30 kohm, limit offset 0.28 V | 23.5% tt (-23% in tracking at +250 mV), turbo 11.0 mV/ns at tt, not kept |
| 21 | start-up with the return gated by a series device on sd, commit 13c190f (signoff runs) | 7.96% tt, 12.99% ss_hot, 7.12% ff_cold, the return tail starved at ss_hot |
| 22 | start flag on the return's mirror gate, mirror line with 20 units, commit 1f271f0 (signoff runs) | 7.28% tt, 7.96% ss_hot, 7.08% ff_cold; 12.02% mean + 3 sigma over 16 samples at tt |
| 23 | clamp in hold: a pair on ls_p, ls_n against the XOR levels, 4 uA tail on sd | 12.7% ss_hot, limit in tracking 233 and -196 mV, not kept |
| 24 | limit followers M57, M58 at 80u | 14.9% ss_hot, limit in tracking 212 and -181 mV |
| 25 | followers at 80u, limit offset 60 um | 7.39% ss_hot, 7.27% tt, 8.00% ff_cold, limit in turbo 354 and -331 mV at tt |
| 26 | return mirror M72 at 23 units (11.5 times) | 6.25% tt, odd part of the hold leak 3.1% against 5.0% |
| 27 | return mirror at 21 units (10.5 times) | 8.06% tt (tracking at +250 mV), 16.6% ss_hot, where the hold leak turned restoring (8.1% at -250 mV), 4.59% ff_cold |
| 28 | followers at 80u, limit offset 60 um, return mirror at 23 units, commit 660e0c1 | 5.44% tt, 6.29% ss_hot, 6.39% ff_cold (scratch decks) |
| 29 | attempt 28 with the clamp in hold, commit 07c6655 (signoff runs) | 5.44% tt, 6.46% ss_hot, 6.40% ff_cold; 8.91% mean + 3 sigma over 16 samples at tt (samples 3.76 to 7.81%), so row cp_leak_mm is met |
| 30 | feed-forward at 31 units (124 uA a side), against the common mode's fall in turbo | leak unchanged, but the mean common mode in turbo 550 mV higher at tt and the turbo limit at 409 and -419 mV, not kept |

## Failures met on the way

The pump node now sits about 0.5 V lower than in the earlier cell, because the steering pair must stay saturated with its drains on a common mode near 1.1 V. Every selector that hangs on the pump node was referenced to vcc for a pump node near vc, so the hold selectors (M26, M28) conducted in tracking and the idle turbo selectors took turbo current. The selector reference, the hold level and the turbo swing were moved down and widened (attempts 2 to 5).

The common mode collapsed to about 0.45 V whenever the turbo tails reached the pump before the feed-forward reached vc, and rose towards vcc when the feed-forward outlived the tails at hold. A feed-forward switched at its reference took about 10 ns to turn on. It is now biased all the time and switched at its outputs (M85, M86), hold reaches the turbo tails through the turbo shifter, and the feed-forward is 100 uA a side against 132 uA of tail, so that vc can never float up in steady turbo. The common mode still dips at gear changes (0.54 V at ss_hot at the limit) and peaks at 1.54 V (tt) and 1.77 V (ff_cold) for a short time after hold in turbo, which the headroom bench must judge.

The tracking slope just after each preset was up to 39% low at ss_hot (attempt 9), although a DC run with vc forced gave equal up and down currents. The return mirrors were 8u/8u at 1 to 5 uA and followed a step of vc only after about 15 ns, so the return still matched the previous level. Mirrors of 3u/3u follow within about 1 ns, and the tracking leak fell from 35.6 to 6.8% at tt.

The tracking tails, standing sinks and keep-alive sinks are long devices on a gate line of about 0.7 pF, which took 60 to 100 ns to reach its level after the supply ramp, and the sampler's base node settles over about 300 ns. The bench therefore settles 700 bus cycles before it measures. The start-up of commit 1f271f0 brings the gate lines to their levels within 20 to 30 ns of the bias current, but the sampler's base node still settles over about 300 ns at tt (see the note on the pump's start).

## Open

In a long turbo run the common mode falls to about 0.8 V at tt, because the turbo tails (264 uA) exceed the feed-forward (200 uA), and it rises to 1.8 V at turbo's start and dips to 0.7 V at its end. In the loop at tt that cost the output clock four edges after the step (see the note on the loop's common mode in turbo). Raising the feed-forward to 124 uA a side floated the common mode up instead (attempt 30), so the feed-forward must follow the tails' own current and switch in step with them, or the common mode needs a path of its own in turbo.

The sampler's base node still settles over about 300 ns at tt, at the rate of its own base current. The hold leak's offset of +2.6 to +4.0% of a step at 0 mV is not explained. The supply current is 0.84 to 1.08 mA against the plan's 0.3 mA, mostly the turbo tails (264 uA) and the sampler (100 uA), and the start-up's sense feeds add 36 uA. The limit sits at 309 to 349 mV in turbo, which the quadrant and window benches must judge, and the clamp in hold follows it. The headroom bench was not run on this cell.
