# pdcp: definition of the static sampling offset

The pdcp bench runs the detector copy of pdrx, the pump loaded by three control pairs, and a second pdrx as the data receiver, each loaded by its next stage (cp and cml2cmos, cml2cmos alone), with both receivers on the same ckref and ckout nets at 2.4 GHz through 50 ohm and 40 ps edges. ckref runs 0.5 ps longer a period than ckout, so its skew against ckout sweeps from -20 to +20 ps in one run.

The offset is the skew at which the pump's net charge changes sign, less the skew at which the data receiver's decision flips. The pump's balance is read from vc: vc sampled at each ckout edge is lowest at the first decision that pumps up. The figure is resolved to one creep step (0.5 ps), and the pump reacts one cycle late at tt, which adds one step to the figure.

| Run (schematic, commit 2d1d38f) | offset_ps |
|---|---|
| tt | 0.51 |
| ss_hot | 0.00 |
| ff_cold | -0.50 |
| tt, 16 mismatch samples | mean 0.76, sigma 1.75 over 15 samples (-3.5 to 3.0); sample 12 stopped with a time-step collapse in a control-pair load at 42.9 ns |

A nominal run takes 87 s (tt) to 105 s (ff_cold) of transient time. The mismatch samples took 134 to 327 s each while the machine was shared, so the 3 core-minute budget is met by the nominal runs and not shown for the samples.
