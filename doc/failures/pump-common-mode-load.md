# Pump common-mode load in lock

The CMFB first drove the outputs through two 10 MΩ resistors. In lock the pump puts common-mode charge into both outputs during the UP and DN overlap, because the servo offset leaves each side's source and sink a little apart, and the switch edges add a few nanoamperes of their own. With lock-like pulses and the 85 ps overlap of the PFD at ss, the 20 seeds asked for up to 91 nA of common-mode current, while the amplifier could push only 16 nA through 10 MΩ (12 MΩ at ss) with its output at a rail. The common mode would then have walked away over tens of microseconds, which a short loop run does not show.

The resistors then became 2 MΩ, and the amplifier could supply 78 nA at ss. Their differential load (75 nA at vd = 0.3 V) takes back most of the charge that the switches move into the differential on every pulse, so the pump's own static offset fell from about 8 to 12 ps to under 5 ps at the window edges. The load of the worst seeds comes from the same large servo offsets that set the seeded mismatch (see Seeded UP/DN mismatch at the slow corner). In a schematic run of that design (`python3 bench/pump.py --dev ss`), seeds 5 and 17 asked for 79 and 97 nA, so the headroom at ss was −19 nA. The amplifier was the limit there, not the resistors. At 30 mV of common-mode error its output reached only 0.165 and 0.49 V, because the sense pairs drove the output directly and stopped at their own source nodes, about 0.17 V in from each rail.

## Folded output stage

The amplifier now folds each pair's sense current through a second mirror (`fold_n`, `fold_p`), so that only the two load devices drive the output. Its output reaches 0.06 and 0.60 V at ss for 30 mV of error. The loads and their diodes have 24 fins and the fold mirrors 12, which keeps them near weak inversion with a small knee. The input pairs, the tails and the 2 MΩ pair are unchanged, so the differential load and what it takes back stay as they were. The stage adds four devices (the pump now has 63) and 20 µA of supply current.

The figures below come from the schematic. Each corner's figures are from `python3 bench/pump.py --dev CORNER --workdir DIR`, and the gain at 0.665 V and −40 °C from the same bench with `--dev ss@-40`. That gain is 25.4 dB, against 24.0 dB for the earlier amplifier in the bench's own gain measurement at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| `cmfb_range_na` | 168.9 | 123.2 | 231.0 |
| `cm_seed_na` | 27.3 | 53.1 | 27.3 |
| `cm_headroom_na` | 141.7 | 70.1 | 203.7 |
| `mismatch_pct` | 2.87 | 5.62 | 2.97 |
| `sys_mismatch_pct` | 0.343 | 0.256 | 0.515 |
| `pump_offset_ps` | 4.31 | 3.65 | 4.76 |
| `preset_ns` | 570 | 802 | 389 |
| `standby_droop_mv` | 0.73 | 7.77 | 1.40 |
| `cmfb_gain_db` | 24.7 | 21.6 | 26.2 |

Note that the seeded figures in this table are not comparable with earlier runs. The bench draws one threshold offset after another for the servo copies, the amplifier and then the pump's own devices, so the four new devices shift the draws of every device that follows, and the worst seeds at ss no longer ask for 97 nA. A copy of the bench that draws the four new devices from a separate stream, which leaves every other device with its earlier offset, gives the "now" columns below. The "before" columns are the committed bench on the earlier amplifier, at the same corners. Because the amplifier only sets the common mode, its own offsets barely move the seeded mismatch or the common-mode load.

| Figure, earlier draws | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| `cm_seed_na` | 56.0 | 55.9 | 97.4 | 97.4 | 47.4 | 47.4 |
| `cm_headroom_na` | 58.3 | 113.0 | −19.2 | 25.8 | 105.4 | 183.6 |
| `mismatch_pct` | 3.50 | 3.48 | 6.28 | 6.28 | 3.44 | 3.40 |

With the worst load seen in any run (97 nA at ss), the margin at ss is 26 nA. The 2.4 MΩ of a resistor at ss caps what any amplifier output can supply at 30 mV of error near 150 nA, so little more can be had without lowering the resistors.

The systematic mismatch at ff moved from 0.510% to 0.515%. The bench holds both outputs, so the common-mode loop is open in that sweep and the amplifier's output sits wherever its offset puts it. Its common-mode current then passes the NMOS switch of the higher output, whose resistance is larger, and a small part of it becomes differential. The new stage leaves its output 20 mV higher than before in that sweep at ff, and lower at tt and ss, where the figure fell slightly.

The transistor loop at tt (`python3 bench/loop.py --dev tt`, on the schematic) still locks. It reads a static phase error of 1.34 ps and 0.743 mW, against 1.40 ps and 0.729 mW for the earlier amplifier in the same run, and holds the common mode between 348.6 and 351.2 mV over its 404 ns.

## Current devices on each output

Current devices that drive each output on their own, set by the amplifier against a fixed opposite current, were not used. In a DC sweep at ss, a `pmos_lvt` device of 40 nm and two fins carrying 150 nA has a gm/I of about 25 /V, so the bench's 15 mV of threshold offset moves its current by about 37% (one sigma). With a source and a sink of that size on each output, the seeded differential current would have a sigma near 60 nA, which is several picoseconds of static phase error and adds up to about 0.5% to the seeded mismatch at icp 16. The resistors split the amplifier's current between the outputs with no mismatch of their own.

The pair was later raised to 3.3 MΩ, because its differential load read as 0.55% of UP/DN mismatch at ff (see Systematic mismatch at the hot low-supply crossing).
