# cp: bench started at saturation

The operating point is solved with the pump running, so the first transient started with vc already at its rail and the first tracking slope read zero. The bench now closes a preset switch across vc_p and vc_n for the first six cycles, which sets the difference to zero and leaves the common mode to the cell, and it holds the pump for the first ten cycles. The mixer and qbd cells were tried as the vc load, but the operating point of that deck did not converge, so three npn13G2 pairs with 0.5 mA ideal tails stand in for them.
