# Systematic mismatch at the hot low-supply crossing

At ff with 0.665 V and 125 °C the seed-free sweep read 0.589% at icp 10 and −0.3 V, above the 0.5% of the own row (`signoff sim signoff/leyrelock.toml pump_dc --corner ff --at vdd=0.665 --at temp=125`, schematic). The nominal corners met the row only because two errors of opposite sign cancelled there.

## Cause

Each point of the sweep was split into the static differential load, read in the idle window before UP, and the rest. Copies of the pump cell with one change each were swept at the same corners. At ff, 0.665 V and 125 °C, icp 10 and −0.3 V, the 0.589% was made up as follows.

| Part | Share | How it was found |
|---|---|---|
| Differential load of the 2 MΩ common-mode pair (vd over 4 MΩ, 90 nA with the resistors 20% low) | +0.55% | Idle current, and a copy with 2 GΩ resistors |
| Park resistors, which leave every output switch weaker than its idle switch | −0.19% | Copy with 2 MΩ park resistors |
| Kick and leakage of the track switches on the 1 pF hold capacitors | +0.12% | Constant over the window, gone with 20 pF |
| Leakage of the idle side's output switch | +0.16% | Device currents in the held phases |

The load flows whether UP, DN or neither is asserted, but the sweep reads the current into the held outputs, so it counts as mismatch. Alone it is 0.55% at ff and 0.44% at tt at the window edges, for any pump.

The park resistors (200 kΩ) load the transmission gates, so an asserted gate signal is about 3% short of its rail while the idle switches see full rails. An output switch then drops more than its idle switch did while the servo balanced the side. Near the window edges the PMOS switch of the low output and the NMOS switch of the high output run in weak inversion, where 20 mV of gate drive moves the drop by several millivolts. The error has the opposite sign to the load and is strongest when cold (−0.37% at ff and −40 °C), so the cold corners passed and the hot crossing did not.

While one device of a side drives its output, the other device pulls the idle node to a rail, and the output switch on the idle side leaks across nearly the whole supply. At ff and 125 °C the lvt PMOS switches leak 203 nA at 0.18 V and 282 nA at 0.48 V, and the difference across the window reads as mismatch of the same sign as the load.

## Fix

| Change | Reason |
|---|---|
| Park resistors replaced by four rvt park devices, off while the pump is enabled | Output and idle switches see the same gate levels |
| Common-mode pair 2 MΩ to 3.3 MΩ | Load share 0.34% at ff, CMFB range at ss still above the seeded load |
| PMOS steering switches lvt 32 fins to rvt 44 fins | Off leakage about a quarter, drop at the top of the window 14.2 against 15.4 mV at tt and icp 16 |
| Hold capacitors 1 pF to 2 pF, track switches slvt to lvt | Constant part of the mismatch from 0.12% to about 0.03% |

The park devices are placed after the preset buffer, so that the pump bench draws the same threshold offsets for every earlier device and its seeded figures stay comparable with earlier runs.

## Attempts

Each attempt is a copy of the tree. Its systematic figure comes from the bench's own sweep at the crossing, and its ss figures from `python3 bench/pump.py --dev ss` (attempts 1 and 2) or `signoff sim signoff/leyrelock.toml pump --corner ss` (attempts 3 and 4), all on the schematic. The unchanged pump reads 5.66% seeded in both.

| Attempt | Systematic, ff 0.665 V 125 °C | Seeded at ss | Offset at ss | Headroom at ss | Result |
|---|---|---|---|---|---|
| 1: park 2 MΩ, pair 3 MΩ, 2 pF lvt hold, steering switches at 40 nm | 0.377% | 6.42% | 12.3 ps | 21 nA | rejected, seeded worse |
| 2: as 1 with 16-fin switches at 20 nm | 0.425% | 7.72% | 2.1 ps | 29 nA | rejected, seeded worse |
| 3: park devices, pair 3.3 MΩ, 2 pF lvt hold, rvt PMOS switches of 48 fins | 0.418% | 5.26% | 10.1 ps | 31.9 nA | rejected, see below |
| 4: as 3 with rvt PMOS switches of 44 fins | 0.416% | 5.37% | see Results | see Results | kept |

In attempt 3 the seeded deck of seed 7 at ff stopped with "timestep too small" at the UP to DN swap (`signoff sim signoff/leyrelock.toml pump --corner ff`), and ran to the end with 32, 40, 44 or 56 fins or with a 2 ps step. The unchanged design had run well over a hundred seeded decks without such a stop. With 44 fins every seeded deck at tt, ss and ff ran to the end.

Halving the switch width to length ratio cut the leakage, but the drop at the knee of the sink at the low output grew and the seeded mismatch with it. Two further copies were swept but not kept: switches unchanged with 2 MΩ park resistors (0.518% at the crossing), and every steering switch rvt of 48 fins (0.412%, but 39 nA of common-mode current in lock at ss, which left 7 nA of headroom).

The 2 MΩ park resistors of attempt 1 also let the parked gates drift with the leakage of the open transmission gates, which raised the standby droop at ss from 6.0 to 13.9 mV. The park devices of attempts 3 and 4 hold them at the rails, and the droop at ss fell to about 0.3 mV.

## Results

Every figure below is from the schematic. The systematic mismatch comes from `signoff sim signoff/leyrelock.toml pump_dc --corner tt,ss,ff`, which also runs the cold low-supply row, and from the same command with `--at vdd=0.665 --at temp=125`. The earlier figures are those of the sign-off run of commit 866908c, except the hot column, which comes from the same command on the unchanged pump (ff) and from a copy of its sweep (tt).

| Corner | Nominal | 0.665 V, −40 °C | 0.665 V, 125 °C | Earlier, in the same order |
|---|---|---|---|---|
| tt | 0.286% | 0.253% | 0.286% | 0.211, 0.176, 0.360% |
| ss | 0.169% | 0.192% | 0.169% | 0.192, 0.168, 0.192% |
| ff | 0.391% | 0.343% | 0.416% | 0.300, 0.216, 0.589% |

At the other crossings the sweep reads 0.338% at ss with R and C 20% low and 0.261% at ff with R and C 20% high. The pump bench figures come from `signoff sim signoff/leyrelock.toml pump --corner C`, with the CMFB gain from its run at 0.665 V and −40 °C.

| Figure | tt | ss | ff | ss before |
|---|---|---|---|---|
| `pump_offset_ps` | 7.23 | 9.48 | 6.34 | 6.77 |
| `mismatch_pct` (20 seeds) | 2.82 | 5.37 | 2.54 | 5.66 |
| `cm_headroom_na` | 72.3 | 39.0 | 90.6 | 71.4 |
| `cm_lock_na` | 19.8 | 3.6 | 38.1 | 12.3 |
| `preset_ns` | 571 | 803 | 389 | 803 |
| `standby_droop_mv` | 2.64 | 0.34 | 3.76 | 6.01 |
| `cmfb_gain_db` | 25.8 | 25.4 | 26.1 | 25.4 |

The static offset grew by about 3 ps at the window edges, because the higher resistors take back less of the pulse charge, and the CMFB range fell with the resistors. The seeded mismatch at ss is still above the specification's 4%.
