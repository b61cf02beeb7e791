# Headroom read before the deck had settled

The first headroom runs judged the deck from 40 ns after the supply ramp and found the commutator pairs of both mixers forward-biased by 0.49 V. The mixers' sign levels were still coming down from their power-up values then, because the bias cell was starting and the level shifts had not settled. Read at their settled values, the same pairs sit at about 0 V base to collector. The headroom bench now starts judging 100 ns after the ramp. A resistor change made on the strength of the early reading collapsed the mixers' tails at ss_hot and was reverted.
