# Mixer phase jumped between slots

The first mixer summed the hard-switched currents of the X and Y pairs into 750 ohm loads with only device and wire capacitance on the output. The output edges were about 40 ps long, so the sum of the two slots was a staircase and its crossing stayed on one slot's edge. At tt the phase read 7, 7, 7, 18 and 97 degrees from -300 to +100 mV of vc, which is monotonic but carries nearly the whole quadrant in one step.

A cap_cmim of 11 um by 11 um from each output to vcc fixed it. The output time constant is now about 150 ps by estimate from the capacitor and the load, close to the 208 ps between the slots at 1.2 GHz, and the curve runs smoothly from 44 to 134 degrees. The load resistor still sets the asymptotic swing at 300 mV, so the upper pairs keep their base-collector bias within 0.3 V, and the output amplitude falls to about 205 mV.

The capacitor also sets the error of a sign swap. You must expect about 2 w tau of phase step when a slot of weight w changes sign. The mixer bench measures 1.44 ps at 0.5% weight at tt, and the estimate gives half that at 0.25%. A smaller capacitor lowers the swap error but brings back the staircase.
