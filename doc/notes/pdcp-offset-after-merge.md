# pdcp offset moved after the merge

On the bench's own branch (commit 2d1d38f, before the other cells were merged) pdcp gave 0.51, 0.00 and -0.50 ps at tt, ss_hot and ff_cold. In the signoff run of the merged tree (commit d7072c5, schematic) it gave 22.3 ps at tt, 18.7 ps at ss_hot and 0.5 ps at ff_cold, and 2 of the 16 mismatch samples at tt printed no offset (sample 3 printed only tck, tdd, qend, rend and v_edge).

The merge changed two cells that this bench uses: pdrx, whose latch bases now come from taps 65 mV below its loads, and the bias cell, whose start-up now takes 45 to 60 ns instead of 18 to 32 ns from the 2 ns supply ramp. The pdrx bench alone moved by only 2 ps (1.68 to -0.33 ps at tt), so the slower bias start, which overlaps the start of the bench's skew creep, is the first suspect. It has not been checked, and rows offset and offset_mm stand in the pending list.
