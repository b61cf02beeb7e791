# pdrx: transient stops at a clock follower

The pdrx bench stopped with "timestep too small" in the ck_p follower at 4.6 ns, with trap and also with gear. Setting reltol=1e-4 on the .option line lets the run finish, and the figures agree with the earlier runs to 0.01 ps. chgtol=1e-16 also works.
