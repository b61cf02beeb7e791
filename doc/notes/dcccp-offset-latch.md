# dcccp: duty offset and latching loads

The sensing pair was a small hv NMOS pair that the 275 mV clock steered only partly, so its 7 mV threshold mismatch became 4.0% of duty at one sigma (worst 7.4% in 12 samples) with a systematic -0.95%. Its cross-coupled loads were as large as the diode loads, so with mismatch about half of the parts had a negative load conductance and latched.

The pump pair is now an npn13G2 pair driven from the existing followers. The 300 mV clock switches it fully, and its Vbe mismatch is far smaller than the hv NMOS threshold mismatch. The loads are ten diode units and nine cross-coupled units of the same 1.2u/1u device, so the net load conductance is a tenth of the diode conductance at every corner and stays positive with mismatch. The integrator now has a finite gain instead of an undefined one.

The range flags were resistor level shifts into 1.2 V comparators, with a threshold made from a vbg/rppd current in rhigh. With wcs passives at 0 C they never asserted. Each flag now mirrors half the current of one diode load into the 1.2 V domain and compares it with 1 uA from ib. The end of the integrator is where one diode load stops conducting, and the flag asserts when that load carries less than a tenth of its balanced current. No resistor takes part in the threshold.
