# Cell interfaces

Every analog block of cowmix is an xschem leaf cell in `cells/`, netlisted by `make cells` into `build/cells/NAME.spice` as a subcircuit of the same name. The two levels above the leaves, `spice/mixpair.sp` and `spice/cowmix.sp`, are hand-written SPICE. This page gives the levels and ports that every cell must keep, so that any cell can be replaced without touching its neighbours.

## Supplies and levels

| Net | Value | Use |
|---|---|---|
| vcc | 2.5 V +-5% | CML path, level shifters, pump, bias |
| vdd | 1.2 V +-5% | logic, TSPC divider, CMOS side of comparators and converters |
| gnd | 0 V | common ground and substrate |

Every npn13G2 has its substrate pin on gnd, every resistor its body on gnd, every NMOS its bulk on gnd and every PMOS its bulk on its own supply. MOS devices on vcc are sg13_hv, and sg13_lv devices sit on vdd alone.

| Signal kind | Levels |
|---|---|
| CML | differential, high at vcc, low at vcc - 0.3 V on each side (600 mV peak to peak differential) |
| control voltage (vc, dcc) | differential, common mode 1.25 to 1.7 V, at least +-250 mV differential range |
| CMOS | 0 and vdd |
| bias current | 20 uA into the cell's `ib` port from the bias cell |

Each cell makes its own tail references from `ib` with a diode-connected device, so a disturbance in one block does not reach the others through a shared bias line. The bias cell sources every `ib` from a PMOS mirror on vcc, set by the bandgap voltage across an rppd resistor. CML loads are rppd too, so the swing does not move with the resistor corner.

Two rules bound the stacks. No npn13G2 may see more than 1.3 V from collector to emitter in any state up to vcc = 2.625 V, and no base-collector junction may be forward-biased by more than 0.3 V. A single-level CML stage is therefore driven at the upper level, straight from the previous CML output, and its tail is an sg13_hv_nmos current source, because an npn tail under a pair whose emitters sit near 1.7 V would see 1.5 V. The lower level of a two-level cell is driven through one emitter follower. At vcc = 2.375 V and 0 C, where Vbe reaches about 0.9 V, every tail keeps at least 0.3 V.

Inputs from the logic are CMOS pairs (`x` and `x_b`), and each receiving cell shifts them up itself, with an sg13_hv_nmos pair and resistor loads on vcc. Outputs to the logic are CMOS on vdd. Level shifts down to vdd use resistors or diodes with sg13_hv_nmos sinks, never a follower from vcc to a low node.

## Ports

Ports are listed in subcircuit order.

| Cell | Ports | Function |
|---|---|---|
| bias | vbg ib0 ib1 ... ib13 vcc gnd | bandgap with start-up, fourteen 20 uA outputs |
| clkamp | in_p in_n dcc_p dcc_n out_p out_n duty_hi duty_lo ib vcc vdd gnd | two-stage CML clock amplifier, offset port at the internal node, duty sensor on the first stage |
| dcccp | ck_p ck_n dcc_p dcc_n rng_hi rng_lo ib vcc vdd gnd | duty integrator with an npn13G2 sensing pair, diode loads with cross-coupled loads at 0.9 of them, and range flags from the load currents |
| qdiv | ck_p ck_n i_p i_n q_p q_n ib vcc gnd | CML master-slave divide-by-2; every latch base is fed from a tap 100 mV below its collector load |
| mixer | x_p x_n y_p y_n nx nx_b ny ny_b vc_p vc_n out_p out_n ib vcc gnd | sign commutators on X and Y, Gilbert weighting core with vc on its lower pair |
| xor | a_p a_n b_p b_n out_p out_n ib vcc gnd | CML Gilbert XOR, a on the upper level through an 85 mV shift that draws 40 uA from each a input |
| outbuf | in_p in_n dcc_p dcc_n out_p out_n ib vcc gnd | CML output buffer with an offset port |
| pdrx | d_p d_n ck_p ck_n q_p q_n ib vcc gnd | sampling CML master-slave receiver, the data receiver's copy; the master regeneration bases are on the master outputs, the slave input bases on taps 65 mV below them with a neutralizing Cbc from the opposite q, and the slave regeneration bases on taps of the slave outputs |
| cp | up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib vcc gnd | differential charge pump with polarity, gear and hold |
| qbd | vc_p vc_n hi lo ib vcc vdd gnd | replica of the mixer control pair, comparators with hysteresis |
| cml2cmos | in_p in_n out clk_ok ib vcc vdd gnd | level shift and 1.2 V comparator, with a clock activity detector |
| tspc16 | in out vdd gnd | four TSPC divide-by-2 stages |

Levels above the leaves:

| Level | Ports | Contents |
|---|---|---|
| mixpair | i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n out_p out_n ib_a ib_b ib_x vcc gnd | two mixers and the XOR |
| cowmix | see `spice/cowmix.sp` | the analog top with both clock inputs |

## Senses

The senses below fix the loop's polarity, so every cell must keep them.

| Cell | Sense |
|---|---|
| clkamp, outbuf | out follows in; a positive dcc_p - dcc_n lowers the output duty (the share of the period with out_p above out_n) |
| clkamp | duty_hi is asserted when the input duty is above 56.5%, duty_lo when it is below 43.5% |
| dcccp | dcc_p - dcc_n rises while the duty of ck is above 50%; rng_hi (rng_lo) is asserted when the diode load on the dcc_p (dcc_n) side carries less than a tenth of its balanced current, which is the end of the integrator's range |
| qdiv | toggles on the rising edge of ck (ck_p - ck_n rising); q lags i by 90 degrees of the half-rate clock |
| mixer | w, the weight of slot Y, is 1/(1 + exp(-(vc_p - vc_n)/VT)); slot X has 1 - w; nx = 1 negates slot X, ny = 1 negates slot Y |
| xor | out_p is high when a and b differ |
| pdrx | q_p goes high when d_p is above d_n at the rising edge of ck, and holds until the next rising edge |
| cp | with pol = 0, up_p above up_n makes vc_p - vc_n rise; pol = 1 reverses it; hold = 1 stops the pump; turbo = 1 raises the slew without moving the common mode |
| qbd | hi is asserted when 1 - w of the mixers' own control pair falls below about 0.24% and released when it rises above 0.47 to 0.50%; lo does the same for w |
| cml2cmos | out is high when in_p is above in_n; clk_ok is high while in toggles and falls within 100 ns of the clock stopping |
| tspc16 | out is in divided by 16 |

## Benches

Each cell has a short bench in `benches/NAME.sp`, a plain ngspice deck that signoff runs at a corner (`signoff sim signoff/cowmix.toml NAME --corner tt`). A bench drives its cell through a real source impedance with real edges, loads it with its next stage, and prints its figures as `name = value`. The models, temperature, seed and the supplies `{vdd}` (the corner's vcc) and `{vdd_logic}` come from signoff, so a deck never sets them.
