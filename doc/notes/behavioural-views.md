# Behavioural views

Every analog cell has a behavioural view in `beh/NAME.sp`, a plain ngspice subcircuit with the name, port order, levels and senses that the Cell interfaces page gives (sections Ports and Senses). You bring the closed loop up on these views first and then replace one view at a time by its transistor cell, so that a failure always points at one block. The views use no PDK models, so a deck with only behavioural blocks runs without the kit.

## How the views are built

CML stages are normalized B-sources. A tanh of the differential input steers a constant tail current into two load resistors on vcc, through a linear G-source, so each side is high at vcc and low at vcc - 0.3 V. The load resistor and its capacitor set a 10-90% edge of about 30 ps. Latches (qdiv, pdrx) are regenerative analog nodes. While the clock makes a latch transparent, its node follows the input with a 5 to 15 ps time constant, and while it holds, a tanh with a gain of 3.3 feeds the node back to itself. The pump and the duty integrator charge 1 pF on each output side with a B current source. Outputs to the logic are a B-source of vdd times a 0 to 1 level, behind 1 kOhm and 14 fF. tspc16 is the one view with XSPICE state (adc_bridge, d_fdiv and dac_bridge, with every delay set).

Inputs draw no current, except that every `ib` input is loaded by 40 kOhm, which takes 20 uA at 0.8 V. The supply current of each view is constant, so the power of a behavioural deck adds up as in the transistor budget.

| View | Behaviour | Supply |
|---|---|---|
| bias | vbg at 1.2 V behind 1 kOhm, fourteen ideal 20 uA outputs with 10 MOhm in parallel | 0.4 mA plus 20 uA an output, vcc |
| clkamp | two stages, internal node with a 30 ps time constant, threshold shifted by 2.4 times dcc_p - dcc_n, duty sensor averaged over 10 ns and compared at +-0.13 of the swing | 1.3 mA, vcc |
| dcccp | dcc_p - dcc_n slews at 20 mV/ns times (2 duty - 1), rng_hi and rng_lo beyond +-240 mV | 0.2 mA, vcc |
| qdiv | master transparent while ck is low, slave while ck is high, i from the master, q from the slave | 1.6 mA, vcc |
| mixer | w = 1/(1 + exp(-(vc_p - vc_n)/VT)) at the simulation temperature, signed slots filtered by two 150 ps poles, weighted sum limited by tanh | 1.3 mA, vcc |
| xor | tail steered by the product of the two input signs | 0.8 mA, vcc |
| outbuf | as the second stage of clkamp, 2 mA into 150 Ohm loads | 2.4 mA, vcc |
| pdrx | master follows d while ck is low, slave passes it on the rising edge | 1.2 mA, vcc |
| cp | 0.2 mV a 416.7 ps cycle in tracking and 2 mV in turbo, common mode 1.45 V, each side clamped softly at 150 mV, leak time constant 20 us | 0.2 mA, vcc |
| qbd | hi latches where slot X's weight falls to 0.241% (6.03 VT) and releases where it rises past 0.488% (5.32 VT), and the flag follows 7.5 ns after the assert and 4.7 ns after the release; lo mirrored | 0.43 mA, vcc |
| cml2cmos | comparator with a 20 ps time constant, clk_ok from a peak detector of the transitions with a 40 ns leak | 0.3 mA, vcc |
| tspc16 | divide by 16 on rising edges, 200 ps from input to output | 0.8 mA, vdd |

## Using a view

Include `beh/NAME.sp` instead of `build/cells/NAME.spice`. The views read no parameters, apart from qbd's corner figures, which default to tt. The same view therefore works in a signoff deck and in a hand-run deck.

The pump and the duty integrator integrate on their output nodes, so you preset them with `.ic` on vc_p and vc_n (or dcc_p and dcc_n), just as you preset the transistor cells. Without a preset, the operating point puts a pump whose input is static at one end of its range.

Every bias output must be loaded, because an open output has only its 10 MOhm and would rise far above vcc.

## Boundary detector at each corner

qbd switches at the idle slot's weight at which the transistor cell switches. The weight is turned into vc with the behavioural mixer's own law, so that a behavioural deck swaps at the same weight as the cells do. The vc of an edge therefore differs from the cell's (155.9 mV against 171.1 mV for the assert at tt), because the replica's pair does not follow VT exactly. Each flag passes through a node that slews half its swing in one lag, so a flag that has been steady for twice its lag always follows vc after exactly that lag.

The defaults are the tt figures. At ss_hot and ff_cold you pass the corner's figures on the instance (for example `xqbd ... qbd assert_pct=0.242 release_pct=0.466 assert_lag=7.3n release_lag=5.7n`).

| Corner | assert_pct | release_pct | assert_lag | release_lag |
|---|---|---|---|---|
| tt (default) | 0.241 | 0.488 | 7.5n | 4.7n |
| ss_hot | 0.242 | 0.466 | 7.3n | 5.7n |
| ff_cold | 0.244 | 0.499 | 6.3n | 3.9n |

The weights and the assert lags, on a 10 mV/ns ramp, come from the qbd bench on the schematic (see the note on the replica's thresholds at a quarter percent). That bench times the assert alone, so the release lags are those of the model bench at the pump's turbo slew (CI run of commit d0c478b, 2.4 GHz, schematic).

## Differences from the transistor cells

These views set the loop polarity and the rough speeds, but they are not fitted to the transistors. You should expect the following differences when a view is replaced by its cell.

- The mixer delays its output by about 230 ps, mostly in the slot filters. The filters are there because a weighted sum of sharp edges steps from one slot to the other instead of interpolating. With them the phase moves smoothly with w, but the middle of the curve is not exactly linear.
- qdiv and pdrx are analog latches rather than XSPICE flip-flops. An adc_bridge fires at the first accepted time point past its threshold, which adds up to one time step (8 ps at 50 steps a cycle) of jitter on the quadrature and sampling edges. The analog latch has none.
- pdrx samples about 4 ps ahead of the ck crossing.
- The pump common mode is fixed at 1.45 V and does not follow vcc.
- The supply currents are constant and no view responds to its supply other than through its output levels, so a supply-ripple run on these views shows no supply-induced jitter.
- The views have no noise, no mismatch and no process corner, except that qbd takes its corner's edges as parameters. Only the mixer and qbd follow the simulation temperature, through VT.

## Tests

`tests/test_behavioural.py` runs one short deck a view from `tests/cases/behavioural/` and checks one sense with a known answer. The whole file runs in about 5 s.

| View | Check |
|---|---|
| bias | vbg within 50 mV of 1.2 V, 20 uA from the first and last output |
| clkamp | out follows in, duty 50 +- 1% at zero offset, positive offset lowers the duty by more than 3%, duty_hi at 58% and not at 55%, duty_lo at 42% and not at 45% |
| dcccp | slope of +2 and -2 mV/ns +-15% at 55% and 45% duty, rng_hi at 75% and rng_lo at 25% |
| qdiv | i period 833.3 ps, q lagging i by 208 +- 20 ps, q moving less than 100 ps after a rising ck crossing |
| mixer | phase lag rising with vc, 90 +- 9 degrees of the half-rate clock from -250 to +250 mV, 180 +- 9 degrees when nx is set |
| xor | out_p high for unequal inputs and low for equal ones |
| outbuf | out follows in, duty 50 +- 1% at zero offset, positive offset lowers the duty by more than 3% |
| pdrx | data that changes 100 ps after a rising edge is read as its old value |
| cp | +-0.2 and +-2 mV a cycle +-10% for both pol values and both gears, no slope on hold, common mode within 10 mV of 1.45 V, clamp between 250 and 300 mV |
| qbd | every edge within 0.3 mV of its weight point and every lag within 0.2 ns, with the tt defaults and with the ss_hot and ff_cold figures, at 27 C |
| cml2cmos | out at the input sign, clk_ok up within 5 ns and down within 100 ns of the clock stopping |
| tspc16 | output period exactly 16 input periods |

Each test also checks the supply current within 2% and prints the cost of its deck a bus cycle. The tests run at 27 C alone. qbd was also run by hand on a 0.05 mV/ns creep, with the ss_hot figures at 100 C and the ff_cold figures at 0 C. Its edges came at 193.95 and 172.15 mV against the expected 193.63 and 172.48 mV, and at 141.79 and 124.40 mV against 141.54 and 124.64 mV. The difference is the distance that vc creeps during each lag.

## Simulation cost

The cost below is the added transient time of one instance a 2.4 GHz bus cycle. It was measured with 20 instances of the view, driven at 2.4 GHz for 200 cycles with a 8.33 ps step limit (about 81 time points a cycle), against the same deck with no instances. The machine was shared with other runs, so each figure may be off by about 30%.

| View | ms a bus cycle |
|---|---|
| bias | 0.3 |
| clkamp | 0.9 |
| dcccp | 1.6 |
| qdiv | 0.8 |
| mixer | 1.5 |
| xor | 0.4 |
| outbuf | 0.4 |
| pdrx | 0.9 |
| cp | 1.7 |
| qbd | 1.4 |
| cml2cmos | 0.6 |
| tspc16 | 0.4 |

One of each block of the loop (two mixers, two dcccp and two cml2cmos) comes to about 14 ms a bus cycle, before the logic and any copies of pdrx used as load. The B-source expressions set most of this cost. Sharing the decoded clock between the two latches of qdiv cut its cost by about 40%.
