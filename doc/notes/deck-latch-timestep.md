# Time-step collapse while a latch decides from balance

The loop bench stopped with "timestep too small" at 1.6 GHz (tt, 385.78 ns, trouble with node ckref_p) and with lock placed at mid-curve at 2.4 GHz (tt, 603 ns, in a receiver-load transistor). With npn13G2 self-heating turned back on, the mixer-curve deck stopped in the same way at 1.6 GHz (50.18 ns) and at 2.4 GHz (86.2 ns), each time after the log reported a singular KLU matrix and "The temperature limiting function received NaN".

The 1.6 GHz case was run again on commit 6b193a1 (schematic, tt, same deck) and stopped at 385.78 ns. At that time the loop was in lock (output 2 to 8 ps ahead of ckref) and the edges of ckref and ckout coincided, so the pdrx master latch was deciding from near balance. The self-heating cases stopped while the quadrature divider made its first decisions from balance (see the note on the divider's start).

A CML latch deciding from balance is a node pair with a negative conductance G, and its decision grows with the time constant tau = C/G, about 4.5 ps for the qdiv and pdrx latches at tt. The trapezoidal rule turns that mode into a factor (1 + h/2tau)/(1 - h/2tau) a step, so the Jacobian is singular at a step of exactly 2 tau (about 9 ps) and the mode flips sign at every step above it. The bench capped the step at a fiftieth of the bus period, 8.3 ps at 2.4 GHz and 12.5 ps at 1.6 GHz, which lets the step pass 2 tau at 1.6 GHz and come within 10% of it at 2.4 GHz. Near that step a Newton update is huge. Without self-heating it sometimes ends in a node that never converges, and with self-heating it drives an npn13G2 thermal node below absolute zero, after which the solution holds NaN and every retry fails. The gear method has the same singularity (at 1.5 tau) and stopped at 49.53 ns on the 1.6 GHz curve deck.

The whole-deck benches now cap the step at 6 ps as well as at a fiftieth of the period (`MAX_STEP` in `cowmix/netlist.py`). Both curve decks that had stopped then ran through (1.6 GHz to 55 ns, 2.4 GHz to 90 ns, self-heating on). The clocks also come from behavioural sources, which set no breakpoints, so the step no longer sweeps from 1 ps back up to the cap four times a cycle on each clock (see the run-time note). The cap costs about 20% more run time at 2.4 GHz and 45% at 1.6 GHz on those decks.

With the cap, the bench's own run locked at mid-curve (commit f28481b, schematic, tt, 2.4 GHz, self-heating on, vc preset to -25 mV) ran to its end at 920 bus cycles (383 ns). It released the pump at 110.8 ns, left turbo at 164.2 ns and flagged lock at 230.8 ns, and over its last 512 bus cycles it dithered 3.93 ps peak to peak about a skew of -3.3 ps. That run is shorter than the 603 ns at which the earlier mid-curve run had stopped, so it shows the deck running in mid-curve lock, not that exact case again.
