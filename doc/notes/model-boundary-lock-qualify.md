# Model: lock on a boundary qualifies one reversal per swap

When lock falls inside the quadrant step, the loop swaps back and forth, and each swap gives one reversal. In the model each swap takes about 8 logic cycles: 4 cycles of hold, the hold delay of the pump (about 6 bus cycles to engage and 9 to release at tt), the time to pump vc back to the boundary, and three edges before the class reaches the state machine. Six reversals then take about 48 logic cycles. At tt and 1.6 GHz (bench `model`, lock exactly on the lo boundary, start 171 degrees, 45% input) the lock flag rose at 1420 ns against the 500 ns limit. The architecture's lock budget assumed about two reversals every five logic cycles.

This is not fixed. It needs a change of lock qualification in the logic, for example counting a swap that reverses the detector as a settled state once it repeats, or a shorter hold when the detector reverses right after a swap.
