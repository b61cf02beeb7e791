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

RESULTS_TABLE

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

Every whole-deck run starts from a 2 ns supply ramp with `uic`, because ngspice finds no DC operating point for the whole deck. The npn13G2 self-heating node is turned off in whole-deck runs, because its thermal network collapsed the time step there. The eight data receivers on ckout are represented by their clock input stages at the receiver's own currents, with 150 fF of wire per side.

## Run time

CORE_MINUTES_TABLE

## Open items

Everything not yet met or not yet built stands in `signoff/pending`, each with its reason, and `make test` prints that list at the end.
