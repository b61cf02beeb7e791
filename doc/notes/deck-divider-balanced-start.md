# Quadrature divider starts from exact balance

Every whole-deck run starts from zero with `uic`, and the deck is exactly symmetric, so the qdiv latches start with no differential signal at all. In the mixer-curve deck at 2.4 GHz and tt (commit 3bd19ed, schematic, self-heating on), ck reached its full 0.6 V swing by 24 ns, but the divider output stayed at 0.0000 V differential until 48 ns and only then began to divide, when rounding errors had grown through the latches' gain. clk_ok, which comes from activity on I, therefore rose only at 60 ns, and the logic held the pump until about 110 ns. A real divider starts at its first clock edges from its mismatch.

A capacitive imbalance does not start it: in the 1.6 GHz curve deck, 16 fF on i_n against 15 fF on i_p changed nothing, because a balanced CML latch splits its tail evenly in both phases and its outputs never move in common mode. The divider spends those 24 ns exactly where the trapezoidal Jacobian can turn singular (see the note on the latch time step). A start that does not depend on rounding needs a resistive or current imbalance inside qdiv, which belongs to that cell, so it is not made here.
