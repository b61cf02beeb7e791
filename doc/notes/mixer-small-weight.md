# Sign toggle measured at the wrong weight

The mixer bench first put slot X at 0.5% weight with a fixed 137 mV on vc, which is 5.3 VT at 27 C only. At ss_hot the same voltage leaves 1.4% on the slot, and the toggle read 5.65 ps instead of 1.47 ps.

The bench now adds the offset through a behavioural source that computes 5.3 kT/q from the corner's temperature. If you test a weight at more than one corner, scale the control voltage with temperature in the same way.
