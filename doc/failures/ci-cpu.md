# CI over its CPU budget

The sign-off run of commit 51ad441 (`.ci/run` on a clean clone) printed 247.6 minutes of CPU, against the 150 minutes that keep CI inside 120 minutes on a 2-core machine. It took 51 minutes on 8 cores, so CI passes on that machine.

## Cause

Three changes added about 25 minutes to what the same machine would have spent on the earlier design, which the run time of each bench puts near the 230 minutes printed once before:

| Change | CPU added |
|---|---|
| `flow` bench | 5.4 min |
| `ref_period_in_ns`, which reruns the flow | 5.9 min |
| Servo amplifier of four sections, 103 pump devices against 67 | about 11 min in the `pump` bench's six runs, and a few minutes in `loop` |

Most of the rest is fixed by the configuration. The `osc` bench runs ten times (47.4 min), because its rows sit at both temperature ends and two own rows add the passive spread, and `pump` runs six times because `cmfb_gain` asks for 0.665 V and −40 °C at every corner. Two faults rerun long benches: `v2i_degeneration_low` reruns `model` at three corners (43.1 min), and `lock_detector_clears` reruns `logic` (12.2 min).

The detailed router of the flow spent about 600 s of CPU on eight threads against about 370 s on one to four, for the same routed block and the same slack. The `flow` bench therefore routes on two threads at most.

## Fix

Not made yet. A V2I transfer bench of a few minutes, with a row of its own on the V2I gain, would take the V2I fault from 43 minutes to a few, and a logic bench on the RTL alone in Icarus would do the same for the lock detector fault. That leaves about 200 minutes, so the `osc` or `pump` bench must also give up about 15 minutes without losing a row or a corner. The item stays in the pending list.
