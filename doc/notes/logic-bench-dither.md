# lol set again after a write-1-to-clear in the logic bench

In the first run of the two_stops_with_clear case, STATUS.lol read 1 right after the host wrote 1 to clear it. The bench stopped playing detector windows while it used the register port, so pd stayed at one level, the one-sign run passed L and the loop lost lock, which sets lol again. The logic was right. The bench now keeps a settled dither of both-sign windows running in the background while it reads and writes registers, as a locked loop would.
