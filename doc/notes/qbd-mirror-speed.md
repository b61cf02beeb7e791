# qbd: slow threshold detection through PMOS mirrors

The first qbd copied the replica's collector currents with hv PMOS mirrors into resistors to ground and compared them on vdd. At the 0.25% point the small side carries only 50 nA, and the mirror's gate node took about 125 ns to follow a 5 mV/ns ramp of vc, which is as fast as the pump moves in turbo. The hv PMOS is also too weak to carry the full tail at a safe collector voltage without a large device. The fix senses the collector currents directly in resistors from vcc (a small one for the reference drop, one about 350 times larger for the sense drop) with an npn diode clamp that stays off at the thresholds. The assert lag at 5 mV/ns fell to about 25 ns at tt.
