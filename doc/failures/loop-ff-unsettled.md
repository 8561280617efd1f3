# Loop at ff still drifting at the end of its run

In the sign-off run of commit d8ab1b2 the transistor loop at ff (0.735 V, −40 °C, R and C at −20%) started from band 13 with the control preset 200 ps from lock. The linear model gives a slowest closed-loop pole of 32.3 ns there, so the run lasted 247 ns. The mean phase error still drifted 0.28 ps a reference cycle over the last ten cycles, above the 0.2 ps that the bench requires, so the bench printed `locked = 0` and read no other figure.

## Cause

The slow mode is the pump's soft dead zone (see the note on the pump charge). At ff the pump delivers between two fifths and three quarters of Icp times the error below 20 ps, least for positive errors, so after the undershoot of −43.8 ps at cycle 17 the error creeps back at a nearly constant 1.5 ps a cycle instead of decaying with the 32 ns pole. It crosses zero about 200 ns after the step and settles by 280 ns, which a run sized from the linear pole alone does not reach. A linear loop that takes the measured charge curve in place of the pump current follows the transistor run to within 2.9% of the step (run below), so no other slow mode is needed to explain it.

## Fix

The loop bench now ends a run on the measured drift and not on the linear pole. It runs the transient in 40 ns segments, reads the phase error after each, and stops once the drift over the last ten cycles is below 0.2 ps a cycle and the ten cycles before drifted less than 0.4 ps a cycle, which rules out the flat bottom of the undershoot. The run is capped at 150 reference cycles after the step.

| Run | Settled after | Drift (ps a cycle) | Static phase error | Spur | Worst difference from the linear loop with the measured charge |
|---|---|---|---|---|---|
| `signoff sim signoff/leyrelock.toml loop --corner ff`, schematic | 280 ns | −0.031 | 2.04 ps | −67.7 dBc | 2.9% of the step |

The remaining slow creep goes away only when the pump delivers its full gain for small errors.
