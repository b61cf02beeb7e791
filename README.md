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

Every row of the specification at every corner, from the schematic with estimated wire loads. Figures marked CI come from `.ci/run` on a clean clone of commit a17546f with an empty HOME (8 cores, 92 minutes, pytest 522 passed, SIGNOFF OPEN, spec 37 of 54), which includes the loop, model, headroom and block benches. Model figures are from the phase-domain model fitted to block benches at the same corner. A row that is not met, or not built, stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lock_tt, lock: lock held after the start and the 30-degree step, 2.4 GHz | 1 | 1 (lock 402.5 ns after reset) | 1 (lock 452.8 ns after reset) | 1 (lock 347.7 ns after reset) | CI, loop |
| crossing_tt, crossing: swaps in the acquisition and after the step, the smaller | at least 1 | 1 (1 and 1) | 1 (1 and 1) | 1 (1 and 1) | CI, loop |
| dither: tracking dither, worst of the acquisition past the boundary and the mid-curve run | at most 15 ps | 12.69 ps (boundary 10.96, mid-curve 12.69) | 11.38 ps (boundary 10.25, mid-curve 11.38) | 12.68 ps (boundary 9.40, mid-curve 12.68) | CI, loop |
| model_step: model against transistors on the step | at most 20% | 60.8% | 78.7% | 61.9% | CI, loop |
| power_analog: power of the IP's supplies, 2.4 GHz (stretch 25 mW) | at most 40 mW | 30.3 mW | (26.2 mW) | (35.6 mW) | CI, loop |
| lock_time: lock from any start, worst over the sweep, 1.6 / 2.4 GHz | at most 500 ns | 1400 / 2000 (false lock) | 1460 / 773 | 680 / 2000 (false lock) | bench model by hand on commit 28cdc1f |
| offset: static sampling offset, detector and pump | +-15 ps | 0.00 ps | 0.00 ps | -0.50 ps | CI, pdcp |
| offset_mm: with mismatch, 16 samples, mean +- 3 sigma | +-15 ps | -10.22 to +10.22 ps (sigma 3.41 ps) | | | CI, pdcp |
| duty: output duty after DCC, 45 / 55% input, 1.6 and 2.4 GHz | 48 to 52% | 49.91 to 50.35% | 50.10 to 50.52% | 49.68 to 50.28% | clockpath by hand on commit e3a99d7 (50 ns of settling), not in CI |
| duty_mm: the same with 8 samples | 48 to 52% | no figure: all 32 samples refused by the settling check | | | clean-clone run of commit 0aa962a (20 ns of settling) |
| duty_flag_clear: no DCC-range flag at 45 and 55% | 0 | 0 (four cases) | 0 (four cases) | 0 (four cases) | clockpath by hand on commit e3a99d7, not in CI |
| quad_step: phase step at a quadrant swap, 1.6 / 2.4 GHz | at most 5 ps | 1.39 / 1.09 ps | 0.68 / 1.32 ps | 0.66 / 0.67 ps | quadrant by hand on commit 2cd1b86, not in CI |
| quad_step_mm: the same with 8 samples | at most 5 ps | not run | | | |
| supply_jitter, random_jitter | 12 ps pp, 2 ps rms | not built | | | |
| npn_vce: largest collector-emitter voltage | at most 1.3 V | 1.160 V | 1.145 V | 1.236 V | CI, headroom |
| npn_vbc: largest forward base-collector voltage | at most 0.3 V | 0.283 V | 0.271 V | 0.293 V | CI, headroom |
| bist_good, bist_dcc_flag | 1 | bist bench not built | | | |
| logic_bench: failures of the logic bench (18 cases) | 0 | 0 | | | CI, RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | | | CI, RTL |
| slack_setup, slack_hold, route_violations, logic power and area | | flow not built | | | |
| cp_leak: pump leak over +-250 mV, share of a tracking step | at most 10% | 44.2% | no figure | 32.4% | CI |
| cp_leak_mm: the same with 16 samples, mean + 3 sigma | at most 10% | 73.9% | | | CI |
| dcccp_offset: the DCC integrator's own duty offset | +-0.67% | -0.055% | +0.056% | -0.004% | CI |
| dcccp_offset_mm: the same with 8 samples, mean +- 3 sigma | +-0.67% | 1.66% | | | CI |
| bias_vbg_*, bias_ib_*: vbg and output current after every ramp and forced start | 1.15 to 1.25 V, 16 to 24 uA | 1.2048 V, 20.58 uA | 1.2145 V, 18.71 uA | 1.1996 V, 22.82 uA | CI |
| dcccp range flags: assert at the end, clear inside, beyond +-250 mV | | met | met | met | CI |

Power is a row at tt alone. The loop's boundary run is now two decks, an acquisition that ends 512 bus cycles into tracking at every corner and a step run that starts in lock ([doc/notes/loop-split-runs.md](doc/notes/loop-split-runs.md)). A redesigned pump with current-source loads and a base-current return met cp_leak on its own bench and locked the loop at every corner, but in the headroom deck's long hold its common mode stayed high and forward-biased the control pairs by up to 0.77 V, so the earlier pump is back in the tree and cp_leak stands in the pending list ([doc/notes/cp-leak-redesign.md](doc/notes/cp-leak-redesign.md)). The model misses model_step because its block-bench mixer curve differs from the whole path's at the quadrant's end, the transistor pump restarts later after a swap, and the transistors dither more ([doc/notes/model-step-error.md](doc/notes/model-step-error.md)). lock_time is missed at lock positions on a quadrant boundary and with 45 and 55% inputs ([doc/notes/model-lock-time.md](doc/notes/model-lock-time.md)). The clock-path bench's nominal cases meet duty and duty_flag_clear by hand, and its mismatch samples are refused by its settling check ([doc/notes/clockpath-in-signoff.md](doc/notes/clockpath-in-signoff.md)). It is out of CI for its run time, so all three rows stand in the pending list. The lock transient plot in [doc/lock_tt.png](doc/lock_tt.png) is from the first landing's run and has not been made again.

Block figures, from the schematic. Figures marked CI come from the signoff run of commit d7072c5 (`signoff run signoff/cowmix.toml`, tt unless stated). The others come from single-bench runs (`signoff sim`) on the commit named.

| Cell | Figure | Value | Run |
|---|---|---|---|
| bias | vbg and output current at tt, ss_hot, ff_cold, the same after 2 ns to 1 ms ramps and from both forced states | 1.2048 / 1.2145 / 1.1996 V, 20.58 / 18.71 / 22.82 uA | CI |
| bias | supply current | 0.079 mA | CI |
| clkamp | duty-sensor thresholds at 2.4 GHz, tt (8 samples: mean, sigma) | 56.49 / 43.52% (56.49 +- 0.33, 43.45 +- 0.38%) | bench clkamp, commit 46411a6 |
| dcccp | slew, common mode, range flags at tt | 3.99 mV/ns, 1.50 V, +-424 mV | CI |
| dcccp | own duty offset, tt (8 samples: mean + 3 sigma) | -0.055% (1.66%) | CI |
| qdiv | quadrature error at 2.4 GHz, swing | -0.19 degrees, 237 mV | bench qdiv, commit 35b37e5 |
| mixpair | phase step at each quadrant boundary (static selects) | 0.59 to 0.61 ps | bench mixpair, commit 35b37e5 |
| xor | output duty at quadrature inputs, loaded by outbuf | 53.4% | bench xor, commit 7819e6b |
| outbuf | rise and fall time, swing, edge shift over the dcc port | 54.3 ps, 272 mV, +49 / -47 ps | bench outbuf, commit 1bedd61 |
| pdrx | static sampling offset (single copy, no mismatch) | -0.33 ps | bench pdrx, commit 35b37e5 |
| cp | leak over +-250 mV as a share of a tracking step, tt / ff_cold | 44.2 / 32.4% | CI |
| cp | turbo step (vc per bus cycle at 2.4 GHz), common mode in tracking and turbo | 2.29 mV, 1.495 / 1.485 V | CI |
| qbd | hi assert and release (as weight of slot X on a mixer's control pair) | 189.1 mV (0.123%), 170.1 mV (0.251%) | bench qbd, commit a55fc75 |
| qbd | assert lag at 5 mV/ns | 10.4 ns | bench qbd, commit a55fc75 |
| clock path | output duty after both DCC loops, 45 and 55% input, tt, 1.6 and 2.4 GHz | 49.91 to 50.35% | bench clockpath, commit e3a99d7 |
| quadrant | largest phase step over 12 swaps at the replica's own points, tt, 1.6 / 2.4 GHz | 1.39 / 1.09 ps | bench quadrant, commit 2cd1b86 |

## Getting started

You need the tools of this machine kind on PATH (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`. signoff is a tool the project needs and does not contain: it runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The Python packages (NumPy, SciPy, Matplotlib, pytest and cocotb) are installed by the build from `requirements.txt`.

On a fresh machine, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python packages, netlists the cells, compiles the logic, and runs the closed loop on transistors at 2.4 GHz through `signoff sim` (add `FCLK=1.6` for the low end of the clock range) |
| `make test` | the same build, then the unit tests (pytest) beside `signoff run signoff/cowmix.toml` on every corner, the test log and the pending list; it fails when a test fails and otherwise exits with signoff's status |

`.ci/run` calls `make test`. Other targets:

| Command | What it does |
|---|---|
| `make model CORNER=tt` | measures the blocks, fits the phase-domain model and sweeps lock time at 1.6 and 2.4 GHz (see [doc/model.md](doc/model.md)) |
| `make clockpath CORNER=tt` | the clock path with both duty loops at 45 and 55% input and both clock rates (`SAMPLES=8` adds the mismatch samples) |
| `make quadrant CORNER=tt` | the quadrant bench at both clock rates (see [doc/quadrant.md](doc/quadrant.md)) |

The quadrant bench takes 10.7 to 16.3 core-minutes a case, so it is left out of the signoff configuration and lives in `benches/long.toml`. Its rows stand in `signoff/pending` with the figures of the runs made by hand. The clock-path bench, at 7.5 to 8.7 minutes a case with 50 ns of settling and 44 cases with its mismatch samples, lives there too (`make clockpath`), because in the signoff configuration it pushed `.ci/run` past two hours.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written levels above the leaves: `mixpair.sp` (two mixers and the XOR) and `cowmix.sp` (the analog top) |
| `benches/` | one ngspice bench for each cell, the pdcp, dcccp_offset and quadrant benches, and the configurations of the long benches and the crossing corners |
| `rtl/` | the loop logic in SystemVerilog (lock and gear, phase FSM, register block, DCC monitor, self-test), run inside ngspice through d_cosim on Icarus |
| `cowmix/` | the Python package: ngspice runner and waveform measures, block measurements, the fit and the phase-domain model, the loop, headroom, clock-path, logic and reset benches, and the entry points that signoff calls |
| `beh/` | behavioural views of every cell, used by the behavioural loop test |
| `tests/` | unit tests; inputs the project writes are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | cell interfaces, the model, the quadrant bench, the design review and the design notes |

The cell ports, levels and senses are in [doc/cells.md](doc/cells.md), the logic and its registers in [doc/notes/rtl-logic.md](doc/notes/rtl-logic.md), the faults found in the plan and what covers them in [doc/design_review.rst](doc/design_review.rst), and every design failure met so far, with its cause and fix, in `doc/notes/`.

## The loop bench

The loop bench (`python3 -m cowmix.entry loop`, bench `loop` in the configuration) runs the whole deck on transistors with the logic in d_cosim, at 2.4 GHz unless `fclk_ghz` is set. It first measures the output delay against vc in quadrants 0 and 1 with the pump held, on the same deck. From that curve it places the reference clock ckref so that lock lies 15 degrees past the quadrant 0/1 boundary. It then runs three decks side by side.

| Run | Start | Length |
|---|---|---|
| acquisition | vc 60 degrees before lock, on the quadrant 0 side of the boundary, from reset | 1550 bus cycles |
| step | vc at lock in quadrant 1, with lock set and the tracking gear; ckref steps back 30 degrees at bus cycle 700, so the loop turns back across the same boundary | 1850 bus cycles |
| mid-curve | vc at lock at the steepest point of quadrant 0, from reset | 1000 bus cycles |

The acquisition's last 512 bus cycles lie in tracking at every corner, because the latest turbo exit seen there is bus cycle 983 (ss_hot). The step run's logic is the same RTL in a wrapper (`benches/cosim_locked.sv`) that loads quadrant 1 at the reset release, and lock and the tracking gear at the run release after clk_ok ([doc/notes/loop-split-runs.md](doc/notes/loop-split-runs.md)).

| Figure | Meaning |
|---|---|
| locked | 1 when the acquisition's lock flag rose and stayed set to its end, and the step run's flag stayed set through the step to its end, where the output edge was in tracking within 15 ps peak to peak and within 15 ps of ckref |
| crossings | the smaller of the quadrant swaps (sel_i and sel_q toggles) made in the acquisition and made in the step run after its step |
| dither_pp_ps | the worse of the acquisition's last 512 bus cycles and the mid-curve run's last 512, each printed only when the gear is in tracking throughout |
| power_mw | power of the IP's own supplies over the step run's last 128 bus cycles (the receiver loads have their own supply) |
| lock_ns | from the release of reset to the rise of the lock flag, in the acquisition |
| model_error_pct | the largest gap between the step run's output skew and the model's, one value a bus cycle from the step to the end, in percent of the step; the model is fitted on the block benches at the same corner while the decks run, and started from the run's state over the logic cycle before the step |

Every whole-deck run starts from a 2 ns supply ramp with `uic`, because ngspice finds no DC operating point for the whole deck. npn13G2 self-heating is on. The time step is capped at a fiftieth of the bus period and at 6 ps, because a CML latch deciding from balance makes the trapezoidal rule's Jacobian singular at a step of about 9 ps. The KLU solver is used, the clocks come from sources that set no breakpoints, and each run keeps only the vectors it reads (under 100 MB). The eight data receivers on ckout are represented by their clock input stages at the receiver's own currents, with 150 fF of wire per side.

## The phase-domain model

`make model` measures the mixer curve, the pump, the detector and the boundary flags on short block benches, fits the model's parameters and sweeps lock time over 40 start phases, both directions, 45, 50 and 55% input duty and lock positions at mid-curve, near and across both boundaries. The equations, the benches and the results are in [doc/model.md](doc/model.md). The model also provides the plant that the logic bench closes the RTL around, and the comparison with the transistors' step response that the loop bench prints as model_error_pct.

R, G and L, the one-sign runs that set lock, the return to turbo and loss of lock, are 6, 7 and 30 logic cycles by default. With the pump deck that reads the pump after it settles, the model asks for at most 2, 3 and 15 at ff_cold and at tt at 1.6 GHz, but for G = 19 and L = 39 at tt at 2.4 GHz and up to 35, 119 and 165 at ss_hot (bench model by hand on commit 28cdc1f), because the pump in the tree leaks 25 to 79% of a step at 200 mV. Such values would slow the step response past the loop bench's run, so the defaults wait for the leak to be removed. A redesigned pump, which is not in the tree, brought the asks to at most 2, 3 and 20 at every corner.

## Run time

Core-minutes per bench from `.ci/run` on a clean clone of commit a17546f (8 cores, empty HOME), the last whole CI run. It took 92 minutes and ended SIGNOFF OPEN. The loop bench gives the CPU time that each of its ngspice runs reports. The other benches ran at nice 10 beside the loop decks (command benches) or at the same priority (deck benches), so their figures are wall time summed over their runs and overstate their core-minutes.

| Bench | tt | ss_hot | ff_cold | Core-minutes |
|---|---|---|---|---|
| loop (mixer curve and block benches, then the acquisition of 1550 bus cycles, the step run of 1850 and the mid-curve run of 1000 side by side) | 17 + 49 + 58 + 32 | 15 + 47 + 55 + 30 | 18 + 55 + 66 + 37 | 478 |
| model, both clock rates (wall) | | | | 74 |
| pdcp with 16 samples at tt (wall) | | | | 62 |
| headroom (wall) | | | | 23 |
| dcccp, dcccp_offset with 8 samples at tt (wall) | | | | 32 |
| cp with 16 samples at tt, bias (wall) | | | | 23 |
| logic, reset | | | | under 1 |

The step run at ff_cold is the longest path: it ended 89 minutes after signoff began, after its mixer curve and 66 core-minutes of its own, because it shared the eight cores with eight other loop decks and the deck benches for its first 45 minutes. The other benches ended 3 minutes after it. The run is over the 75 minutes that CI allows on 8 cores, and a transistor loop run takes 147 to 175 core-minutes a corner against 25. Both limits stand in the pending list, with the attempts in [doc/notes/deck-run-time.md](doc/notes/deck-run-time.md). The clock-path and quadrant benches are out of CI for their run time.

## Open items

Everything not yet met or not yet built stands in `signoff/pending`, each with its reason, and `make test` prints that list at the end.
