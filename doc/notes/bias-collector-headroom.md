# bias: core collector voltage at ff_cold

With the PMOS mirror straight on the collectors, Q1 had 1.33 V from collector to emitter at ff_cold (vcc 2.625 V), which is above the 1.3 V limit. The collector sits one PMOS Vsg below vcc, so it follows the supply while the emitter stays at the PTAT voltage.

The fix adds 6 k of rppd in series with each collector (RC1, RC2). The drop is PTAT and does not depend on the resistor corner, because the core current scales as 1/R. Q1 now has 1.22 V at ff_cold, and at ss_hot its base-collector junction stays 24 mV reverse biased.
