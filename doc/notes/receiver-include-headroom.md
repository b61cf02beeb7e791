# Receiver loads from an include: the headroom bench lost its devices

The receiver loads of the curve, headroom and clock-path decks were moved to `benches/receivers.inc`, the file that the loop deck already includes, so that the receivers stood in one place (commit 2865388). In the clean-clone `.ci/run` of that commit the headroom bench stopped at every corner with "xrx in the deck: no subcircuit receivers", so rows npn_vce and npn_vbc printed no figure and signoff ended SIGNOFF FAIL. The headroom bench reads every subcircuit of its deck to list the devices it judges, and it does not follow an `.include`. The change was reverted, so `netlist.receiver_load` again writes the receivers into the deck, beside the copy in `benches/receivers.inc`. The two copies can become one once the headroom bench reads included files too.
