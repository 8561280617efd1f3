# Model relock three times faster than the transistor exit

The standby exit on transistors (`make standby-exit`, `bench/standby_exit.py`, schematic) relocked 116, 124 and 172 ns after `osc_en` rose at ff, tt and ss, where the `model` bench's relock with the logic in d_cosim reads 40, 44 and 52 ns at the same corners. Both are far inside the 1.5 us of `relock`, but they differ by more than the 20% that `model_agreement` allows for a phase step, and the model bench now prints both (`relock_ns`, `relock_transistor_ns`, `relock_agreement_pct`).

## Cause

The ring itself is not the cause: it restarts within 1 ns of `osc_en` at every corner, far inside the eight reference cycles before the release, and the model now takes that delay from the recorded run. The difference is the first feedback edge after the release. On transistors the sequencer's lines change one flop delay after the reference edge, and the divider counts from the first ring edge after `div_rst` falls, which comes anywhere within one ring period (250 ps) later. The first phase error after the exit therefore read 178 ps at tt, 241 ps at ss and 207 ps at ff, and the loop undershoots past 25 ps on its way back. The behavioural divider restarts its phase at the release as if a ring edge fell on it, so its first error is the divider's delay alone.

## Fix

Not made yet, and listed in the pending file: the behavioural divider should wait for the ring edge after the release, with the ring's phase at its worst (one ring period), and take the lines' delay after the reference edge, so that the model's `relock` is judged from the first error that the transistors show.
