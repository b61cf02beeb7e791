# pdcp with the matched-load pump

With the matched-load pump and its start-up (commit 07c6655, not in the tree; see the note on its start with the bias cell), the pdcp bench reads its sweep from cycle 140, 60 ns after the ramp, as it did with the earlier pump. That is where the bias cell and both receivers are ready, and by then the pump's gate lines have settled too.

Nominal run at tt, scratch copy of the signoff deck with the pump's lines saved, commit 1f271f0, schematic. The bias current into the pump reaches its level at about 18 ns.

| Time, ns | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 85 |
|---|---|---|---|---|---|---|---|---|
| sd, V | 0.069 | 0.083 | 0.264 | 0.900 | 0.884 | 0.879 | 0.885 | 0.894 |
| gl, V | 0.256 | 0.291 | 0.328 | 0.613 | 0.638 | 0.636 | 0.640 | 0.647 |
| sampler base qs_b, V | 1.223 | 1.264 | 1.301 | 1.330 | 1.361 | 1.385 | 1.405 | 1.432 |
| common mode of vc, V | 1.611 | 1.637 | 1.655 | 1.612 | 1.464 | 1.383 | 1.399 | 1.397 |

The run ends at 85 ns without error, where the cell of commit 2b49baf stopped at 33.7 ns. The detector flips at cycle 169, the pump turns at 171 and the data receiver flips at 169, so offset_ps is 1. The common mode moves by +15 mV over the sweep, against -62 to -91 mV in the runs of commit 5f59cd4 below, because the sampler's surplus return is held off until the tails conduct.

With 16 mismatch samples (`signoff sim -j 2 --samples 16 --out build/signoff/pdcp.tt signoff/cowmix.toml pdcp --corner tt`, commit 07c6655, schematic) every sample gives an offset. Row offset is met with 1 ps and row offset_mm with 10.01 ps at 3 sigma against 15 ps.

| Run | Detector flip, pump turn, receiver flip (cycle) | Common mode over the sweep, mV | offset_ps |
|---|---|---|---|
| nominal | 169, 171, 169 | +11 | 1.00 |
| 1 | 170, 172, 168 | +5 | 2.00 |
| 2 | 171, 173, 170 | +23 | 1.50 |
| 3 | 162, 164, 170 | +5 | -3.00 |
| 4 | 167, 169, 172 | +5 | -1.50 |
| 5 | 168, 170, 171 | +14 | -0.49 |
| 6 | 168, 170, 166 | +12 | 2.00 |
| 7 | 172, 174, 168 | +7 | 3.00 |
| 8 | 168, 170, 167 | +5 | 1.50 |
| 9 | 169, 171, 162 | +13 | 4.50 |
| 10 | 176, 178, 171 | +12 | 3.49 |
| 11 | 173, 175, 164 | +5 | 5.50 |
| 12 | 165, 167, 166 | +5 | 0.49 |
| 13 | 167, 169, 171 | +11 | -1.00 |
| 14 | 169, 171, 169 | +11 | 1.00 |
| 15 | 169, 171, 170 | +12 | 0.49 |
| 16 | 172, 174, 158 | +18 | 7.99 |

## Without the start-up: the pump turned too late on most samples

The runs in this section are of the cell of commit 2b49baf, which had no start-up.

The pdcp bench was run at tt on the pump with matched diode loads (`signoff sim -j 2 --samples 16 signoff/cowmix.toml pdcp --corner tt`, commit 2b49baf, schematic). Row offset is met with 1.99 ps (the earlier pump gave 0.00 ps). Row offset_mm printed no figure: 10 of the 16 samples gave no offset, so the row counts as not measured.

| Sample | Detector flip, pump turn, receiver flip (cycle) | offset_ps |
|---|---|---|
| nominal | 169, 174, 170 | 1.99 |
| 3, 9, 11, 13, 14, 15 | 163 to 177, 167 to 178, 165 to 178 | -5.49 to 4.99 |
| 1, 4 to 8, 10, 12, 16 | 160 to 177, 198, 164 to 177 | none, the pump never turned inside the sweep |
| 2 | 198, 141, 198 | none, the receivers were not ready when the window opened |

On nine samples the pump's vc kept falling to the end of the sweep, so its net charge never changed sign although the detector flipped. The sweep is read from 60 to 85 ns after the supply ramp. The pump's line of long devices (tracking tails, standing sinks and keep-alive sinks, about 0.7 pF on a 12 uA reference) and its turbo line (about 2.5 pF on 20 uA) take 60 to 100 ns to reach their levels, and the base-current sampler takes about 300 ns. In the nominal run the pump's common mode still moved by 67 mV over the sweep. While these lines settle, the tails' mismatch and the unsettled return act as an offset of the pump that the sweep's 0.5 ps a cycle cannot cross in 60 cycles.

Sample 1 was run again by hand from its signoff deck with the sweep moved later (skew0 -235 ps, 500 cycles, read from cycle 440, that is 185 ns after the ramp). It then gave 0 ps, with the detector flip at cycle 475 and the pump turn at 477, so the pump works once settled. Its common mode still moved by 62 mV over that sweep.

The fix is in the pump: a start-up that charges both gate lines and the sampler's base node within the bias cell's own 45 to 60 ns. That was not done here. Sample 2 failed for the detector's start, as in the note on the pdcp offset after the merge.

## Without the start-up: sweep read from cycle 440

The pump's start-up was not mended, so the bench now reads its sweep from cycle 440 (185 ns after the ramp) over 60 cycles, with skew0 at -235 ps so that the window still opens with ckref 15 ps early (commit 5f59cd4). Sample 1 then took 163 s of transient analysis.

The signoff run at tt (`signoff sim -j 2 --samples 16 --out build/signoff/pdcp.tt signoff/cowmix.toml pdcp --corner tt`, commit 5f59cd4, schematic) was stopped after four samples had started, because the nominal run had already failed. Samples 1 and 2 gave figures.

| Run | Detector flip, pump turn, receiver flip (cycle) | Common mode over the sweep, mV | offset_ps |
|---|---|---|---|
| nominal | stopped at 33.7 ns | | none |
| sample 1 | 470, 472, 471 | -62 | 0.5 |
| sample 2 | 471, 473, 468 | -91 | 2.5 |

The nominal run stopped at 33.7 ns with "Timestep too small", trouble with xcp.xq3, the return pair. At that time the pump's long-device gate line (node sd) is still at 56 mV, because the bias cell has not started, so the tracking tails, the standing sinks and the return's keep-alive sinks M79, M80 carry nothing. With no load current, vc floats up to 1.98 V common mode while bc_p and bc_n sit near 1.2 V, so Q3 and Q4 are saturated by 0.78 V. The failure depends on the time points. The same deck runs past 45 ns with the step cap at 4 ps in place of 8 ps, or with skew0 at -235.25 ps, and the earlier window (skew0 -85 ps) ran through. Wire loads of 5 fF on bc_t, bc_p and bc_n did not help. Neither change was kept, because each only moves the time points past a saturated return pair.

Rows offset and offset_mm therefore stay unmet at tt. The fix remains in the pump: its gate lines must follow the bias cell within a few ns of its start, and the return pair must stay out of saturation while vc floats up before the tails conduct.
