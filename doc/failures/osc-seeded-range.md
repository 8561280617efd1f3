# Tuning range on seeded dies

The ring current passed from the bias core through `nmo1`, the band DAC's reference, units and base, and the summing diode `nm_sum` to the four tails, each copy a single device or a few. With 15 mV on one device at ss, the ring current at band 31 and +0.3 V moved by 18.6% (`nm_sum`), 17.4% (reference), 5.5% (each tail) and 5.7% (unit 4), 29% σ in all by root sum square, and 43% at ss and −40 °C, where the copies sit deeper in weak inversion. Band 0 at −0.3 V moved by 40% at ss and 59% at ff and −40 °C. The seed-free range kept only 7% above 4.0 GHz at ss and 125 °C, so slow dies lost the top of the range.

## Attempts

Each attempt was read with 20 seeds of 15 mV σ on every device of the bias, band DAC, V2I and the four cells, one transient a seed for the frequency and the tails' mean current over the measured cycles (development corners, schematic). The current spread of attempt 1 comes from operating points instead. The seeds of the study scripts and of the benches differ, and every change of instance count draws the offsets anew.

| Attempt | Change | Ring current σ at ss, 125 / −40 °C | Slowest die at ss, 125 / −40 °C | Fastest die at ff, 125 / −40 °C | Cost |
|---|---|---|---|---|---|
| 1 | `nm_sum` in 16, reference in 7, each tail in 9, the units and base in 1 to 3-fin instances | 13.5 / 17.9% | 3.54 GHz at 125 °C | not run | none seed-free |
| 2 | also the core and `nmo1` in single fins, `nm_sum` in 80, each tail in 36, the cells' loads and pairs in 8 and 4, reference at 19 fins and base at 9 for a wider span | 6.5 / 9.3% | 4.18 / 4.15 GHz | 2.39 / 2.37 GHz | V2I tails on the denser reference raised the bandwidth at ff to 16.65 MHz (limit 16) |
| 3 | V2I tails back to their old current | 6.8 / 9.5% | 4.03 / 3.94 GHz | 2.33 / 2.24 GHz | band 7 drifted 117 MHz with temperature at ff, leaving 1.4 MHz of control window with the passives at +20% |
| 4 | reference fed 100 µA into 40 single fins, base back at 11 fins | 5.1 / 7.0% | 4.14 / 4.06 GHz | 2.40 / 2.44 GHz | none found at ff and ss |

The first seeded transients showed that the ring current alone did not rank the dies. One seed at 0.945 of the seed-free current ran at 0.794 of its frequency, and the offsets of one of its cells alone slowed it by 6%, those of the whole-width diode loads of all four cells by 6.4%. Each load is now eight instances, and the seeds' frequencies follow their currents within about 2%. The `ring_top` and `ring_bottom` benches therefore read every seed's current at the operating point and run only the four most extreme seeds as transients. A transient of every seed of attempt 4 found the same worst seed at all four conditions (seeds 19 and 7 at ss, 16 at ff) and the same frequencies within 0.05%, at a third of the CPU.

The base sets where the slvt share compensates the ring's temperature drift, and nine fins in place of eleven gave the low bands 117 MHz of drift from −40 to 125 °C at ff. Raising the reference's density instead lifts every unit by 5% and leaves the base share as it was.

## Built

Attempt 4 is built. The sign-off run of commit e6e63d3 (schematic) read the slowest die at ss at 4.06 and 4.14 GHz (−40 and 125 °C) and the fastest at ff at 2.44 and 2.40 GHz, with the ring current spreading by 6.64 and 4.97% at ss over operating points. The slowest die at ss and −40 °C keeps only 1.4% above 4.0 GHz. The V2I's tails sit on the band DAC's gate and lose a fin a side against the denser reference, so its gain over the window is within 1.5% of what it was (V2I bench at ff). Seed-free decks merge the instances, and the loop still simulates 349 devices. The seeded oscillator has 539 device instances against 65, and the bias 160 against 100.

The remaining spread at ss and −40 °C comes from the reference (about 4%), `nm_sum` (3.8%), the bias core (3.8%) and the tails (2.9%). Below that each copy needs a longer channel or degeneration, which moves the seed-free temperature drift of the bands. The V2I's tails leave no headroom for the reference's degeneration at −0.3 V.

## Oscillator rows at the crossings

The sign-off runs judge the oscillator rows at both temperature ends of each corner, ss at −40 °C among them. The other three crossings of `make crossings` were rerun for the `osc` bench alone on the built circuit (`signoff sim signoff/leyrelock.toml osc --corner C --at ...`, schematic, commit 4ad0301), and every row held:

| Crossing | Band 0 at −0.3 V | Band 31 at +0.3 V | Least overlap | Least window margin |
|---|---|---|---|---|
| ff, 0.665 V, 125 °C | 2.08 GHz | 5.78 GHz | 75.0% | 152.0 MHz |
| ss, R and C at −20% | 1.56 / 1.67 GHz | 5.57 / 5.26 GHz | 77.3% | 23.6 MHz at 125 °C |
| ff, R and C at +20% | 1.78 / 1.89 GHz | 4.95 / 4.91 GHz | 72.2% | 54.4 MHz at 125 °C |

Where a cell holds two figures, −40 °C comes first. The margin tables of the datasheet at the crossings still come from `make crossings` at commit 689245e.
