# Clock amplifier DCC range too small

The first clock amplifier moved the output high time by only 4 ps for a dcc step of 250 mV. The node between the stages settled in about 12 ps, so the offset of 100 mV from the dcc pair moved each crossing by a few picoseconds. A MIM capacitor of about 70 fF (CA, 7 um by 7 um) is placed between a_p and a_n, which slows that node to a time constant near 35 ps. The high time now moves by about 45 ps at either end of the dcc range at tt (41 ps at ff_cold), which covers the 35 ps that a 45% input at 1.6 GHz needs.
