# Receiver copies took a third of the loop's run time

ckout drives eight data-receiver copies besides the loop's own detector. As full pdrx cells they added 112 npn13G2 to the deck, about 30% of the time of each Newton iteration, and the whole deck took about a second a bus cycle. The loop and headroom benches now load ckout with each receiver's clock input stage alone (the two followers and the four clock pairs they drive, at the receiver's own currents) and 150 fF of wire per side. The latches above the clock pairs barely load ckout.
