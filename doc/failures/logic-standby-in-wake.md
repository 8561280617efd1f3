# Standby ignored in the wake-up

The sequencer's standby test took every state that runs the ring and the bias state, but not the eight-cycle wake-up that follows a standby exit. A standby set within those cycles was therefore ignored: the ring ran on, and where the pulse outlasted the wake-up the sequencer went to acquire with the standby bit set, so the pump, PFD and divider ran for one reference cycle inside standby before it dropped back.

The `logic` case `standby_wake` shows it. It locks on a set band and then makes four pairs of standby pulses, the second of each 4, 12, 24 and 8 ns after the first ends and 40, 100, 24 and 300 ns wide, and it reads the host's trace of the control lines from 20 ns after each write until its clear. On the logic before the fix (`python3 bench/logic.py --only standby_wake locked_edge`, tt parameters) it passed the four first pulses and failed the four second ones, with the ring running at 5.109, 5.549, 6.241 and 6.569 us.

## Fix

Standby now wins in the wake state as in every running state, so the sequencer goes from the wake-up straight back to standby. A request made in either standby is still held until the final exit. The same run then passes all eight pulses and relocks.
