# pdrx: base-collector forward bias at full CML swing

With 700 ohm loads (280 mV swing) the master input pair and both regeneration pairs reached 0.33 to 0.36 V of forward base-collector bias at ff_cold and ss_cold, over the 0.3 V limit. The static value equals the swing, and the d edge adds about 50 mV through Cbc. The master loads were cut to 500 ohm (200 mV) and the slave loads to 600 ohm (240 mV). The largest Vbc in the bench is now 0.25 to 0.29 V at every corner, and the largest Vce is 1.26 V.
