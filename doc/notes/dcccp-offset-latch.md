# dcccp: duty offset and latching loads

The sensing pair was a small hv NMOS pair that the 275 mV clock steered only partly, so its 7 mV threshold mismatch became 4.0% of duty at one sigma (worst 7.4% in 12 samples) with a systematic -0.95%. Its cross-coupled loads were as large as the diode loads, so with mismatch about half of the parts had a negative load conductance and latched.

The pump pair is now an npn13G2 pair driven from the existing followers. The 300 mV clock switches it fully, and its Vbe mismatch is far smaller than the hv NMOS threshold mismatch. The loads are ten diode units and nine cross-coupled units of the same 1.2u/1u device, so the net load conductance is a tenth of the diode conductance at every corner and stays positive with mismatch. The integrator now has a finite gain instead of an undefined one.

The range flags were resistor level shifts into 1.2 V comparators, with a threshold made from a vbg/rppd current in rhigh. With wcs passives at 0 C they never asserted. Each flag now mirrors half the current of one diode load into the 1.2 V domain and compares it with 1 uA from ib. The end of the integrator is where one diode load stops conducting, and the flag asserts when that load carries less than a tenth of its balanced current. No resistor takes part in the threshold.

## Offset with mismatch

First attempt (commit 6048437, loads 1.2u/1u, `signoff sim signoff/cowmix.toml dcccp_offset --corner tt --samples 8`, schematic): the offset read -0.95 to +0.52% of duty over 8 samples, a sigma of 0.50% and -1.57% at mean minus 3 sigma. Five of the eight samples started from about 0.8 V of differential output, because the inputs held at mid level leave the pair in its linear region, where its Vbe mismatch sets a large current difference that the running clock never sees. Their extrapolated settled values are therefore not reliable. The load mismatch was the larger share in the others: 3% of the 40 uA load current is 0.75% of duty at 1.6 uA per % of duty.

Second attempt: loads of 1.2u/2u to halve their current mismatch, 5 k of rppd below each follower to lower the pair bases by 0.1 V, and both integrator nodes started equal in the bench (.ic). At tt (dcccp bench, schematic, before the .ic was added) the common mode fell to 1.373 V and the pump pair's base-collector junction reached 0.50 V forward at the range end, because the longer loads need 165 mV more gate voltage. It was not run further.

Third attempt: loads of 2.4u/2u, the same W/L as the first attempt at four times the area, which halves the current mismatch without moving the common mode, and the 5 k follower resistors kept.
