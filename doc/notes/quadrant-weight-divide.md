# quadrant: the weight measure divided by zero at ss_hot

At ss_hot both clock rates ran the whole swap sequence and then failed in the control block with "argument out of range for divide" in `100 * ix / (ix + iy)`, so the table was never written and no figure came out. The deck took the weight of mixer A's slot X at every time point. At time zero the supplies are at 0 V, and at ss_hot both slot collector currents are exactly zero there (at ff_cold they are about 1e-31 A, which is why the same deck ran). Only the first point of the table was zero. In a later run at ss_hot and 2.4 GHz the sum never fell below 9.5 uA after the reset.

The deck now writes the two currents, and `cowmix.quadrant` averages each over the 4 bus periods before a swap and takes the share from the two averages. The ratio is formed only inside those windows, where the clock runs and the tail is biased. If the two averages sum to less than 1 uA, or a sample is not a number, the run fails with the swap's time in the message, so a dead tail cannot pass as a weight.
