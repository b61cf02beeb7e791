# bias: core collector follows vcc until the core starts

On a 1 us supply ramp the bandgap core stays off until vcc is near 2 V at tt. Until then Q1 carries no current, so its collector k1 follows the diode MP1 up with vcc while its emitter stays at ground. In the headroom bench's stopped deck (whole deck, tt, commit 069e8b0) k1 reached 1.31 V at 760 ns (vcc 1.90 V) and Q1 1.337 V from collector to emitter, above the 1.3 V rule, before the core snapped on at about vcc 1.95 V. The cell alone on the bias bench's 1 us ramp and loads (hand deck) shows the same with k1 only 0.27 V below vcc: 1.63 V of Vce at 774 ns, with the core on at vcc 1.985 V. After the 2 ns ramp the same state gives 2.15 V (vce_fast_start_v of the bias bench).

The start-up pulls the gate line pg down only as far as its sink MS3 (1u/1u, gate on sd, which follows vcc) allows, and MR stops it once the outputs near a quarter of MS3's current. At low vcc that current is small, so MP3 feeds bg, and through RA and RB the core bases bt, too slowly. bt reached only 0.55 V at vcc 1.9 V.

## Attempts

Hand runs of the cell alone at tt, 1 us ramp, with the bias bench's loads:

| Change | vcc at core on (V) | Q1 Vce max (V) | Q1 Vbc max (V) | vbg after 2 us (V) |
|---|---|---|---|---|
| none | 1.985 | 1.63 | 0.43 | 1.205 |
| MS3 2u/1u | 1.825 | 1.50 | 0.63 | 1.205 |
| MS3 4u/1u | 1.743 | 1.44 | 0.70 | 1.205 |
| hv NMOS follower from sd to bt, 0.5u/5u | 1.943 | 1.59 | 0.42 | 1.205 |
| the same, 2u/1u | 1.735 | 1.38 | 0.54 | 1.205 |
| the same, 8u/1u | 1.686 | 1.35 | 0.59 | 1.205 |
| npn diode from k1 to bt | | 1.40 | 0.00 | 0.697 (new low state) |

A stronger start-up brings the core on earlier, but the collector still reaches 1.35 V or more, and the base, pulled up before the collector can follow, forward-biases Q1 by 0.54 to 0.70 V. The diode from k1 to bt holds k1 near bt, but gives the cell a second operating point at vbg 0.70 V. None of these is in the cell.

## What the cell needs

Q1's collector has to stay below 1.3 V above its emitter while the core carries no current, at a vcc of up to about 2.1 V, without a current path that MSD would read as core current (MSD releases the start-up on half the Q1 current). A core that starts below vcc 1.55 V would do it, because k1 stays 0.27 to 0.7 V below vcc while it is off. The bias rows bias_vbg_* and bias_ib_*, and the latched-state case, are unchanged, because the cell is unchanged.
