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

The closed loop runs on transistors (schematic, with estimated wire loads) with the logic in d_cosim, from the signoff run of commit 195f6a7 (bench `loop`, 2.4 GHz, 50% input duty).

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_tt, lock: lock held after the start and the 30-degree step | 1 | 1 | 0 (lock 897 ns after reset, after the step) | 1 |
| crossing_tt, crossing: quadrant swaps in the run | at least 1 | 2 | 2 | 2 |
| dither: tracking dither, peak to peak | at most 15 ps | 1.67 ps | 2.05 ps | 1.57 ps |
| power_analog: power of the IP's supplies | at most 40 mW (stretch 25) | 28.3 mW | 24.4 mW | 33.3 mW |
| npn_vce: largest collector-emitter voltage (bench `headroom`) | at most 1.3 V | 1.211 V | 1.245 V | 1.239 V |
| npn_vbc: largest forward base-collector voltage (bench `headroom`) | at most 0.3 V | 0.293 V | 0.297 V | 0.301 V |
| lock time from the release of reset (not a row) | | 407 ns | 897 ns | 354 ns |

Power is a row at tt alone. The dither is measured 15 degrees from a quadrant boundary, where the mixer curve is flatter than at mid-curve. The lock at ss_hot and the base-collector voltage at ff_cold are not met and stand in `signoff/pending`. The lock transient at tt is in [doc/lock_tt.png](doc/lock_tt.png), made by `python3 -m cowmix.plots` from the run's table.

![Lock transient at tt](doc/lock_tt.png)

Block figures at tt, from the schematic, each from its own bench (`signoff sim signoff/cowmix.toml BENCH --corner tt` on commit 195f6a7). The benches feed each cell through 50 ohm with 40 ps edges and load it with its next stage or an estimate of it.

| Cell | Figure | Value |
|---|---|---|
| bias | vbg, output current into a diode load, start from a 2 ns supply ramp | 1.203 V, 20.6 uA, 26 ns |
| clkamp | output duty at a 50% input, high-time change over dcc +-250 mV | 50.01%, +-44.9 ps |
| clkamp | duty sensor flags at 42 / 45 / 55 / 58% input (lo, lo, hi, hi) | 1, 0, 0, 1 |
| dcccp | slew of dcc at a 55% input, common mode | 4.0 mV/ns, 1.45 V |
| qdiv | quadrature error at 2.4 GHz, swing | -0.21 degrees, 239 mV |
| mixer | phase span over vc +-250 mV (half rate) | 90.3 degrees |
| mixpair | phase step at each of the four quadrant boundaries (static selects) | 0.51 to 0.54 ps |
| xor | output duty at quadrature inputs | 53.7% |
| outbuf | rise and fall time into the receiver load, swing | 54.6 ps, 265 mV |
| pdrx | static sampling offset (single copy, no mismatch) | 1.68 ps |
| cp | tracking step, turbo step (vc per bus cycle at 2.4 GHz), vc limit | 0.20 to 0.23 mV, 2.31 mV, +-300 mV |
| cp | common mode in tracking, turbo and hold | 1.50, 1.50, 1.47 V |
| qbd | hi assert and release (as weight of slot X) | 158.7 mV (0.216%), 138.5 mV (0.470%) |
| qbd | assert lag at turbo slew | 25 ns |
| cml2cmos | duty at 1.2 GHz, clk_ok fall after the clock stops, rise after it returns | 48.8%, 46 ns, 9 ns |
| tspc16 | division ratio, duty, supply current | 16, 49.6%, 0.033 mA |


## Getting started

You need the tools of this machine kind on PATH (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`. signoff is a tool the project needs and does not contain: it runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python packages, netlists the cells, compiles the logic, and runs the closed loop on transistors at 2.4 GHz through `signoff sim` |
| `make test` | the same build, then the unit tests (pytest), `signoff run signoff/cowmix.toml` on every corner, and the pending list |

`.ci/run` calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written levels above the leaves: `mixpair.sp` (two mixers and the XOR) and `cowmix.sp` (the analog top) |
| `benches/` | one ngspice bench for each cell, run by signoff at every corner |
| `rtl/` | the loop logic in SystemVerilog, run inside ngspice through d_cosim on Icarus |
| `cowmix/` | the Python package: ngspice runner and waveform measures, the mixer-curve and whole-deck benches, and the entry points that signoff calls |
| `beh/` | behavioural views of every cell, used by the behavioural loop test |
| `tests/` | unit tests; inputs the project writes are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | cell interfaces, the design review and the design notes |

The cell ports, levels and senses are in [doc/cells.md](doc/cells.md), the faults found in the plan and what covers them in [doc/design_review.rst](doc/design_review.rst), and every design failure met so far, with its cause and fix, in `doc/notes/`.

## The loop bench

The loop bench (`python3 -m cowmix.entry loop`, bench `loop` in the configuration) runs the whole deck on transistors with the logic in d_cosim, at 2.4 GHz. It first measures the output delay against vc in quadrants 0 and 1 with the pump held, on the same deck. From that curve it places the reference clock ckref so that lock lies 15 degrees past the quadrant 0/1 boundary, and it presets vc 60 degrees before lock on the other side of that boundary. The loop then locks, crossing the boundary in turbo. At bus cycle 1250 (521 ns) ckref steps back 30 degrees, so the loop turns back across the same boundary, and the run ends at bus cycle 2300 (958 ns).

| Figure | Meaning |
|---|---|
| locked | 1 when the lock flag rose before the step, stayed set to the end, and the output edge ended in tracking within 15 ps peak to peak and within 15 ps of ckref |
| crossings | quadrant swaps seen (sel_i and sel_q toggles) |
| dither_pp_ps | peak-to-peak skew of the output edge against ckref over the last 128 bus cycles, printed only when the gear is in tracking there |
| power_mw | power of the IP's own supplies over the last 128 bus cycles (the receiver loads have their own supply) |
| lock_ns | from the release of reset to the rise of the lock flag |

Every whole-deck run starts from a 2 ns supply ramp with `uic`, because ngspice finds no DC operating point for the whole deck. The npn13G2 self-heating node is turned off in whole-deck runs. It was turned off while time-step collapses were chased that turned out to come from the bias cell's start-up, and no whole-deck run with self-heating on has been made since. The eight data receivers on ckout are represented by their clock input stages at the receiver's own currents, with 150 fF of wire per side.

## Run time

Core-minutes per bench in the signoff run of commit 195f6a7 on an 8-core machine (58 minutes of wall time for `.ci/run`, from a clean clone):

| Bench | tt | ss_hot | ff_cold | Core-minutes |
|---|---|---|---|---|
| loop (mixer curve, then 2300 bus cycles) | 47.4 | 46.2 | 54.6 | 148 |
| headroom | 4.2 | 4.0 | 4.8 | 13 |
| unit tests (pytest, with the behavioural loop) | | | | 3.4 |
| build, faults | | | | about 1 |
| whole run | | | | about 166 |

The whole run stays within the 200 core-minutes of the budget, but one whole-deck loop run takes 46 to 55 minutes of one core against the budget of 8 minutes, because the deck has about 310 MOS devices and 110 npn13G2 evaluated at some 75 time points a bus cycle. On a machine with two cores the three loop runs alone take close to two hours. The block benches are not run by `signoff run`, because no row uses them.

## Open items

Everything not yet met or not yet built stands in `signoff/pending`, each with its reason, and `make test` prints that list at the end.
