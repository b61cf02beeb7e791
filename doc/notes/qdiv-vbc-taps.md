# qdiv: latch bases at the base-collector limit

Every pair of the divider (both input pairs and both hold pairs) took its bases straight from a latch output, so the on device carried the whole 240 mV swing across its base-collector junction, plus the kick of the edge. With self-heating on, the headroom bench read 0.301 V at ff_cold in the slave hold pair (0.284 V at tt, 0.266 V at ss_hot), against 0.3 V.

Each output now feeds a 4 um rppd with a 60 uA sink below it, and every latch base hangs on that tap, about 100 mV below its collector. The outputs to the mixers keep their swing and sit 22 mV lower. A 6 um resistor (140 mV) overdid it: the clock pairs, whose collectors are the latch emitters, followed the taps down and read 0.236 V in the qdiv bench at ff_cold. With 4 um the bench reads 0.200 V in the clock pairs and 0.179 V in the latches at ff_cold (0.281 V before), and the headroom bench reads 0.208 V at ff_cold and 0.190 V at ss_hot.

Quadrature error and swing at tt are -0.19 degrees and 237 mV (-0.21 degrees and 239 mV before). The supply current rises by 0.24 mA, to 1.83 mA at tt.
