# Output buffer edges slowed by the DCC node

A two-stage output buffer met the DCC range only with a capacitor on the node between the stages, and that slowed the output edges to 88 ps (20 to 80%). The output pair has a gain of about 6, so a slow crossing at its input passes to the 285 fF load. A sharpening stage (0.5 mA, 600 ohm) is placed between the DCC node and the output pair. The edges are now 57 ps at tt with a high-time shift of about 49 ps, at the cost of 0.2 mA over the 2.4 mA budget.
