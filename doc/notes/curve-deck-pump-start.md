# Curve deck with the redrawn pump

With the pump redrawn with PMOS current-source loads (see the pump's redesign note), the loop bench's mixer-curve deck stopped at its first time points at every corner ("timestep too small" at 20 to 34 fs, trouble with node xtop.xcp.lg, the loads' gate line). This was seen in a clean-clone `.ci/run` of commit 095b9d4, which was stopped there.

The curve deck drives vc_p and vc_n from ideal sources at 1.45 V plus or minus half the level, from time zero, while the supplies ramp from zero over 2 ns with `uic`. The earlier pump's loads were tied to vc through resistors and diodes that tolerate that. The new loads are hv PMOS devices whose drains are vc and whose wells sit on vcc, so vc held 1.45 V above a supply at zero forward-biases both drain junctions at once, and the gate line has no valid state.

Scaling both vc sources by the supply ramp, v(vcc_ip) over its final value, so that vc reaches its level with the supply, made the curve deck run through with the redesigned pump (5 ns start at tt, then the whole deck at every corner in the run of commit 0aa962a). The redesigned pump was then taken out of the tree (see the note on the redesign against the leak), and the curve deck drives vc from time zero again, as in every run with the earlier pump. The scaling must come back with any pump whose loads sit on vcc.

The scaling came back with the matched-load pump, whose diode loads and return pair sit on vcc (commit 13c190f), and left the tree with that pump.
