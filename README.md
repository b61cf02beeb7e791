# cowmix

cowmix is a receive-clock delay-locked loop for the read path of a DRAM interface on IHP SG13G2. It takes the differential bus clock at 1.6 to 2.4 GHz and places the rising edge of its sampling clock where the data receivers decide best. The phase shifter is a quadrature mixer with unlimited range: a divide-by-2 makes I and Q at half rate, two Gilbert mixers interpolate between signed copies of them, and an XOR restores full rate. A copy of the data receiver serves as bang-bang phase detector and drives a reversible differential charge pump. The phase-selector logic swaps the sign of the idle vector at each quadrant boundary, so the control voltage never runs out of range. The path is CML on npn13G2 from 2.5 V, and the logic runs from 1.2 V.

```
 ckin ───> clkamp ──ck──> qdiv ──I,Q──> mixer A ──J──┐
            ^ dcc1  │ duty_hi/lo           mixer B ──K──┴─> xor ──> outbuf ──┬──> ckout (to data receivers)
            └ dcccp <┘                       ^ vc                  ^ dcc2     │
                                                                   └ dcccp <──┤
 ckref ──────────────────────────> pdrx D      pdrx clock <──────────────────┘
                                   │ early/late
              logic <── cml2cmos <─┤
              ^  |                 cp ──vc──> mixers, qbd ──hi,lo──> logic
              |  └── sel_i, sel_q, pol, turbo, hold
 I ──> cml2cmos (with clk_ok) ──> tspc16 ──> clk (50 to 75 MHz) ──> logic
```

## Results

Every row of the specification at every corner, from the schematic with estimated wire loads. Figures marked CI come from `.ci/run` on a clean clone of commit c8f59cd with an empty HOME (8 cores, 44 minutes, pytest 604 passed, SIGNOFF OPEN, spec 41 of 58), which includes the loop, model, headroom, quadrant and block benches. Model figures are from the phase-domain model fitted to block benches at the same corner. A row that is not met, or not built, stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Status | Run |
|---|---|---|---|---|---|---|
| lock_tt, lock: lock held after the start and the 30-degree step, 2.4 GHz | 1 | 1 (lock 349.2 ns after reset) | 1 (lock 386.2 ns after reset) | 1 (lock 298.1 ns after reset) | met | CI, loop |
| crossing_tt, crossing: swaps in the acquisition and after the step, the smaller | at least 1 | 1 (1 and 1) | 1 (1 and 1) | 1 (1 and 1) | met | CI, loop |
| dither: tracking dither, worst of the acquisition past the boundary and the mid-curve run | at most 15 ps | 2.59 ps (boundary 0.65, mid-curve 2.59) | 1.70 ps (boundary 0.50, mid-curve 1.70) | 4.89 ps (boundary 0.76, mid-curve 4.89) | met | CI, loop |
| model_step: model against transistors on the step, largest of four gaps on logic-cycle averages | at most 20% | 8.53% | 54.7% (the step run is in turbo at the step) | 9.78% | missed at ss_hot | CI, loop |
| power_analog: power of the IP's supplies, 2.4 GHz (stretch 25 mW) | at most 40 mW | 30.6 mW | (26.5 mW) | (36.0 mW) | met | CI, loop |
| lock_time: lock from any start, worst over the sweep, 1.6 / 2.4 GHz | at most 500 ns | 560 / 533 ns | 2000 / 2000 ns (some runs never lock) | 2000 / 493 ns (some runs never lock at 1.6 GHz) | missed | CI, model |
| false_locks: model runs whose flag rises more than 15 ps from lock, 1.6 / 2.4 GHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met | CI, model |
| offset: static sampling offset, detector and pump | +-15 ps | 0.505 ps | 0.50 ps | 0.50 ps | met | CI, pdcp |
| offset_mm: with mismatch, 16 samples, mean +- 3 sigma | +-15 ps | -6.31 to +7.93 ps | | | met | CI, pdcp |
| pdrx_hysteresis: difference of pdrx's flip points going up and down | at most 1 ps | 0.575 ps | 0.485 ps | 0.60 ps | met | CI, pdrx |
| duty: output duty after DCC, 45 / 55% input, 1.6 and 2.4 GHz | 48 to 52% | 49.91 to 50.35% | 50.10 to 50.52% | 49.68 to 50.28% | missed (not in CI) | clockpath by hand on commit e3a99d7 (50 ns of settling) |
| duty_mm: the same with 8 samples | 48 to 52% | no figure: all 32 samples refused by the settling check | | | missed | clean-clone run of commit 0aa962a (20 ns of settling) |
| duty_flag_clear: no DCC-range flag at 45 and 55% | 0 | 0 (four cases) | 0 (four cases) | 0 (four cases) | missed (not in CI) | clockpath by hand on commit e3a99d7 |
| quad_step: phase step at a quadrant swap, 1.6 / 2.4 GHz | at most 5 ps | 1.18 / 1.87 ps | 1.40 / 2.30 ps | no figure: swap 0 steps back by 0.025 ps at 1.6 GHz / 1.29 ps | missed at ff_cold, 1.6 GHz | CI, quadrant |
| quad_step_mm: the same with 8 samples | at most 5 ps | 1.6 GHz: no figure, samples 2 and 5 step back at swap 2 (-0.140 and -0.051 ps); 2.4 GHz: 1.54 to 2.12 ps | | | missed at 1.6 GHz | CI, quadrant |
| supply_jitter, random_jitter | 12 ps pp, 2 ps rms | | | | not built | |
| npn_vce: largest collector-emitter voltage, vc held at 60 mV | at most 1.3 V | 1.160 V | 1.145 V | 1.236 V | met in this state | CI, headroom |
| npn_vbc: largest forward base-collector voltage, vc held at 60 mV | at most 0.3 V | 0.283 V | 0.271 V | 0.293 V | met in this state | CI, headroom |
| bist_good, bist_dcc_flag | 1 | | | | not built | |
| logic_bench: failures of the logic bench (20 cases) | 0 | 0 | | | met | CI, RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | | | met | CI, RTL |
| slack_setup, slack_hold, route_violations, logic power and area | | | | | not built | |
| cp_leak: pump leak over +-250 mV, share of a tracking step | at most 10% | 44.2% | no figure | 32.4% | missed | CI |
| cp_leak_mm: the same with 16 samples, mean + 3 sigma | at most 10% | 66.1% | | | missed | CI |
| dcccp_offset: the DCC integrator's own duty offset | +-0.67% | -0.205% | +0.042% | -0.006% | met | CI |
| dcccp_offset_mm: the same with 8 samples, mean +- 3 sigma | +-0.67% | 1.60% | | | missed | CI |
| bias_vbg_*, bias_ib_*: vbg and output current after every ramp and from the low, designed and saturated states | 1.15 to 1.25 V, 16 to 24 uA | 1.2048 V, 20.58 uA | 1.2145 V, 18.71 uA | 1.1996 V, 22.82 uA | met | CI |
| dcccp range flags: assert at the end, clear inside, beyond +-250 mV | | met (298.3 to 360.5 mV over the corners) | met | met | met | CI |

Power is a row at tt alone. The detector no longer remembers its last decision (pdrx's latch is erased in every track phase), and the loop's dither fell from 9.4 to 12.7 ps to 0.5 to 5.1 ps ([doc/notes/pdrx-hysteresis.md](doc/notes/pdrx-hysteresis.md)). The logic now releases the pump in turbo two logic cycles after reset, holds a swap for two cycles, never counts a class that starts a swap as a reversal, and also qualifies lock on one round trip across a boundary ([doc/notes/rtl-logic.md](doc/notes/rtl-logic.md)). lock_time is missed because the pump in the tree leaks 25 to 79% of a tracking step, which makes one-sign runs longer than R in settled tracking, and because its turbo slews at under half the budget ([doc/notes/model-lock-time.md](doc/notes/model-lock-time.md)). A pump with matched loads, a base-current return, a start-up and a clamp in hold meets cp_leak and cp_leak_mm on its own bench, but merged with the other cells its common mode fell in turbo and it broke rows npn_vbc, dither and false_locks at ss_hot, so it is not in the tree ([doc/notes/cp-matched-load-pump-out.md](doc/notes/cp-matched-load-pump-out.md)). The mixer's idle slot now leads, so swaps at the pump's control limit step forward everywhere except at ff_cold and in two mismatch samples at 1.6 GHz, by up to 0.14 ps backward ([doc/notes/quadrant-forward-swaps.md](doc/notes/quadrant-forward-swaps.md)). The headroom rows are judged with vc held at 60 mV. A bench over every reachable state with a 1 us supply ramp, which is not in the tree, still finds up to 1.39 V Vce in the bias core while it is off and 0.58 to 0.71 V forward Vbc in the mixers during the ramp ([doc/notes/headroom-reachable-states.md](doc/notes/headroom-reachable-states.md)). The clock-path bench is out of CI for its run time ([doc/notes/clockpath-in-signoff.md](doc/notes/clockpath-in-signoff.md)). The lock transient plot in [doc/lock_tt.png](doc/lock_tt.png) is from the first landing's run and has not been made again.

Block figures, from the schematic. Figures marked CI with no commit come from the signoff run of commit d7072c5 (`signoff run signoff/cowmix.toml`, tt unless stated). The others come from single-bench runs (`signoff sim`) on the commit named.

| Cell | Figure | Value | Run |
|---|---|---|---|
| bias | vbg and output current at tt, ss_hot, ff_cold, the same after 2 ns to 1 ms ramps and from the low, designed and saturated states | 1.2048 / 1.2145 / 1.1996 V, 20.58 / 18.71 / 22.82 uA | CI, commit 3096145 |
| bias | supply current | 0.079 mA | CI |
| clkamp | duty-sensor thresholds at 2.4 GHz, tt / ss_hot / ff_cold, with the sensor's load drop cut to 0.26 V | 56.45 / 43.55, 56.39 / 43.61, 56.86 / 43.14% | bench clkamp, commits 9d5774b and 13d0ceb |
| dcccp | rng_hi asserts at, with the range clamp, tt / ss_hot / ff_cold | 309.9 / 360.5 / 298.3 mV | bench dcccp, commit 56179a3 |
| dcccp | own duty offset, tt (8 samples: mean + 3 sigma) | -0.205% (1.60%) | CI, commit c8f59cd |
| qdiv | quadrature error at 2.4 GHz, swing | -0.19 degrees, 237 mV | bench qdiv, commit 35b37e5 |
| mixpair | phase step at each quadrant boundary, vc at 250 mV, with the idle slot leading | +1.005 / +0.94 ps | bench mixpair, commit 6e99822 |
| xor | output duty at quadrature inputs, loaded by outbuf | 53.4% | bench xor, commit 7819e6b |
| outbuf | rise and fall time, swing, edge shift over the dcc port | 54.3 ps, 272 mV, +49 / -47 ps | bench outbuf, commit 1bedd61 |
| pdrx | flip points going up and down at 0.1 ps a bus cycle, tt / ss_hot / ff_cold | -0.775 and -1.35 / -0.165 and -0.65 / -0.20 and -0.80 ps | CI, commit 3096145 |
| cp | leak over +-250 mV as a share of a tracking step, tt / ff_cold | 44.2 / 32.4% | CI |
| cp | turbo step (vc per bus cycle at 2.4 GHz), common mode in tracking and turbo | 2.29 mV, 1.495 / 1.485 V | CI |
| qbd | hi assert and release (as weight of slot X on a mixer's control pair), tt / ss_hot / ff_cold | 0.240 / 0.242 / 0.241%, 0.493 / 0.473 / 0.496% | bench qbd, commit 6ced5ba |
| qbd | assert lag at 10 mV/ns, tt / ss_hot / ff_cold | 5.3 / 6.6 / 4.6 ns | bench qbd, commit 6ced5ba |
| clock path | output duty after both DCC loops, 45 and 55% input, tt, 1.6 and 2.4 GHz | 49.91 to 50.35% | bench clockpath, commit e3a99d7 |
| quadrant | signed steps of the four swaps at the control limit, tt, 2.4 GHz | +0.61, +1.83, +0.74, +1.88 ps | CI, commit c8f59cd |

## Getting started

You need the tools of this machine kind on PATH (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`. signoff is a tool the project needs and does not contain: it runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The Python packages (NumPy, SciPy, Matplotlib, pytest and cocotb) are installed by the build from `requirements.txt`.

On a fresh machine, two commands do all the set-up and the work. The times are wall-clock times on 8 cores from the runs named under Run time.

| Command | Time | What it does |
|---|---|---|
| `make loop CORNER=tt` | about 25 minutes | installs the Python packages, netlists the cells, compiles the logic, and runs the closed loop on transistors at 2.4 GHz through `signoff sim` (add `FCLK=1.6` for the low end of the clock range) |
| `make test` | about 45 minutes | the same build, then the unit tests (pytest) beside `signoff run signoff/cowmix.toml` on every corner, the test log and the pending list; signoff is stopped after 105 minutes (`SIGNOFF_MINUTES`) so that the list always prints, and the target fails when a test fails and otherwise exits with signoff's status |

For a quick check after a change, `make check` (about 8 minutes) builds everything and runs the unit tests alone, with no transistor-level bench of signoff.

`.ci/run` calls `make test`. Other targets:

| Command | What it does |
|---|---|
| `make model CORNER=tt` | measures the blocks, fits the phase-domain model and sweeps lock time at 1.6 and 2.4 GHz (see [doc/model.md](doc/model.md)) |
| `make clockpath CORNER=tt` | the clock path with both duty loops at 45 and 55% input and both clock rates (`SAMPLES=8` adds the mismatch samples) |
| `make quadrant CORNER=tt` | the quadrant bench at both clock rates (see [doc/quadrant.md](doc/quadrant.md)) |

The quadrant bench takes about 2 core-minutes a case and runs in the signoff configuration, 22 runs a signoff run with its mismatch samples. The clock-path bench, at 7.5 to 8.7 minutes a case with 50 ns of settling and 44 cases with its mismatch samples, is left out of it and lives in `benches/long.toml` (`make clockpath`), because in the signoff configuration it pushed `.ci/run` past two hours. That file also holds the window bench, which finds where two quadrants' curves meet against the replica's assert point (`signoff sim benches/long.toml window --corner tt`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written levels above the leaves: `mixpair.sp` (two mixers and the XOR) and `cowmix.sp` (the analog top) |
| `benches/` | one ngspice bench for each cell, the pdcp, dcccp_offset, quadrant and window benches, and the configurations of the long benches and the crossing corners |
| `rtl/` | the loop logic in SystemVerilog (lock and gear, phase FSM, register block, DCC monitor, self-test), run inside ngspice through d_cosim on Icarus |
| `cowmix/` | the Python package: ngspice runner and waveform measures, block measurements, the fit and the phase-domain model, the loop, headroom, clock-path, logic and reset benches, and the entry points that signoff calls |
| `beh/` | behavioural views of every cell, used by the behavioural loop test |
| `tests/` | unit tests; inputs the project writes are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | cell interfaces, the model, the quadrant bench, the design review and the design notes |

The cell ports, levels and senses are in [doc/cells.md](doc/cells.md), the logic and its registers in [doc/notes/rtl-logic.md](doc/notes/rtl-logic.md), the faults found in the plan and what covers them in [doc/design_review.rst](doc/design_review.rst), and every design failure met so far, with its cause and fix, in `doc/notes/`.

## The loop bench

The loop bench (`python3 -m cowmix.entry loop`, bench `loop` in the configuration) runs the whole deck on transistors with the logic in d_cosim, at 2.4 GHz unless `fclk_ghz` is set. It first measures the output delay against vc in quadrants 0 and 1 with the pump held, on the same deck. From that curve it places the reference clock ckref so that lock lies 15 degrees past the quadrant 0/1 boundary. It then runs three copies of `benches/loop.sp` side by side, each in its own folder, with the `.param` lines at the top of the deck set for the run (clock period, ckref delay and step, vc preset, run length) and its compiled logic linked as `logic.vvp`.

| Run | Start | Length |
|---|---|---|
| acquisition | vc 60 degrees before lock, on the quadrant 0 side of the boundary, from reset | 1550 bus cycles |
| step | vc at lock in quadrant 1, with lock set and the tracking gear; ckref steps back 30 degrees at bus cycle 700, so the loop turns back across the same boundary | 1850 bus cycles |
| mid-curve | vc at lock at the steepest point of quadrant 0, from reset | 1000 bus cycles |

The acquisition's last 512 bus cycles lay in tracking at every corner in the CI run of commit c8f59cd, which the bench checks before it prints their dither. The step run's logic is the same RTL in a wrapper (`benches/cosim_locked.sv`) that loads quadrant 1 at the reset release, and lock and the tracking gear at the run release after clk_ok ([doc/notes/loop-split-runs.md](doc/notes/loop-split-runs.md)).

| Figure | Meaning |
|---|---|
| locked | 1 when the acquisition's lock flag rose and stayed set to its end, and the step run's flag stayed set through the step to its end, where the output edge was in tracking within 15 ps peak to peak and within 15 ps of ckref |
| crossings | the smaller of the quadrant swaps (sel_i and sel_q toggles) made in the acquisition and made in the step run after its step |
| dither_pp_ps | the worse of the acquisition's last 512 bus cycles and the mid-curve run's last 512, each printed only when the gear is in tracking throughout |
| power_mw | power of the IP's own supplies over the step run's last 128 bus cycles (the receiver loads have their own supply) |
| lock_ns | from the release of reset to the rise of the lock flag, in the acquisition |
| model_error_pct | the model's step response against the step run's, both averaged over each logic cycle from the step to the end: the largest of the gap of the averaged traces and the gap of the settled means (in percent of the step) and the differences of the times to come within half the step and to settle within 15 ps (in percent of the transistors' times); it is printed only when both make the same swaps in the same order. The model is fitted on the block benches at the same corner while the decks run, and started from the run's state over the logic cycle before the step |

Every whole-deck run starts from a 2 ns supply ramp with `uic`, because ngspice finds no DC operating point for the whole deck. npn13G2 self-heating is on. The time step is capped at a fiftieth of the bus period and at 6 ps, because a CML latch deciding from balance makes the trapezoidal rule's Jacobian singular at a step of about 9 ps. The KLU solver is used, the clocks come from sources that set no breakpoints, and each run keeps only the vectors it reads (under 100 MB). The eight data receivers on ckout are represented by their clock input stages at the receiver's own currents, with 150 fF of wire per side.

## The phase-domain model

`make model` measures the mixer curve of each of the four quadrants on a deck of the phase path (qdiv, mixpair and outbuf), the pump with its restart after a swap, the detector with its offset and hysteresis, and the boundary flags with their thresholds and lags, on short block benches. It fits the model's parameters and sweeps lock time over 40 start phases in all four quadrants, both directions, 45, 50 and 55% input duty and lock positions at mid-curve, near and across all four boundaries, and counts false locks (runs whose flag rises more than 15 ps from lock). The equations, the benches and the results are in [doc/model.md](doc/model.md). The model's logic is the RTL's, flop for flop, and a table test plays the same class sequences through both. The model also provides the plant that the logic bench closes the RTL around, and the comparison with the transistors' step response that the loop bench prints as model_error_pct.

R, G and L, the one-sign runs that set lock, the return to turbo and loss of lock, are 6, 7 and 30 logic cycles by default. In the CI run of commit c8f59cd the model asks for up to 11, 16 and 35 at tt, 14, 17 and 32 at ff_cold and 42, 43 and 78 at ss_hot, because the pump in the tree leaks 25 to 79% of a step at 200 mV. A larger G slows the worst lock, so the defaults wait for a pump that meets the leak row. With the matched-load pump that does (commit 07c6655, not in the tree) the model asked for 14, 27 and 47 at tt and 15, 16 and 32 at ss_hot, and locked within 387 and 427 ns at 2.4 GHz with them (doc/notes/cp-matched-load-pump-out.md).

## Run time

Core-minutes per bench from `.ci/run` on a clean clone of commit c8f59cd (8 cores, empty HOME), the last whole CI run. It took 44 minutes, with signoff's seven jobs and the unit tests beside them, and ended SIGNOFF OPEN. The loop, model and headroom benches give the CPU time that each of their ngspice runs reports. For the deck benches the figure is ngspice's analysis time summed over their runs, taken while they shared the cores, so it overstates their own cost. The plan's budget is given beside each bench.

| Bench | Runs | Core-minutes | Plan's budget |
|---|---|---|---|
| loop (mixer curve and block benches, then the acquisition of 1550 bus cycles, the step run of 1850 and the mid-curve run of 1000 side by side) | 3 corners | 65.8 (tt), 62.6 (ss_hot), 74.4 (ff_cold); the longest deck is the step run at ff_cold, 27.4 | 230 |
| model, both clock rates (block decks only) | 6 | 16.1 | 30 |
| headroom | 3 | 9.3 | 24 |
| quadrant, with 16 samples at tt | 22 | 84.8 (under contention) | 132 |
| pdcp, with 16 samples at tt | 19 | 22.9 (under contention) | |
| cp with 16 samples at tt, pdrx | 22 | 10.3 (under contention) | |
| bias, dcccp, dcccp_offset, logic, reset | 17 | not measured apart | |

The step run at ff_cold took 27.4 core-minutes, over the 25 allowed to one deck, against 24.3 in the CI run of commit 3096145: the mixer's lead devices add to every deck. The clock-path bench is still outside CI, and the ripple, bist, noise and extracted-mixpair benches are not built, so the whole budget of the plan has not been measured.

## Open items

Everything not yet met or not yet built stands in `signoff/pending`, each with its reason, and `make test` prints that list at the end.
