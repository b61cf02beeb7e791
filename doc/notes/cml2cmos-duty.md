# cml2cmos: duty error from the mirror-load comparator

The mirror-load comparator pulls its output up through the mirror and down through the input device, so the rising edge arrives about 35 ps earlier than the falling edge, and the first version gave 54.1% duty at tt. The first inverter after the comparator was skewed (PMOS 3 um, NMOS 0.7 um) to raise its threshold, which brought the duty to 48.8% at tt and kept it between 47.8% and 50.8% at ss_hot and ff_cold.
