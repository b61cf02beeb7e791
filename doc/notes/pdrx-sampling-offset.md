# pdrx: offset moved by the smaller master swing

The 200 mV master swing made the master track d faster, and the sampling instant moved 7.7 ps after the ck crossing (it was 1.7 ps at 280 mV). A faster clock follower (240 uA instead of 160 uA) only brought it to 6.7 ps. A 10 fF cap_cmim from each master output to vcc slows the master back, and the offset is now 1.7 ps at tt, 2.7 ps at ss_hot and ff_cold, and -1.3 ps at ss with 2.375 V and 0 C.
