# Systematic mismatch read during the servo slew

The seed-free sweep holds UP for 0.9 ns and then DN for 0.9 ns, and first read each phase over its last 0.5 ns, from 0.4 ns after the edge. On the schematic at ff (`signoff sim signoff/leyrelock.toml pump_dc --corner ff`) this gave a `sys_mismatch_pct` of 0.516% at icp 10 and −0.3 V, above the 0.5% that the plan allows for the systematic mismatch.

The excess was not a current mismatch. When a phase opens a side's hold, the servo of that side loses its balanced idle node and its output slews to a rail. The output is the drain of the input device whose gate is on the held output, so the slew couples into that output through the device's gate-drain capacitance for about 0.9 ns. At ff the DN current on `vcp` still moved by 0.4 µA between 0.3 and 0.7 ns after the edge. A run with each phase held for 2.9 ns, read over windows that start 0.4, 0.9, 1.4, 1.9 and 2.4 ns after the edge, showed the differential current settled to within 0.2 nA from 0.9 ns on at tt, ss, ff and ss at −40 °C (icp 10, −0.3 V).

Each phase is now held for 1.5 ns and read over its last 0.5 ns, which starts 1.0 ns after the edge. The circuit is unchanged. The charge that the slew moves on each pulse stays in the lock-pulse offset (`pump_offset_ps`), which integrates every cycle whole. Note that the seeded sweep of the pump bench uses the same windows, so its figures moved a little as well.

The figures below are from the schematic, each from `signoff sim signoff/leyrelock.toml pump_dc --corner C`, with `--at vdd=0.665 --at temp=-40` for the cold low-supply column.

| Corner | Earlier windows | Windows from 1.0 ns | At 0.665 V and −40 °C, from 1.0 ns |
|---|---|---|---|
| tt | 0.344% | 0.211% | 0.176% |
| ss | 0.256% | 0.192% | 0.168% |
| ff | 0.516% | 0.300% | 0.216% |

At tt and ff the worst point is icp 10 at −0.3 V, where the common-mode resistors' differential load (about 90 nA at ff) adds to an excess of UP over DN. Part of that excess is the charge that each track switch leaves on its hold capacitor when it opens. With 2 pF hold capacitors in a copy of the deck, the ff figure with the earlier windows fell from 0.516% to 0.453%. The hold capacitors were left at 1 pF, since the sweep meets 0.5% without the change.

The hold capacitors are now 2 pF, with lvt track switches (see Systematic mismatch at the hot low-supply crossing).

Each phase is now held for 2.5 ns and read with a settling check (see Systematic mismatch with the passives 20% high).
