# Duty flags inverted

In the first netlist, duty_hi was asserted for a 42% input and duty_lo for 55% and 58%. The output of each 1.2 V comparator was taken from the wrong side of its mirror load, so the single output inverter inverted the flag. The gates of the comparator pair (MN1, MN2) were swapped in both comparators.
