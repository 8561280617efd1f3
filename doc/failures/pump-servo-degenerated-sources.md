# Servo margin with degenerated pump sources

Each sink gate of the pump holds its servo voltage on 3 pF at the gate and 15 pF behind 300 Ω (`c_gate`, `r_zero` and `c_hold` on each side), 18 pF in all. The zero under the 15 pF is at 35 MHz and the lead ends near 212 MHz at tt. Both move as 1/(`rscale` × `cscale`), to 25 and 147 MHz at ss and 55 and 332 MHz at ff. With a ratio of 6 between all of the capacitance and the gate's share, the network can lead by up to 46°, against 37° for the earlier 4 pF, 200 Ω and 12 pF. The servo loop keeps at least 66.8° of phase margin at icp 10 and 16, at every control level, at tt, ss and ff and at 0.665 V and −40 °C at each process corner.

## Cause

The pump's sources became slvt instances over 1.5 kΩ of degeneration, which raised the idle node's resistance toward the top of the window and put the idle pole below the servo's crossover at ff (see Pump current spread over mismatch, section Servo margin with the degenerated sources). At ff, icp 10 and +0.3 V the pole is at 35.6 MHz and the crossover at 63.9 MHz. The earlier network's zero sits at 104 MHz there, so it led by only 22° and left 52.1°.

## Fix

The zero is moved down to the crossover at ff and the ratio of the capacitors raised from 4 to 6. At ff, icp 10 and +0.3 V the servo stage now leads by 40° at the crossover of 71.8 MHz (a phase of −50.4° against −67.6°), and the margin is 66.8°. The idle pole is where it was, since nothing on the idle node changed.

Resistance alone does not reach 60° everywhere. A larger resistor with the same capacitors raises the gain above the zero, and with it the crossover at the cold crossings, so 400 Ω left 58.9° at ss, 0.665 V and −40 °C. Capacitance alone is costly, because above the idle pole the crossover falls only as the square root of the capacitance. 24 pF in all gave 66.4° but took the holds 1.74 µs to settle from preset at ss, 0.665 V and −40 °C, close to the 2.05 µs wait. A smaller servo tail fails for the same reason (53.2° at ff with 6 tail fins instead of 8). Shorting the degeneration resistors would give back about 70° at ff and at the cold crossings, but also the pump current's spread that they were built to remove.

The 2 pF added on each side slow the holds' settling from preset in proportion, to 1.30 µs against 1.15 µs at ss, 0.665 V and −40 °C. The 3 pF at the gate still take the drive node's charge when the track switches close and the Miller kicks of the sink's drain. In the runs below the systematic mismatch moved by at most 0.008 percentage points (0.1882% to 0.1962% at ss, 0.665 V and −40 °C), the static offset by at most 0.011 ps and the in-lock gain by at most 0.007 (0.9939 to 0.9871 at tt, 0.665 V and −40 °C).

The resistor's noise on the gate is bounded by kT/C of the 3 pF, about 33 µV rms at −40 °C against 28 µV with 4 pF, and the servo takes out its part below crossover. By the hand estimate of the note Servo margin at the low pump code that is about 1.3% of the sink's own noise power over an overlap pulse, so the noise budget still leaves it out.

## Options measured

These figures come from development runs of the bench's own functions (`servo_margin`, `hold_settle` and `in_lock_gains` of the `pump` bench) on edited copies of the netlists of commit 25d8ffd, schematic, at the tt, ss and ff development corners and at 0.665 V and −40 °C at each. Each margin is the least over icp 10 and 16 and −0.3, 0 and +0.3 V. The settling is the later of both sink gates at icp 10 and 16 at ss, 0.665 V and −40 °C, where it is slowest, and the in-lock gain is the least at ff, 0.665 V and 125 °C, where its row is tightest. Only the last row was built, and none of the others was committed.

| Gate, resistor, hold | tt | ss | ff | tt cold | ss cold | ff cold | Hold settling | In-lock gain |
|---|---|---|---|---|---|---|---|---|
| 4 pF, 200 Ω, 12 pF (before) | 69.8° | 81.8° | 52.1° | 64.5° | 65.2° | 60.3° | 1150 ns | 0.9192 |
| 4 pF, 200 Ω, 12 pF, servo tail of 6 fins | 72.1° | 83.3° | 53.2° | 66.6° | 67.5° | 61.8° | | |
| 4 pF, 300 Ω, 12 pF | 74.8° | 87.9° | 58.2° | 66.9° | 64.6° | 66.1° | | |
| 4 pF, 400 Ω, 12 pF | 74.7° | 91.0° | 60.2° | 63.3° | 58.9° | 67.3° | | |
| 4 pF, 200 Ω, 16 pF | 78.2° | 88.8° | 59.9° | 72.7° | 72.8° | 67.9° | | |
| 4 pF, 200 Ω, 20 pF | 84.9° | 94.0° | 66.4° | 79.0° | 78.3° | 74.1° | 1740 ns | |
| 3 pF, 200 Ω, 13 pF | 73.4° | 84.7° | 55.8° | 68.8° | 69.8° | 63.0° | | |
| 3 pF, 300 Ω, 13 pF | 79.1° | 91.9° | 62.8° | 71.3° | 68.7° | 69.8° | 1149 ns | 0.9189 |
| 4 pF, 300 Ω, 14 pF | 79.1° | 92.2° | 62.3° | 70.1° | 66.9° | 70.6° | 1297 ns | 0.9186 |
| 4 pF, 250 Ω, 16 pF | 81.4° | 92.8° | 63.7° | 74.0° | 71.9° | 71.5° | | 0.9182 |
| 4 pF, 300 Ω, 16 pF | 82.7° | 95.5° | 65.9° | 72.6° | 68.8° | 74.5° | 1445 ns | |
| 3 pF, 250 Ω, 15 pF | 81.3° | 92.6° | 63.9° | 74.9° | 73.5° | 70.8° | | 0.9185 |
| 3 pF, 330 Ω, 15 pF | 83.2° | 96.6° | 67.7° | 72.9° | 68.6° | 75.8° | | |
| 3 pF, 300 Ω, 15 pF, built | 83.1° | 96.0° | 66.8° | 74.2° | 70.8° | 74.1° | 1297 ns | 0.9184 |

The built row's in-lock gain is that of the `pump_dc` run below. The 16 pF networks keep the settling but leave 62.8° or less at ff. The built network is the smallest that keeps about 5° above 60° at every condition, and 300 Ω keeps the resistor's cost in in-lock gain near that of the options around it.

At icp 5, which no row judges, the same method gives a least margin of 59.6° at ff against 45.3° before, and 61.3 to 67.1° at the cold crossings against 48.9 to 53.1° (development runs on the circuits of commit 25d8ffd and commit bae4cfd, schematic).

## Results

Every figure below is from the schematic. The figures before are from `signoff sim signoff/leyrelock.toml pump --corner C` on a clean export of commit 25d8ffd, whose pump is that of commit e6e63d3, and for the `pump_dc` rows from the sign-off run of commit e6e63d3. The figures after are from `signoff sim signoff/leyrelock.toml pump --corner C` and `signoff sim signoff/leyrelock.toml pump_dc --corner C` on a clean export of commit bae4cfd. Each `pump` run also ran at 0.665 V and −40 °C, and each `pump_dc` run at 0.665 V and both −40 °C and 125 °C, for the rows held there.

Margin and crossover of the `vcp` servo by code and control level (degrees at MHz):

| Condition | icp | −0.3 V before | −0.3 V after | 0 V before | 0 V after | +0.3 V before | +0.3 V after |
|---|---|---|---|---|---|---|---|
| tt | 10 | 81.6 at 37.3 | 95.7 at 43.4 | 69.8 at 42.9 | 83.1 at 50.5 | 71.3 at 35.8 | 85.4 at 40.1 |
| tt | 16 | 92.0 at 35.8 | 107.1 at 42.3 | 79.1 at 49.4 | 90.2 at 63.3 | 91.9 at 25.6 | 105.5 at 26.4 |
| ss | 10 | 92.5 at 10.1 | 101.0 at 9.4 | 81.8 at 21.1 | 96.0 at 22.7 | 92.8 at 8.2 | 99.7 at 7.5 |
| ss | 16 | 94.6 at 8.6 | 101.7 at 7.9 | 91.8 at 19.4 | 106.1 at 20.6 | 92.9 at 3.8 | 96.0 at 3.4 |
| ff | 10 | 68.6 at 73.4 | 81.2 at 88.5 | 63.5 at 70.4 | 76.9 at 82.7 | 52.1 at 63.9 | 66.8 at 71.8 |
| ff | 16 | 80.4 at 81.0 | 90.5 at 106.3 | 71.0 at 85.1 | 81.3 at 108.1 | 61.6 at 76.4 | 74.4 at 91.6 |
| tt, 0.665 V, −40 °C | 10 | 79.6 at 52.5 | 89.5 at 68.9 | 64.5 at 60.2 | 74.2 at 76.7 | 67.7 at 31.3 | 81.8 at 33.4 |
| tt, 0.665 V, −40 °C | 16 | 91.8 at 52.5 | 100.9 at 75.7 | 71.9 at 73.6 | 76.3 at 100.5 | 90.7 at 20.4 | 102.3 at 19.9 |
| ss, 0.665 V, −40 °C | 10 | 83.7 at 42.6 | 89.7 at 60.2 | 65.2 at 52.0 | 70.8 at 69.2 | 77.7 at 20.9 | 91.8 at 22.3 |
| ss, 0.665 V, −40 °C | 16 | 96.1 at 40.5 | 101.9 at 64.0 | 72.3 at 63.6 | 71.8 at 89.0 | 94.0 at 8.1 | 100.8 at 7.4 |
| ff, 0.665 V, −40 °C | 10 | 74.7 at 65.7 | 87.9 at 78.1 | 62.4 at 71.4 | 75.7 at 84.0 | 60.3 at 43.4 | 74.1 at 45.0 |
| ff, 0.665 V, −40 °C | 16 | 86.6 at 67.8 | 99.5 at 86.1 | 70.0 at 86.7 | 80.1 at 110.2 | 79.1 at 41.1 | 92.7 at 42.4 |

The crossover now runs from 3.4 to 110.2 MHz, against 3.8 to 86.7 MHz, well under the lead pole at ff (332 MHz). Note that a margin above 90° means that the network's lead at crossover is larger than the idle pole's lag.

The other pump figures, with the crossing figures from the same runs:

| Figure | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|
| `servo_margin_deg` | 83.09 | 95.98 | 66.76 | 69.83 | 81.84 | 52.09 |
| `servo_margin_deg`, 0.665 V and −40 °C | 74.24 | 70.81 | 74.11 | 64.52 | 65.2 | 60.31 |
| `servo_crossover_min_mhz` | 26.38 | 3.36 | 71.75 | 25.62 | 3.76 | 63.93 |
| `servo_crossover_max_mhz` | 63.3 | 22.75 | 108.13 | 49.35 | 21.09 | 85.08 |
| `servo_crossover_min_mhz`, 0.665 V and −40 °C | 19.85 | 7.44 | 42.36 | 20.38 | 8.14 | 41.05 |
| `servo_crossover_max_mhz`, 0.665 V and −40 °C | 100.46 | 89.03 | 110.24 | 73.62 | 63.64 | 86.65 |
| `hold_settle_ns` | 850.2 | 890.5 | 724.1 | 756.2 | 790.4 | 642.2 |
| `hold_settle_ns`, 0.665 V and −40 °C | 1004.3 | 1296.5 | 752.1 | 892.3 | 1150.5 | 668.2 |
| `preset_ns` | 570.5 | 802.7 | 389.1 | 570.5 | 802.7 | 389.1 |
| `mismatch_pct` (20 seeds) | 1.3399 | 2.9447 | 1.2202 | 1.3438 | 2.9422 | 1.2221 |
| `pump_offset_ps` | 3.936 | 4.188 | 3.732 | 3.947 | 4.193 | 3.74 |
| `cm_lock_na` | 3.13 | 6.32 | 4.32 | 3.3 | 6.4 | 4.01 |
| `cm_seed_na` | 11.71 | 21.07 | 12.95 | 11.85 | 21.12 | 12.64 |
| `cm_headroom_na` | 90.98 | 53.9 | 127.39 | 90.84 | 53.85 | 127.7 |
| `cm_tau_us` | 1.1735 | 2.0615 | 0.6624 | 1.1703 | 2.0598 | 0.6616 |
| `cm_settle_us` | 3.5677 | 5.9708 | 2.0496 | 3.5616 | 5.9641 | 2.0484 |
| `cm_overshoot_pct` | 0 | 0 | 0 | 0 | 0 | 0 |
| `cm_held_error_mv` | 18.07 | 22.522 | 15.188 | 18.03 | 22.508 | 15.152 |
| `standby_droop_mv` | 2.64 | 0.236 | 3.76 | 2.64 | 0.236 | 3.76 |
| `cmfb_gain_db`, 0.665 V and −40 °C | 25.812 | 25.41 | 26.066 | 25.812 | 25.41 | 26.066 |
| `icp_sigma_pct` | 7.743 | 6.555 | 8.501 | 7.743 | 6.555 | 8.501 |
| `icp_low_share` | 0.8479 | 0.8812 | 0.8331 | 0.8479 | 0.8812 | 0.8331 |
| `icp_high_share` | 1.1538 | 1.1383 | 1.1694 | 1.1538 | 1.1383 | 1.1694 |
| `sys_mismatch_pct` | 0.2662 | 0.1773 | 0.3479 | 0.2658 | 0.1716 | 0.3493 |
| `sys_mismatch_pct`, 0.665 V and −40 °C | 0.2438 | 0.1962 | 0.3176 | 0.2405 | 0.1882 | 0.3186 |
| `sys_mismatch_pct`, 0.665 V and 125 °C | 0.2729 | 0.1773 | 0.3855 | 0.2741 | 0.1716 | 0.3864 |
| `in_lock_gain` | 0.9795 | 0.9736 | 1.0208 | 0.9817 | 0.9713 | 1.023 |
| `in_lock_gain`, 0.665 V and −40 °C | 0.9871 | 0.9995 | 0.9633 | 0.9939 | 1.0052 | 0.9629 |
| `in_lock_gain`, 0.665 V and 125 °C | 0.9565 | 0.9736 | 0.9184 | 0.9565 | 0.9713 | 0.9192 |

Every row that the `pump` and `pump_dc` benches print is still met. The pump current's spread rows are judged at ss only, and the pump current's chain does not pass through the hold network, so its figures are unchanged. The slowest settling from preset, 1.30 µs at ss, 0.665 V and −40 °C, leaves 0.75 µs of the 2.05 µs wait. The `pump` runs printed 388, 373 and 360 s of CPU at tt, ss and ff against 402, 361 and 397 s before, on a shared machine.

The in-lock gain feeds the bandwidth rows of the `model` bench, so that bench and the `loop` bench were run as well, with `signoff sim signoff/leyrelock.toml model --corner C` and `signoff sim signoff/leyrelock.toml loop --corner C` on a clean export of commit 53fc170, against the sign-off run of commit e6e63d3. The loop runs the schematic, and the model runs the behavioural loop with its parameters measured on the schematic at the corner.

| Figure | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|
| `lock_gain_min` (model) | 0.9866 | 0.9750 | 1.0100 | | | |
| `lock_gain_max` (model) | 0.9994 | 1.0162 | 1.0290 | | | |
| `phase_margin` | 61.218° | 63.177° | 58.637° | 61.192° | 63.205° | 58.539° |
| `bandwidth_low` | 6.8256 MHz | 5.4474 MHz | 9.1914 MHz | 6.8472 MHz | 5.4352 MHz | 9.217 MHz |
| `bandwidth_high` | 11.3232 MHz | 8.3384 MHz | 15.1738 MHz | 11.3494 MHz | 8.3147 MHz | 15.3079 MHz |
| `random_jitter` | 3.0772 ps | 3.5403 ps | 2.7142 ps | 3.0691 ps | 3.5412 ps | 2.7143 ps |
| `relock` | 60 ns | 152 ns | 112 ns | 60 ns | 152 ns | 112 ns |
| `lock` | 1 | 1 | 1 | 1 | 1 | 1 |
| `static_phase_error` | 0.614 ps | 0.341 ps | 0.439 ps | 0.611 ps | 0.316 ps | 0.439 ps |
| `reference_spur` | −74.58 dBc | −98.53 dBc | −77.93 dBc | −74.55 dBc | −98.56 dBc | −77.9 dBc |
| `power` | 1.821 mW | | | 1.821 mW | | |
| `model_agreement` | 1.02% | 1.58% | 1.88% | 1.14% | 1.55% | 2.0% |

Every binding row of both benches is met. The stretch rows of a tight bandwidth are missed where they were before, at tt and ff for the high end (11.3232 and 15.1738 MHz against 11.3 MHz) and at ss for the low end (5.4474 MHz against 5.66 MHz). The runs printed 272, 276 and 330 s of CPU for the model and 410, 490 and 441 s for the loop at tt, ss and ff.
