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

These changes cut the CPU without easing a row or dropping a corner:

| Change | Effect |
|---|---|
| The lock detector fault is aimed at `rtl_failures` of a new `logic_rtl` bench, nine self-checking cases of the RTL around an ideal loop in Icarus | 12.2 minutes of `logic` rerun become about a second |
| The `model` bench runs one logic transient for the cold start from a discharged filter and the relock, and holds standby for 2 µs with the filter's standby leakage scaled by 50, which leaves the charge of 100 µs | about 190 s of CPU a run, at each of the three corners and again under the V2I fault |
| The `model` bench drops its two bench-sequence runs and reads the band DAC's code-step settling from a 100 ns run instead of the osc bench's 600 ns one | about 65 s a run |
| Band runs after the first start from the buffer bias of the band before and wait 2 ns instead of 6 ns, and each control value's segment is sized for its own frequency (note on the buffer's start-up) | 20 to 30% of a band run |
| The passive-spread rows run on an `osc_window` bench that sweeps the bands and reruns them at the other temperature end, without the band settling and supply steps | about 70 s at each of four runs |
| At a crossing (0.665 V and −40 °C), where only the CMFB gain is judged, the `pump` bench leaves out its lock pulses and 20 seeds | about 320 s at each of three runs |
| The osc bench's two code-step windows are 50 ns each instead of 100 ns | about 10 s at each of six runs |

The V2I fault still reruns `model` at three corners, because the specification asks that one circuit fault move a row of the model. A `v2i` transfer bench was built with an own row on the gain spread across the window. Under the fault it read 304, 50 and 2196 at tt, ss and ff in development runs on a copy with the patch applied (against at most 2), so a fault aimed there would cost seconds. The fault was left on `bandwidth_high` for the specification's sake.

Two attempts failed and were taken back. A 20 ps step limit in the pump's held-current sweeps read the same currents to six digits, but ngspice gave up as the hold opened in three of seven seeds at tt, so the 5 ps limit stays. A coarser step limit in the band DAC's settling run failed at the bias enable in the same way.

The sign-off run of commit ec23d69 printed 223.5 minutes (spec 1417 s and faults 899 s of wall time, 39 minutes in all). The machine was slower than at commit 51ad441: `loop`, `supply`, `logic` and `flow`, which did not change, took 22 to 36% more CPU. Scaled by that, the run would have printed about 168 minutes at the speed of the earlier run, but this is an estimate. The printed figure is still above the 150 minutes of the plan, so the item stays in the pending list.
