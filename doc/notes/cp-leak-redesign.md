# cp: redesign for the leak, not finished

A pump with the leak removed at its cause was drawn up and simulated in scratch decks, and is not in cells/cp.sch. It had these parts:

| Part | Purpose |
|---|---|
| PMOS current-source loads (6 uA) with common-mode feedback | no restoring conductance, small load current to mismatch |
| turbo sinks (2 x 52 uA) dumped to vcc in tracking, matched PMOS turbo sources switched into vc in turbo | no standing turbo current in tracking, common mode kept by feed-forward |
| sampler npn at one mixer tail (400 uA) whose base current, times three, feeds a small npn pair on vc; its collectors return the base current into vc_p and vc_n through PMOS mirrors | base current of the control pairs returned at every corner |
| limit pair with its 0.22 V shift in the source leg instead of a 6 uA sink on vc | no standing current drawn from vc |

Attempts and figures, all at ss_hot with the bench's loads:

1. Static sweep of the forced vc difference in hold: the leak is 0.25 uA at 50 mV and 0.12 uA at 250 mV, 3 to 7% of the 3.7 uA pump current (the cell of commit 6b193a1 gives 70 to 78% in the transient bench). The residue comes from the returned base current, whose replica pair runs at a few uA and follows a steeper tanh than the 400 uA control pairs.
2. Transient bench, first version: tracking step 0.180 mV a bus cycle, symmetric within 1% in both polarities, turbo 1.97 and -2.32 mV a bus cycle, common mode 1.54 V in tracking and 1.55 V in turbo. The leak read 30% at 0 mV, because the common-mode loop had too little gain and range (a PMOS error pair in strong inversion and a sink range of 4 uA), so the common mode drifted for hundreds of ns after each turbo segment. Weak-inversion error pairs and a wider range brought the common-mode error to 40 mV.
3. The turbo selectors shared the pump node through a second level. With its off level 0.45 V below the on level, it stole 1 to 2 uA of tracking current, and with a 0.85 V swing and a supply ramp with uic, the cell settled in a state with vc near 0.5 V that only turbo left. The operating point of the bench with this cell also failed to converge without node sets.

The next step is to drive the gb steering with a decode that has no path from the pump node to the turbo sinks in tracking (separate sink switching per gear), to give the common-mode loop a symmetric range of at least 10 uA, and then to rerun the bench at the three corners and with 16 mismatch samples before the cell replaces the present one.
