# qbd: replica current ratio is not exactly exp(vc/VT)

At 80 uA in an Nx=1 npn13G2, the drop across the emitter and base resistances of the conducting transistor makes the collector current ratio 1.15 to 1.37 times larger than exp(vc/VT) near the thresholds (smallest at ff_cold, largest at ss_hot). The sense resistor was shortened from 399 to about 350 times the reference resistor, which centres the error at tt. Note that the mixer's own control pair runs at a higher current and will deviate more.
