# xor: upper quad at the base-collector limit

The upper quad took a straight from the mixer output, so the on device carried the whole output swing across its base-collector junction. The xor bench, with ideal 300 mV inputs, read 0.339 V at ff_cold, and the headroom bench 0.287 V at ff_cold and 0.266 V at tt with self-heating on.

Each a input now passes a 6.5 um rppd to a tap with a 40 uA sink, and the upper quad hangs on the taps, about 85 mV below a. The shift cannot be as deep as in the latches. The lower pair's collectors are the upper emitters, and at each a crossing they dip by half the swing, so the lower pair's Vbc is about the shift plus 170 mV. With 100 mV of shift the bench read 0.268 V in the lower pair and 0.237 V in the upper quad, and 85 mV balances them at 0.240 and 0.254 V (bench, ff_cold). A drop resistor in the b followers would lower the lower pair further, but with the follower sink's drain on that node it slowed b by 17 ps and moved the duty to 56.9%, so it was left out.

Without a bypass the tap slowed a by 33 ps and the duty fell from 53.1 to 45.9% (bench, ff_cold). A 12 um cap_cmim (about 216 fF) across each shift resistor carries the edges, and the duty is 52.7% at ff_cold and 53.3% at tt (53.7% before). The headroom bench now reads 0.220 V at ff_cold and 0.205 V at ss_hot in the xor.

Note that the sinks draw their 80 uA from the mixer outputs, whose common mode falls by about 25 mV.

The xor bench now loads the cell with outbuf, as the deck does, in place of 20 fF per side. On that bench the duty at tt is 53.4% with the taps and 53.8% with the old cell, and the upper quad reads 0.266 V at ff_cold.

With the new qdiv and xor, the mixpair bench at tt (commit 7819e6b) gives quadrant steps of -0.59 to -0.61 ps and an output duty of 50.7 to 51.6%. The same deck with the old qdiv and xor netlists gives -0.505 to -0.535 ps and 52.6 to 52.9%.
