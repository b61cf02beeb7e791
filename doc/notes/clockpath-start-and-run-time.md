# Clock-path bench start and run time

The clock-path bench runs the bias cell, clkamp, both dcccp, qdiv, mixpair, outbuf and the ckout load on transistors. A run at 2.4 GHz costs about 2 s of one core per ns with KLU (a step cap of a fiftieth of the period).

An operating point for this deck failed after 4 minutes ("Transient op failed, timestep too small"), as for the whole deck, so the run starts with uic. Three things were found while trying to start near the settled state:

- An .ic on an integrator node did nothing, because cap_cmim puts its capacitor behind a 55 mOhm resistor on an inner node that uic leaves at zero. The bench presets the inner nodes of CP1, CP2, CO1 and CO2 as well.
- Under a 2 ns supply ramp from zero, a preset held as a difference around 0 V shrank from 139 mV to 50 mV while the loads brought the common mode up. The supplies therefore start at their values, with the integrators preset at their common mode.
- At 1.6 GHz, runs with trap (with or without KLU), and with gear under a step cap of a fiftieth of the period, stopped with a time-step collapse between 86 and 97 ns, each time at another node. The bench integrates with gear and caps the step at 8.3 ps at both clock rates.
- The bias cell and the path still take 50 to 60 ns to start, and the integrators drift during that time (dcc2 lost most of its preset). Presetting the bias cell's nodes as well stopped the run with a time-step collapse in its core npn within 10 ns. A step cap of a twentieth or a thirtieth of the period, to save time, stopped every run with a time-step collapse between 53 and 67 ns.

The bench therefore runs 60 ns of start-up, 60 ns for the loops and a 32-cycle window, which costs 4.5 to 6 core-minutes a run against the 3 core-minutes asked of it.

## Results

Output duty over the last 32 cycles of each run, schematic, no mismatch. Runs marked "signoff" went through `signoff sim` on commit 317eef8 or later; the others were made by hand with the module on earlier commits of the same day (trap with KLU at 2.4 GHz, gear with a 12.5 ps cap at 1.6 GHz).

| Corner | Input | Clock | duty_pct | range_flag | Drift over the window | Core time |
|---|---|---|---|---|---|---|
| tt | 45% | 2.4 GHz | 50.40 (by hand, 400 ns run without presets) | 0 | -0.05% | 7.3 min |
| tt | 55% | 2.4 GHz | 50.39 (by hand) | 0 | -0.01% | 4.6 min |
| tt | 45% | 1.6 GHz | 50.28 (by hand) | 0 | -0.01% | 3.4 min |
| tt | 55% | 1.6 GHz | 50.64 (signoff) | 0 | -0.08% | 4.5 min |
| ss_hot | 45% | 2.4 GHz | 50.91 (signoff) | 0 | -0.06% | 4.8 min |
| ff_cold | 55% | 1.6 GHz | 50.33 (signoff) | 0 | -0.02% | 6.1 min |

The first loop leaves ck at 48.2 to 51.5% for these inputs, because the dcccp integrator does not hold a zero error. The second loop takes up the rest.
