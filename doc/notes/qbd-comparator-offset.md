# qbd: comparator offset against a 60 mV reference

With a unity-gain hv input pair and a mirror-load lv stage followed by an inverter, the systematic offset of the lv stage moved the thresholds by up to 10 mV of vc and in different directions at ss_hot and ff_cold. The hv pair now has 50k loads and wide devices (gain of about 5), and the lv stage drives a PMOS second stage that is twice the load diode, so the stage balances at zero input. The DC thresholds now lie within 3 mV of the ideal points at all three corners.
