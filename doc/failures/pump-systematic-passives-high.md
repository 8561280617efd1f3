# Systematic mismatch with the passives 20% high

At ff with every resistor and capacitor 20% high, the seed-free sweep read 0.671% at icp 10 and −0.3 V, above the 0.5% of the own row `pump_systematic` (`signoff sim signoff/leyrelock.toml pump_dc --corner ff --at rscale=1.2 --at cscale=1.2`, schematic). The same crossing read 0.239% before the idle nodes and the sink gates had their hold capacitors. With the capacitors alone 20% high, icp 10 read 0.801% at −0.3 V and 0.416% at 0 V, so the capacitors added an offset of about 0.4% to the usual V shape of the common-mode pair's load.

The excess was not a mismatch of the pump. It was a current still moving in the DN window of the sweep.

## Cause

The sweep held UP for 1.5 ns and then DN for 1.5 ns, and read each phase over its last 0.5 ns. The UP phase leaves each idle node at a rail (`idle_p` at ground, `idle_n` at the supply), so in the DN phase each idle node swings across the whole supply on the pump current, twice the swing of the UP phase, which starts from the balanced idle node. Its hold capacitor is 35 fF times the capacitor scale, and at icp 10 the pump current (31 µA) takes about 1 ns to move 42 fF across 0.735 V. While the `vcp` side's idle node rises, the source on that side drags its drain (`top_p`) up with it, and through its gate-drain capacitance lifts the shared source gate (`ib_cp`) by 0.64 mV. The source on the `vcn` side then delivers less current into `vcn` until the swing ends.

A copy of the sweep with one pump at 0 V and icp 10, each phase held for 5 ns, was run on the ff development corner of `bench/pump.py` with the header's `rscale` and `cscale` set to 1.2 and to 0.8 (the corner's own). The table gives the mismatch read over 0.5 ns windows that start at a given time after each phase's edge.

| Window starts after the edge | R and C 20% high | ff |
|---|---|---|
| 0.5 ns | 2.30% | 1.75% |
| 0.75 ns | 1.24% | 0.248% |
| 1.0 ns (earlier sweep) | 0.395% | 0.002% |
| 1.25 ns | 0.000% | 0.004% |
| 1.5 ns | 0.012% | 0.006% |
| 2.0 ns (sweep now) | 0.005% | 0.007% |
| 3.0 ns | 0.002% | 0.008% |
| 4.5 ns | 0.005% | 0.008% |

The copy also wrote the node voltages, and with the passives 20% high `ib_cp` stood 0.64 mV above its idle value at 2.3 and 2.6 ns and came back within 0.01 mV by 3.0 ns. In the DN phase both idle nodes came within 1 mV of their rails 1.28 ns after the edge with the capacitors 20% high and 0.89 ns after it at ff. In the UP phase they took 0.8 and 0.57 ns. The window from 1.0 ns caught the last part of the swing. In it the current into `vcn` read 31.83 µA against 32.09 µA once settled, while the current out of `vcp` was within 2 nA of its settled value. Both sink gates stayed within 0.1 mV of their tracked value through the whole run, so neither their Miller kicks nor the zero resistor played a part, which agrees with the crossing run with the zero resistor shorted (0.685%).

In lock no idle node swings across the supply. Each pulse starts from the balanced idle node and moves it by about 15 mV, so the pump's static mismatch is the settled current.

## Fix

The circuit is unchanged. The sweep now holds each phase for 2.5 ns and reads it over its last 0.5 ns, which starts 2.0 ns after the edge, and it reads the 0.5 ns before the window as well. A point whose UP or DN differential current differs from its mean over that earlier window by more than 0.05% (a tenth of the row's limit) makes the bench fail. The in-lock gain, the pump bench's seeded sweep and the pump currents that the loop and model benches take from the same sweep read their currents from the same later windows.

Each sweep deck runs 5.1 ns instead of 3.1 ns. The `pump_dc` bench took 92 to 140 s of CPU a run in the runs below, against 70 to 113 s with the earlier sweep, all on a machine busy with other runs.

## Results

Every figure is from the schematic, from `signoff sim -j 1 signoff/leyrelock.toml pump_dc --corner C` with the `--at` shown. The earlier figures come from the same command on the earlier sweep, at commit 689245e for the crossing and at commit 57541eb for the rest, where the tt and ss runs were made without `-j 1`. Both commits have the same pump and the same sweep.

| Run | Earlier sweep | Sweep now |
|---|---|---|
| ff, R and C 20% high | 0.671% | 0.235% |
| ff, R and C 20% high, 0.665 V and −40 °C | 0.428% | 0.213% |
| ff, R and C 20% high, 0.665 V and 125 °C | 0.419% | 0.237% |
| ff | 0.349% | 0.350% |
| ff, 0.665 V and −40 °C | 0.316% | 0.318% |
| ff, 0.665 V and 125 °C | 0.389% | 0.389% |
| tt | 0.308% | 0.265% |
| tt, 0.665 V and −40 °C | 0.251% | 0.241% |
| tt, 0.665 V and 125 °C | 0.299% | 0.269% |
| ss | 0.344% | 0.162% |
| ss, 0.665 V and −40 °C | 0.368% | 0.191% |
| ss, 0.665 V and 125 °C | 0.344% | 0.162% |

At ff the capacitors are 20% low and the figures barely move. The ss corner carries the 20% high capacitors of its own, so its figure held the same error. There icp 10 read 0.179% at 0 V and 0.344% at −0.3 V with the earlier sweep, and now reads 0.003% and 0.158%. In every run below the sweep now gives a V shape whose two ends agree within 0.013% and whose point at 0 V reads 0.007% or less, so what is left is the common-mode pair's differential load. The largest drift between the two windows of any point in these runs was 0.008%, at the crossing.

At the crossing icp 10 now reads 0.227, 0.157, 0.078, 0.004, 0.086, 0.165 and 0.235% from −0.3 to +0.3 V, the V shape of the common-mode pair's load alone, close to the 0.225 to 0.247% read with the resistors alone 20% high. The in-lock gain, which divides by the held current, moved by 0.0015 at ss and by 0.0002 or less in every other run.

The pump bench's seeded sweep was not rerun in full. Its 20 seeded decks at icp 16 were run through the new sweep on the ss development corner of `bench/pump.py` (schematic). Each passed the settling check, with a largest drift of 0.010% (seed 3), and the worst seed read 2.864% (seed 13).

The seeded sweep of the `pump` bench uses the same windows. Its instances drift by up to 0.085% into the window at tt and ff (seed 1 and seed 3 at icp 16 in the sign-off run of commit bcefd46, which failed on them), against a row of 4%, so the seeded sweep's settling limit is 0.4%, a tenth of its row as 0.05% is of the seed-free one.
