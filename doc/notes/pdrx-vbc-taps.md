# pdrx: regeneration and slave inputs at the base-collector limit

The master regeneration pair, the slave input pair and the slave regeneration pair took their bases straight from latch outputs. The pdrx bench read 0.283 V in the slave input pair at ff_cold, and the headroom bench 0.297 V at ss_hot and 0.290 V at tt with self-heating on.

Each latch output now feeds a 12 um rppd with a 20 uA sink, bypassed by an 8 um cap_cmim (about 96 fF), and those bases hang on the taps, about 65 mV below their collectors. The master input pair, driven from d, keeps its bases on the input and is now the worst device in the cell: 0.246 V in the pdrx bench and 0.249 V in the headroom bench at ff_cold, 0.251 V at ss_hot.

A first try with 40 uA sinks, 6 um resistors and no bypass moved the sampling offset from 2.65 to -14.3 ps at ff_cold, because the slower feedback kept the master tracking after the clock edge. The bypass caps brought it to -3.35 ps, and 20 uA halves the drop of the master common mode. The master output caps were then cut from 10 to 6 fF (2 um) to centre the offset again. The offset is now -0.33 ps at tt, -0.35 ps at ff_cold and 0.69 ps at ss_hot (1.68, 2.65 and 2.7 ps before), all at the bench's 1 ps step.
