# bias: bandgap core settles near 1.04 V

The first Brokaw core had its bases on the output node and R1 sized for 1.2 V. At tt it gave 1.24 V with a drift of +0.72 mV/K, so the PTAT term was far too large. The npn13G2 core reaches zero temperature coefficient near 1.04 V, lower than a silicon junction would suggest, and a core forced to 1.2 V cannot be flat.

The fix splits the resistor on the output into RA (8 k) and RB (52 k) and puts the bases on the tap. R1 was trimmed to 7.1 k for a flat core, and the divider lifts it to 1.2 V. Because RA and RB together still carry the reference current, the output current stays vbg over one rppd resistor. At tt, vbg now moves 0.6 mV from 0 to 100 C.
