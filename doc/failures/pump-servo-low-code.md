# Servo margin at the low pump code

Each sink gate of the pump now holds its servo voltage on 4 pF at the gate and 12 pF behind 200 Ω (`c_gate`, `r_zero` and `c_hold` on each side), 16 pF in all as before. The resistor puts a zero under the 12 pF at 66 MHz, and the 4 pF ends the lead near 265 MHz. Both are tt figures and move as 1/(`rscale` × `cscale`), to 46 and 184 MHz at ss and 104 and 414 MHz at ff. The servo loop keeps at least 69.7° of phase margin at icp 10 and 16, at every control level, at tt, ss and ff and at 0.665 V and −40 °C at each process corner. Its crossover runs from 7.4 to 80.1 MHz.

## Cause

The servo loop is the servo's transconductance into the hold capacitor, an integrator, followed by the sink's gain into the idle node, with a pole at the output resistance of source and sink against the 35 fF of the idle hold (see Servo margin with the idle-node hold capacitor). The sink's transconductance grows with the pump current and its output resistance falls with it, so the gain from sink gate to idle node changes little with the code while the idle pole falls with the current. The servo tail is fixed, so the crossover stays where it is and the pole comes down to it at icp 10. The `servo_margin` row was read at icp 16 only, where the margin was 52.7° or more.

With an integrator and one pole, the margin is 90° less atan(fc/fp). At ss, 0.665 V and −40 °C with vd = 0, 45.9° at 39.2 MHz puts the idle pole near 40 MHz at icp 10, and 52.7° at 43.7 MHz puts it near 57 MHz at icp 16, a ratio of 1.4 for the 1.6 between the currents. The margin is least at vd = 0, where source and sink both have the most drain voltage, so the output resistance is highest, the gain largest and the pole lowest.

## Fix

The zero adds lead where the margin was short without changing the loop at low frequency. At the measured crossovers it leads by about 7° at ss (7.4 MHz) and by 26° to 34° at ff and at the cold crossings, against at most 37° at twice the zero. The 16 pF in all keep the servo's slew from preset, which sets how long the holds take to charge, and the 4 pF at the gate take the drive node's charge when the track switches close and the Miller kicks of the sink's drain, which would otherwise move the gate through the resistor.

A servo tail mirrored from `ib_cp` (0.52 µA a fin at icp 16) would scale the crossover with the idle pole. It was measured and not taken. With 8 fins the least margin is 52.1°. With 6 fins it is 56.8°, but at icp 10 the tail is 2.0 µA, and at ss, 0.665 V and −40 °C the holds take 2.21 µs to settle from preset, beyond the 2.05 µs wait. In weak inversion the pair's transconductance and the current it can slew with scale together, so a smaller tail cannot buy margin without slowing the holds.

The resistor costs some in-lock gain, in proportion to its value. After a one-sided pulse the servo moves the sink gate in the sense that adds to the next pulse's charge, and with the resistor it moves it less (0.10 mV instead of 0.155 mV after the first +10 ps cycle at tt, 0.665 V and −40 °C, icp 16). 200 Ω was taken for about 15° above the 55° aimed at. The least gain at tt, 0.665 V and −40 °C falls from 0.981 to 0.972 (0.012 at icp 16 and vd = 0), and the tightest row, `in_lock_gain_hot` at ff, moves by 0.0008.

The resistor's noise on the gate is bounded by kT/C of the 4 pF, about 28 µV rms, and the servo takes out its part below crossover. Over an overlap pulse that is about 1% of the sink's own noise power by hand, so the noise budget, which counts the source and sink devices and the common-mode resistors, leaves it out.

The network was later changed to 3 pF, 300 Ω and 15 pF for the margin that the degenerated pump sources took at ff (see Servo margin with degenerated pump sources).

## Options measured

These figures come from development runs of the bench's own functions (the servo margin, the hold settling and the in-lock gain of one code and level) on edited copies of the netlists of commit a9c978c, schematic, at the tt, ss and ff development corners and at 0.665 V and −40 °C at each. The settling is the slowest case, at ss, 0.665 V and −40 °C, and the in-lock gain is at tt, 0.665 V and −40 °C, icp 16 and vd = 0, where the chosen network moves it most.

| Change | Least margin | Crossover | Hold settling | In-lock gain |
|---|---|---|---|---|
| None | 45.9° | 7.3 to 67.9 MHz | 1153 ns | 0.984 |
| Servo tail from `ib_cp`, 8 fins | 52.1° | 6.9 to 68.1 MHz | 1661 ns | 0.985 |
| Servo tail from `ib_cp`, 6 fins | 56.8° | 5.4 to 56.3 MHz | 2211 ns | 0.982 |
| 4 pF, 100 Ω, 12 pF | 60.3° | 7.3 to 70.7 MHz | 1152 ns | 0.977 |
| 4 pF, 150 Ω, 12 pF | 65.5° | 7.4 to 74.4 MHz | 1152 ns | 0.975 |
| 4 pF, 200 Ω, 12 pF, taken | 69.7° | 7.4 to 80.1 MHz | 1150 ns | 0.972 |
| 8 pF, 300 Ω, 8 pF | 60.0° | 7.4 to 76.4 MHz | 1153 ns | 0.977 |

## Results

Every figure below is from the schematic. The figures before are from `signoff sim signoff/leyrelock.toml pump --corner C` and `signoff sim signoff/leyrelock.toml pump_dc --corner C` on a clean export of commit a9c978c, whose circuit is that of commit 12fe727 and whose bench reads the servo at both codes. The figures after are from the same commands on a clean export of commit 9c5ec3b. Each run also reran its bench at 0.665 V and −40 °C (and `pump_dc` at 0.665 V and 125 °C) for the rows held there. Before the change, the bench reproduced the figures of finding R7-1 of the design review exactly.

Margin and crossover of the `vcp` servo by code and control level (degrees at MHz):

| Condition | icp | −0.3 V before | −0.3 V after | 0 V before | 0 V after | +0.3 V before | +0.3 V after |
|---|---|---|---|---|---|---|---|
| tt | 10 | 63.9 at 33.2 | 82.6 at 36.8 | 60.1 at 33.7 | 78.9 at 37.2 | 64.8 at 27.5 | 80.9 at 29.6 |
| tt | 16 | 74.1 at 31.4 | 92.7 at 34.9 | 67.4 at 35.8 | 87.5 at 40.6 | 75.6 at 25.4 | 91.1 at 27.2 |
| ss | 10 | 83.9 at 9.6 | 92.7 at 9.8 | 72.2 at 16.8 | 86.9 at 17.9 | 83.3 at 9.6 | 92.2 at 9.8 |
| ss | 16 | 87.0 at 8.2 | 94.6 at 8.3 | 79.0 at 16.2 | 93.4 at 17.1 | 87.4 at 7.3 | 94.2 at 7.4 |
| ff | 10 | 47.9 at 64.6 | 69.7 at 73.2 | 54.1 at 56.3 | 73.8 at 62.4 | 52.0 at 49.4 | 69.9 at 53.5 |
| ff | 16 | 59.0 at 67.9 | 81.5 at 80.1 | 60.4 at 62.4 | 81.8 at 72.0 | 60.9 at 53.1 | 80.0 at 58.9 |
| tt, 0.665 V, −40 °C | 10 | 57.4 at 44.1 | 80.1 at 52.1 | 48.0 at 47.4 | 71.6 at 56.0 | 67.6 at 22.5 | 81.2 at 23.6 |
| tt, 0.665 V, −40 °C | 16 | 69.1 at 42.8 | 92.2 at 51.8 | 54.2 at 53.4 | 79.0 at 67.2 | 77.5 at 20.4 | 90.1 at 21.3 |
| ss, 0.665 V, −40 °C | 10 | 60.0 at 34.1 | 84.1 at 42.3 | 45.9 at 39.2 | 71.6 at 49.0 | 71.1 at 15.9 | 85.0 at 16.8 |
| ss, 0.665 V, −40 °C | 16 | 71.9 at 31.8 | 96.4 at 40.1 | 52.7 at 43.7 | 78.4 at 59.2 | 80.8 at 13.3 | 92.8 at 13.8 |
| ff, 0.665 V, −40 °C | 10 | 55.0 at 58.3 | 75.2 at 65.3 | 49.6 at 59.0 | 70.0 at 65.8 | 64.9 at 31.7 | 77.2 at 32.9 |
| ff, 0.665 V, −40 °C | 16 | 66.4 at 58.4 | 87.1 at 66.9 | 55.3 at 67.0 | 77.5 at 78.0 | 74.1 at 30.6 | 86.2 at 31.9 |

The other pump figures, with the crossing figures from the same runs:

| Figure | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|
| `servo_margin_deg` | 78.9 | 86.86 | 69.7 | 60.06 | 72.2 | 47.93 |
| `servo_margin_deg`, 0.665 V and −40 °C | 71.62 | 71.55 | 70.05 | 47.98 | 45.94 | 49.61 |
| `servo_crossover_min_mhz` | 27.18 | 7.41 | 53.48 | 25.4 | 7.33 | 49.42 |
| `servo_crossover_max_mhz` | 40.61 | 17.86 | 80.1 | 35.8 | 16.84 | 67.9 |
| `hold_settle_ns` | 758.2 | 792.4 | 644.2 | 758.6 | 794.6 | 644.3 |
| `hold_settle_ns`, 0.665 V and −40 °C | 892.3 | 1150.5 | 668.2 | 894.6 | 1152.6 | 670.3 |
| `preset_ns` | 570.5 | 802.7 | 389.1 | 570.5 | 802.7 | 389.1 |
| `mismatch_pct` (20 seeds) | 1.398 | 2.858 | 2.431 | 1.401 | 2.870 | 2.432 |
| `pump_offset_ps` | 3.812 | 4.040 | 3.699 | 3.831 | 4.048 | 3.723 |
| `cm_lock_na` | 3.44 | 3.93 | 1.82 | 3.61 | 4.02 | 2.13 |
| `cm_seed_na` | 19.88 | 28.09 | 21.52 | 19.82 | 28.03 | 21.9 |
| `cm_headroom_na` | 82.81 | 46.88 | 118.82 | 82.87 | 46.94 | 118.45 |
| `standby_droop_mv` | 2.641 | 0.329 | 3.76 | 2.641 | 0.33 | 3.76 |
| `cm_tau_us` | 1.151 | 2.100 | 0.652 | 1.149 | 2.097 | 0.651 |
| `cm_settle_us` | 3.493 | 6.207 | 2.018 | 3.482 | 6.192 | 2.012 |
| `cm_overshoot_pct` | 0 | 0 | 0 | 0 | 0 | 0 |
| `cm_held_error_mv` | 21.09 | 23.14 | 19.51 | 21.14 | 23.17 | 19.56 |
| `cmfb_gain_db`, 0.665 V and −40 °C | 25.81 | 25.41 | 26.07 | 25.81 | 25.41 | 26.07 |
| `sys_mismatch_pct` | 0.308 | 0.344 | 0.349 | 0.315 | 0.351 | 0.354 |
| `sys_mismatch_pct`, 0.665 V and −40 °C | 0.251 | 0.368 | 0.316 | 0.260 | 0.379 | 0.321 |
| `sys_mismatch_pct`, 0.665 V and 125 °C | 0.299 | 0.344 | 0.389 | 0.305 | 0.351 | 0.392 |
| `in_lock_gain` | 0.960 | 0.959 | 1.001 | 0.962 | 0.958 | 1.007 |
| `in_lock_gain`, 0.665 V and −40 °C | 0.972 | 0.980 | 0.945 | 0.981 | 0.983 | 0.950 |
| `in_lock_gain`, 0.665 V and 125 °C | 0.942 | 0.959 | 0.908 | 0.942 | 0.958 | 0.909 |

Every row that the `pump` and `pump_dc` benches print is still met. The `hold_settle_ns` figure is the later of both sink gates at icp 10 and 16 to come within 1 mV of their final value, from discharged holds under preset, and stays under 1.16 µs against the 2.05 µs wait. The benches printed 12 to 24% more CPU after the change (354, 353 and 398 s against 315, 313 and 321 s at tt, ss and ff), but those runs shared the machine with other work. Rerun one at a time, the decks of one seeded sweep and of the lock pulses at tt took the same time before and after (about 7 s and 19 s), with the same 641 time points and 1327 time points.

The `loop` and `model` benches were not run with this change.
