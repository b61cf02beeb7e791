# Lock time with the shorter logic cycle counts

The logic now releases the pump in turbo on the second clk edge after reset (five before), holds a swap for two cycles and releases the pump on the third edge after hi_sync or lo_sync rises (four cycles of hold before), and qualifies a lock in the gap on one round trip instead of six reversals. The model's lock sweep (`modelbench.lock_time` by hand on the typed parameters, default R 6, G 7 and L 30, schematic fits) gives the worst true lock below. The earlier figures are the same sweep with the model's logic of commit 6b28465.

| Corner | 1.6 GHz, 6b28465 | 1.6 GHz, 7be2f3a | 2.4 GHz, 6b28465 | 2.4 GHz, 7be2f3a |
|---|---|---|---|---|
| tt | 740 ns | 580 ns | 547 ns | 440 ns |
| ss_hot | 1460 ns | 600 ns | 1040 ns | 493 ns |
| ff_cold | 740 ns | 540 ns | 520 ns | 413 ns |

The lock limit of 500 ns is still missed at 1.6 GHz at every corner. The worst runs start with a 45 or 55% input 1 degree before the lo boundary and need two swaps. The typed pumps slew 4.1 (ss_hot) to 7.1 mV/ns (ff_cold) in turbo against the 10 mV/ns of the lock budget, so the turbo travel takes most of the time. The logic has no more cycles to give within its own rules, so the rest must come from the pump's turbo slew. The false locks at tt and ff_cold are covered by the note on backward swaps in the typed plants.

## R, G and L

`modelbench.run_limits` on the typed parameters with this logic asks for R 2 at most (13 one-sign cycles in settled tracking at ss_hot before, now 1, because the shorter hold lets the leak move vc less between swaps). With G at 7, the longest run of the 30-degree step is 17 cycles (ss_hot, 2.4 GHz), so L must be at least 26. The rule that G exceeds the run that follows a turbo exit asks for G 23 at tt and 1.6 GHz. That run comes from one start that crosses ckref's falling edge in turbo and leaves turbo about 160 ps from lock, after which the gear would return to turbo at G + 1. With G 23 and the L of 35 that follows from it, the worst ss_hot lock at 2.4 GHz grows from 493 to 667 ns, so the defaults stay at R 6, G 7 and L 30.
