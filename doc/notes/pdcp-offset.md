# pdcp: definition of the static sampling offset

The pdcp bench runs the detector copy of pdrx, the pump loaded by three control pairs, and a second pdrx as the data receiver, each loaded by its next stage (cp and cml2cmos, cml2cmos alone), with both receivers on the same ckref and ckout nets at 2.4 GHz through 50 ohm and 40 ps edges. ckref runs 0.5 ps longer a period than ckout, so its skew against ckout sweeps from -20 to +20 ps in one run.

The offset is the skew at which the pump's net charge changes sign, less the skew at which the data receiver's decision flips. The pump's balance is read from vc: vc sampled at each ckout edge is lowest at the first decision that pumps up. The figure is resolved to one creep step (0.5 ps), and the pump reacts one cycle late at tt, which adds one step to the figure.
