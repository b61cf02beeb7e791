# cp: bench started at saturation, then before the pump had settled

The operating point was solved with the pump running, so the first transient started with vc already at its rail and the first tracking slope read zero. The bench therefore starts from a 2 ns supply ramp with `uic`, closes a preset switch across vc_p and vc_n for six cycles, which sets the difference to zero and leaves the common mode to the cell, and holds the pump for the first segments. The mixer and qbd cells were tried as the vc load, but the operating point of that deck did not converge, so three npn13G2 pairs with mirrored 400 uA tails stand in for them.

The pump with the base-current return needs about 300 ns after the ramp before its leak is steady. Its sampler base node is charged by the sampler's base current alone (0.3 to 1.4 uA), and the bias cell's output takes 40 to 80 ns to charge the pump's mirror gates. The bench now holds the pump for 700 bus cycles (292 ns at 2.4 GHz) before the schedule starts, every segment is shifted by that time, and the bias current is checked over the last 4 ns of it. Before this change the check read 9.05 uA at ss_hot at 20 ns, while the bias cell was still starting, so the bench printed no leak figure there.
