# cp: leak measured with the real control-pair loads

The cp bench now loads vc with three control pairs like the mixers' (Nx=1 pair, 400 uA tail mirrored from its own bias-cell output, collectors into the emitters of an upper quad), feeds every ib from the bias cell, and measures the leak at -250 to 250 mV as a share of the tracking step at 0 mV, in hold and as the mean of the up and down slopes in tracking. With the pump cell of commit 6b193a1 (schematic) the leak is 44% at tt, 78% at ss_hot and 32% at ff_cold, all at the ends of the range. The 16 mismatch samples at ff_cold spread the leak at 0 mV from -7% to 23% of a step, about 9% at one sigma, and the worst sample reaches 55%.

The causes are the control pairs' base current and the pump's standing currents. The three pairs draw a differential base current of 0.4 uA (ff_cold), 0.8 uA (tt) and 2.0 uA (ss_hot) at full steering, against 3.7 to 4.4 uA of differential pump current in tracking. The diode and cross-coupled PMOS loads (ratio 0.96) restore vc at large excursions, and in tracking they carry the idle turbo current (2 x 39 uA), so a 1% mismatch of those currents alone is 10% of a step. The same run shows the turbo slew at ss_hot is 1.69 to 1.85 mV a bus cycle at 2.4 GHz, which scales to 2.5 to 2.8 mV at 1.6 GHz, under the 3 mV budget.

The leak row (cp_leak, cp_leak_mm) stays open. The redesign that was tried is in cp-leak-redesign.md.

| cp bench, schematic, commit 62ff3ab | tt | ss_hot | ff_cold |
|---|---|---|---|
| leak_pct (hold, tracking) | 44.2 (44.2, 41.2) | 77.6 (77.6, 75.3) | 32.4 (32.4, 29.5) |
| tracking step at 0 mV, mV a bus cycle | 0.218 | 0.176 | 0.276 |
| turbo up, down, mV a bus cycle at 2.4 GHz | 2.29, -2.35 | 1.70, -1.85 | 2.96 |
| common mode, tracking and turbo, V | 1.495, 1.486 | 1.373, 1.365 | 1.644, 1.634 |
| vc range, mV | 307 | 277 | 300 |
