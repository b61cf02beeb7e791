# Headroom with self-heating on

The headroom bench (`signoff sim signoff/cowmix.toml headroom --corner CORNER`) now judges all 162 npn13G2 of the deck, the 114 of the IP and the 48 of the receiver loads on ckout, with the thermal node on. The runs below are on the schematic with estimated wire loads. The old cells ran on commit 5cd0759 with qdiv, xor and pdrx as they were before the taps (at ff_cold the same deck, written on commit 2620dad, was run by hand with reltol=1e-4). The new cells ran on commit 35b37e5.

| Corner | Vbc, old cells | Vbc, new cells | Vce, old cells | Vce, new cells |
|---|---|---|---|---|
| tt | 0.2939 V, clkamp Q6 | 0.2942 V, clkamp Q6 | 1.2067 V, mixer B Q2 | 1.1687 V, mixer A Q8 |
| ss_hot | 0.2966 V, pdrx Q12 | 0.2750 V, clkamp Q6 | 1.2435 V, mixer B Q2 | 1.2078 V, mixer B Q2 |
| ff_cold | 0.3009 V, qdiv Q13 | 0.2988 V, clkamp Q6 | 1.2420 V, bias Q1 | 1.2420 V, bias Q1 |

The margins to the 0.3 V and 1.3 V rules with the new cells are 5.8, 25.0 and 1.2 mV in Vbc, and 131, 92 and 58 mV in Vce (tt, ss_hot, ff_cold).

The largest Vbc in each changed cell:

| Cell | tt, old | tt, new | ss_hot, old | ss_hot, new | ff_cold, old | ff_cold, new |
|---|---|---|---|---|---|---|
| qdiv | 0.284 V | 0.192 V | 0.266 V | 0.190 V | 0.301 V | 0.208 V |
| xor | 0.266 V | 0.210 V | 0.224 V | 0.205 V | 0.287 V | 0.220 V |
| pdrx | 0.290 V | 0.251 V | 0.297 V | 0.251 V | 0.289 V | 0.249 V |

With the new cells the clock amplifier sets the figure at every corner, in Q5 and Q6, whose bases take ckin straight from the input. At ff_cold it stands 1.2 mV inside the rule, less than the bias mirror's 3-sigma spread of the swing. The output buffer follows at 0.279 V in Q4, whose base takes the full swing of the stage before it.
