# cp: droop in hold set by the loads' base currents

The three control pairs on vc draw about 0.3 uA of base current each per side, and once vc is past a few VT the whole difference lands on one side. With a 6 uA tracking current this gave 0.026 mV of droop a bus cycle at tt, over the 0.02 mV target. The tracking current was raised to 8 uA and the integrating capacitor to 7.7 pF, which keeps the tracking step near 0.2 mV and brings the droop to 0.012 mV a bus cycle at tt. At ss_hot it is still 0.06 mV a bus cycle, and the cause there has not been analysed.
