# Headroom deck stopped at the start at tt

With the merged cells, the headroom bench stopped at tt with "timestep too small" at 5.9 ps (with reltol=1e-4) and at 100 ps (without it), each time in the level-shift diode Q4 of the cml2cmos on I (`xtop.xc2c_i.xq4`), while the supplies were still ramping. The bench ran through at ss_hot and ff_cold, and the loop bench's decks started cleanly at every corner.

The headroom deck still drew ckin and ckref as pwl sources. Their corners cut the time step during the supply ramp, and the diode, at almost no current and with its thermal node on, did not converge. The loop bench had already moved to the breakpoint-free clock sources of `cowmix/netlist.py`, so the headroom deck now uses them too, and the reltol=1e-4 option that had been added for ff_cold is dropped, because the 6 ps step cap covers the case it was added for.

After the change (merged tree, schematic, self-heating on) the bench ran through at every corner:

| Corner | Vce max | Device | Vbc max | Device | CPU |
|---|---|---|---|---|---|
| tt | 1.1596 V | mixer B Q2 | 0.2833 V | clkamp Q3 | 456 s |
| ss_hot | 1.1448 V | mixer A Q8 | 0.2708 V | outbuf Q3 | 415 s |
| ff_cold | 1.2357 V | bias Q1 | 0.2934 V | clkamp Q3 | 521 s |

The base-collector margin at ff_cold is 6.6 mV, in clkamp's input pair, which is driven straight from ckin.
