# pdcp: definition of the static sampling offset

The pdcp bench runs the detector copy of pdrx, the pump loaded by three control pairs, and a second pdrx as the data receiver, each loaded by its next stage (cp and cml2cmos, cml2cmos alone), with both receivers on the same ckref and ckout nets at 2.4 GHz through 50 ohm and 40 ps edges. ckref runs 0.5 ps longer a period than ckout, so its skew against ckout creeps by 0.5 ps a cycle. The sweep is read from cycle 140 (60 ns), after the bias cell has started, to cycle 198, which covers -15 to +14 ps.

The offset is the skew at which the pump's net charge changes sign, less the skew at which the data receiver's decision flips. The pump's balance is read from vc: vc sampled at each ckout edge is lowest at the first decision that pumps up. The figure is resolved to one creep step (0.5 ps), and the pump reacts one cycle late at tt, which adds one step to the figure.

The figures below were read on the bench's own branch, with the sweep from -20 to +20 ps opened at cycle 40. The figures of the current bench are in the note "pdcp offset after the merge".

| Run (schematic, commit 2d1d38f) | offset_ps |
|---|---|
| tt | 0.51 |
| ss_hot | 0.00 |
| ff_cold | -0.50 |
| tt, 16 mismatch samples | mean 0.76, sigma 1.75 over 15 samples (-3.5 to 3.0); sample 12 stopped with a time-step collapse in a control-pair load at 42.9 ns |

A nominal run of the current bench takes 151 to 161 s of CPU (commit be694a4), and the 16 mismatch samples with the nominal run averaged 157 s each with two runs side by side on the shared machine.
