# pdrx: hysteresis from the master taps and the slave kickback

pdrx decided early or late depending on its last decision. The pdrx bench now ramps the skew of d against ck up and then down at 0.1 ps a bus cycle, from -16 to +14 ps and back, and prints the skew at which the decision flips each way. Skew is d minus ck, so a positive skew is d late, and the decision goes from 1 to 0 on the way up. The hysteresis is the difference of the two flip points, positive when the receiver keeps its last decision. The bench prints its size, and the log line "up minus down" gives its sign.

On the cell of commit 6b28465 the bench (commit 9c273eb, tt, schematic) gave a flip at -0.47 ps going up and at -11.6 ps going down, so 11.13 ps of hysteresis. Two mechanisms were found, and one smaller thermal memory remains.

## Causes

The regeneration pair took its bases from the taps 65 mV below the master outputs. Each tap is a 3.2 kohm rppd bypassed by 96 fF, with about 25 fF of base and wire on the tap node, so about a fifth of every step of m reaches the tap through the resistor alone, with a 400 ps time constant. The tap still carried the held decision when the next one was taken. Hand-run decks at tt with a 0.3 ps ramp showed the following:

| Variant of the cell of commit 6b28465 | Hysteresis (ps) | Offset (ps) |
|---|---|---|
| as it was | 11.41 | -6.07 |
| master taps removed | 1.84 | 3.53 |
| regeneration bases on m, slave input pair on the taps | 1.82 | -0.08 |
| the same, npn13G2 self-heating off | 1.23 | -0.08 |

Removing the master taps also put 0.311 V of forward Vbc on the slave input pair, so the taps stay for that pair alone.

The remaining 1.2 ps came from the slave. When the slave starts to track, its output relaxes from the held decision, and that edge reaches the master through Cbc of the slave input pair (Q11 from q_n to m_tap_p, Q12 from q_p to m_tap_n), always toward the held decision. A deck that stepped the skew to just outside the band, after a run of 1s or of 0s, showed the last decision moving the master's differential at the ck crossing by 2 to 4 mV, worth 0.6 to 0.9 ps of skew. With an ideal buffer between master and slave, tried only in that deck, the difference fell to 0.01 ps.

## Fix

The regeneration pair Q7 and Q8 now takes its bases from m_p and m_n. Q15 and Q16 are npn13G2 with base and emitter on a tap and the collector on the q of the opposite phase to Q11 and Q12, so their Cbc cancels the kick on each tap. Ports, currents and the tap network are unchanged. In the step deck with self-heating off the last decision now moves the master by 0.2 mV at most (0.1 ps), and the full bench at tt with self-heating off gives 0.07 ps.

What is left is thermal, 0.5 ps at tt (0.575 ps with self-heating, 0.07 ps without). The regeneration device that holds the decision dissipates about 0.26 mW for half of each cycle, and with the kit's 11 K/mW for Nx = 1 it runs about 1.5 K warmer than its partner after a long run of equal decisions (an estimate). Its lower Vbe favours that decision.

## Figures

Runs of `signoff sim signoff/cowmix.toml pdrx` on commit 9c273eb, schematic. The 1.6 GHz run is the tt deck that signoff wrote, run by hand with tbit = 625 ps.

| Corner | Clock (GHz) | flip_up_ps | flip_down_ps | hysteresis_ps | offset_ps | vce_max_v | vbc_max_v | icc_ma |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | -0.775 | -1.35 | 0.575 | -1.06 | 1.194 | 0.254 | 1.290 |
| ss_hot | 2.4 | -0.165 | -0.65 | 0.485 | -0.41 | 1.114 | 0.258 | 1.283 |
| ff_cold | 2.4 | -0.20 | -0.80 | 0.60 | -0.50 | 1.221 | 0.245 | 1.305 |
| tt | 1.6 | -0.55 | -1.25 | 0.70 | -0.90 | 1.194 | 0.253 | 1.291 |

The supply current was 1.290 mA at tt before the change. At tt the largest forward Vbc is in the master input pair (Q6), as before. Vce and Vbc are the largest over the whole run of all 16 npn13G2 in the cell. The headroom bench at ss_hot (the whole deck on the cells of commit 9c273eb, schematic) gives 1.145 V and 0.271 V, both in devices outside pdrx.

## Attempts at the 1 ps limit

| Attempt (tt, 2.4 GHz, schematic) | Hysteresis (ps) | Result |
|---|---|---|
| master taps removed | 1.84 | missed, and 0.311 V of Vbc in the slave input pair |
| regeneration bases on m | 1.82 | missed |
| regeneration bases on m and neutralizers Q15, Q16 | 0.575 | met, taken (commit 9c273eb) |
| the same with Q7 and Q8 at Nx = 2 | 0.32 | met, but the offset moved to -6.84 ps, not taken |
| Nx = 2 and the master output caps C5, C6 removed | 0.28 | met, but the offset is -3.11 ps, not taken |

The larger regeneration pair halves the thermal memory, but its load on m moves the sampling instant, and even without the master output caps the offset stays at -3.11 ps, against -1.06 ps for the cell as taken. The first two rows used the 0.3 ps ramp. The last two are hand runs of the tt deck that signoff wrote for commits 9c273eb and 69cc3c9, with the cell edited in a copy.

## Detector and pump after the change

The pdcp bench (`signoff sim` on the cell of commit 9c273eb with the bench of commit e04777f, schematic, tt) gives an offset of 0.50 ps, where it gave 0.00 ps on commit be694a4. With 16 mismatch samples (seeds 1 to 16, `-j 2`) the mean is 0.50 ps and sigma 2.65 ps, so mean +- 3 sigma spans -7.45 to +8.46 ps against +-15 ps (it was -10.22 to +10.22 ps).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset_ps | -1.50 | 3.99 | -3.49 | -1.00 | 2.49 | 2.49 | 3.00 | 0.50 |

| Sample | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| offset_ps | 1.49 | -3.99 | 2.01 | -3.50 | 3.50 | 0.00 | -0.99 | 3.00 |

The samples are not the same draws as before, because the two added devices shift the seeded mismatch of every device netlisted after them. The first run of these samples lost samples 3, 11 and 16 to a time-step collapse in a control-pair load, which the note "pdcp: time step in a control-pair load" describes.
