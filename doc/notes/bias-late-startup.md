# bias: late start-up on a 1 us supply ramp

The first start-up device (1u/1u) could not pull the gate line pg down while vcc was ramping, because the 10 pF decoupling capacitor CG from vcc to pg carries about 25 uA on a 1 us ramp. At ss_hot the core stayed off until vcc reached 2.1 V. Meanwhile the Q1 collector followed vcc and reached 2.0 V from collector to emitter.

The fix makes MS3 4u/0.5u and the pull-up MS2 0.5u/10u. The core now starts while vcc is near 1.3 V, and the highest collector-emitter voltage during the ramp is 1.30 V at ss_hot, with no collector current flowing at that point. Once started, MS1 holds sd below 30 mV, so MS3 is off and does not touch the reference.
