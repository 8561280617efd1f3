# locked one cycle late

The lock detector clears its `locked` on the reference edge after its `run` input falls, and `run` is the sequencer's registered `lock_run`, which falls on the edge where the sequencer stops the ring or the pump. So `locked` read 1 for one reference cycle after the lines that it describes had stopped: on standby, on an NDIV or `recal` write, and on disable.

The `logic` case `locked_edge` locks on a set band and then enters standby, writes NDIV and disables the loop, each while locked, and reads from the host's trace whether `locked` falls on the line where the pump stops. On the logic before the fix (`python3 bench/logic.py --only standby_wake locked_edge`, tt parameters) the pump stopped at 5.009, 9.009 and 14.509 us and `locked` fell 4 ns later each time.

## Fix

The top-level `locked` and the STATUS bit both take `lock_run`, so they fall on the same edge as the pump. The same run then passes all three events, and no settled trace line shows `locked` with the pump off.
