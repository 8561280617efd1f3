# Tuning range on seeded dies

The ring current passed from the bias core through `nmo1`, the band DAC's reference, units and base, and the summing diode `nm_sum` to the four tails, each copy a single device or a few. With 15 mV on one device at ss, the ring current at band 31 and +0.3 V moved by 18.6% (`nm_sum`), 17.4% (reference), 5.5% (each tail) and 5.7% (unit 4), 29% σ in all by root sum square, and 43% at ss and −40 °C, where the copies sit deeper in weak inversion. Band 0 at −0.3 V moved by 40% at ss and 59% at ff and −40 °C. The seed-free range kept only 7% above 4.0 GHz at ss and 125 °C, so slow dies lost the top of the range.

## Attempts

Each attempt was read with 20 seeds of 15 mV σ on every device of the bias, band DAC, V2I and the four cells, one transient a seed for the frequency and the tails' mean current over the measured cycles (development corners, schematic). The current spread of attempt 1 comes from operating points instead. The seeds of the study scripts and of the benches differ, and every change of instance count draws the offsets anew. Attempt 5 was read with the `ring_top` and `ring_bottom` benches themselves, an operating point a seed and transients of the four most extreme.

| Attempt | Change | Ring current σ at ss, 125 / −40 °C | Slowest die at ss, 125 / −40 °C | Fastest die at ff, 125 / −40 °C | Cost |
|---|---|---|---|---|---|
| 1 | `nm_sum` in 16, reference in 7, each tail in 9, the units and base in 1 to 3-fin instances | 13.5 / 17.9% | 3.54 GHz at 125 °C | not run | none seed-free |
| 2 | also the core and `nmo1` in single fins, `nm_sum` in 80, each tail in 36, the cells' loads and pairs in 8 and 4, reference at 19 fins and base at 9 for a wider span | 6.5 / 9.3% | 4.18 / 4.15 GHz | 2.39 / 2.37 GHz | V2I tails on the denser reference raised the bandwidth at ff to 16.65 MHz (limit 16) |
| 3 | V2I tails back to their old current | 6.8 / 9.5% | 4.03 / 3.94 GHz | 2.33 / 2.24 GHz | band 7 drifted 117 MHz with temperature at ff, leaving 1.4 MHz of control window with the passives at +20% |
| 4 | reference fed 100 µA into 40 single fins, base back at 11 fins | 5.1 / 7.0% | 4.14 / 4.06 GHz | 2.40 / 2.44 GHz | none found at ff and ss |
| 5 | units 1 to 4 with 1, 1, 2 and 4 more single fins of lvt and of rvt, which widens the span | 5.03 / 6.66% | 4.23 / 4.15 GHz | 2.40 / 2.39 GHz | up to 18 MHz less window margin where unit1 switches on, least overlap at ff 64% against 73% |

The first seeded transients showed that the ring current alone did not rank the dies. One seed at 0.945 of the seed-free current ran at 0.794 of its frequency, and the offsets of one of its cells alone slowed it by 6%, those of the whole-width diode loads of all four cells by 6.4%. Each load is now eight instances. The `ring_top` and `ring_bottom` benches read every seed's current at the operating point and run only the four most extreme seeds as transients. How closely the frequencies follow the currents is given under Seeds the benches do not run. A transient of every seed of attempt 4 found the same worst seed at all four conditions (seeds 19 and 7 at ss, 16 at ff) and the same frequencies within 0.05%, at a third of the CPU.

The base sets where the slvt share compensates the ring's temperature drift, and nine fins in place of eleven gave the low bands 117 MHz of drift from −40 to 125 °C at ff. Raising the reference's density instead lifts every unit by 5% and leaves the base share as it was.

## Built

Attempt 5 is built (commit 62d15f7). Units 1 to 4 of the band DAC hold 7, 13, 23 and 49 fins of lvt and as many of rvt, against 6, 12, 21 and 45, the added fins as single-fin instances. Band 0 has every unit off and reads as before. Seed-free, band 31 at +0.3 V draws 5.0% more ring current at ss and −40 °C (1804.5 against 1718.1 µA) and runs 3.8% faster (4.660 against 4.490 GHz), and at ss and 125 °C 5.5% more current and 3.6% faster (4.541 against 4.384 GHz). These figures are the seed-free ring of `ring_top`, from development runs at commit 25d8ffd (`python3 bench/ring_seeds.py --end top --dev ss@-40`, and `ss@125`) and the bench runs below, schematic.

The LSB has no finer fin to scale by, so the span grows where unit1 switches on (bands 1 to 2, 5 to 6 and every fourth band after), whose step is now a third of an LSB larger than the others. That step sets the least window margin at most conditions (band 5 at ff and at tt and −40 °C, band 21 at ss and 125 °C) and takes up to 18 MHz of it. A first try with 1, 1 and 2 fins on units 2 to 4 alone lifted band 31 by 1.95% at ss and −40 °C (seed-free, development run, not committed), with the same larger step at unit2's transitions.

Each figure after comes from `signoff sim signoff/leyrelock.toml BENCH --corner C --out build/sim/NAME -j 1` at commit 62d15f7 (schematic, `model` on the model), the passive rows with `--at rscale=0.8 --at cscale=0.8 --at temp=-40,125` at ss and `--at rscale=1.2 --at cscale=1.2 --at temp=-40,125` at ff. Each figure before comes from the sign-off run of commit e6e63d3, whose circuit is that of commit 25d8ffd, except the window band and drift, which come from `python3 bench/osc.py --window --dev C@T` at commit 25d8ffd (development runs, schematic). Where a cell holds two figures, −40 °C comes first.

| Figure | Bench | tt, before → after | ss, before → after | ff, before → after |
|---|---|---|---|---|
| `range_low` (GHz) | `osc` | 1.68 / 1.81 → 1.68 / 1.81 | 1.35 / 1.48 → 1.35 / 1.48 | 2.11 / 2.20 → 2.11 / 2.20 |
| `range_high` (GHz) | `osc` | 5.32 / 5.17 → 5.52 / 5.36 | 4.49 / 4.38 → 4.66 / 4.54 | 6.32 / 6.08 → 6.55 / 6.29 |
| `band_overlap` (%) | `osc` | 81.0 / 74.1 → 75.2 / 65.6 | 82.7 / 75.8 → 80.4 / 73.0 | 79.6 / 72.8 → 73.0 / 64.0 |
| `window_margin` (MHz) | `osc` | 140 / 125 → 126 / 115 | 141 / 109 → 138 / 94.2 | 195 / 123 → 178 / 105 |
| Band of the least margin | `osc` | 6 / 15 → 5 / 15 | 15 / 22 → 7 / 21 | 6 / 6 → 5 / 5 |
| `drift_max_mhz` | `osc` | 26.8 / 26.3 → 24.7 / 26.1 | 47.2 / 47.3 → 48.7 / 43.0 | 30.1 / 28.5 → 30.0 / 28.5 |
| `band_settle_enable` (ns) | `osc` | 33.7 / 35.9 → 33.7 / 35.9 | 58.3 / 57.9 → 58.3 / 57.9 | 20.2 / 22.3 → 20.2 / 22.3 |
| `band_settle_code` (ns) | `osc` | 0.0275 / 0.0375 → 0.0275 / 0.0375 | 0.0275 / 0.0375 → 0.0275 / 0.0375 | 0.0275 / 0.0375 → 0.368 / 0.0375 |
| `window_margin_passives_low` (MHz) | `osc_window` | | 219 / 23.6 → 215 / 31.1 | |
| `window_margin_passives_high` (MHz) | `osc_window` | | | 74.3 / 54.4 → 61.1 / 39.1 |
| `range_high_seeds` (GHz) | `ring_top` | | 4.06 / 4.14 → 4.15 / 4.23 | |
| `ring_current_spread` (%) | `ring_top` | | 6.64 / 4.97 → 6.66 / 5.03 | |
| `range_low_seeds` (GHz) | `ring_bottom` | | | 2.44 / 2.40 → 2.39 / 2.40 |
| `v2i_gain_spread` | `v2i` | 1.63 → 1.63 | 1.43 → 1.43 | 1.73 → 1.73 |
| `supply_jitter` (ps) | `supply` | 5.19 → 5.21 | 5.07 → 5.01 | 5.82 → 5.83 |
| `supply_jitter_vdd` (ps) | `supply` | 0.528 → 0.543 | 1.17 → 1.17 | 0.283 → 0.286 |
| `phase_margin` (deg) | `model` | | | 58.5 → 58.6 |
| `bandwidth_low` (MHz) | `model` | | | 9.22 → 8.93 |
| `bandwidth_high` (MHz) | `model` | | | 15.31 → 15.25 |

Every row holds. After the change the highest bandwidth at ff is at N = 10 on band 1, which has only unit0 on and runs as before. Code settling at ff and −40 °C now reads 0.37 ns after the full-scale step up, against the 32 ns of the search step. The seeded offsets were drawn anew with the 16 added instances, so the slowest die at ss is another seed (19 at −40 °C, 7 at 125 °C). The seeded oscillator holds 555 device instances, and the seed-free decks merge the added fins into their units, so the loop still simulates 349 devices.

The remaining spread at ss and −40 °C comes from the reference (about 4%), `nm_sum` (3.8%), the bias core (3.8%) and the tails (2.9%), from the study runs of attempt 4. Below that each copy needs a longer channel or degeneration, which moves the seed-free temperature drift of the bands. The V2I's tails leave no headroom for the reference's degeneration at −0.3 V.

## Seeds the benches do not run

Seeds 101 to 120 were each run as a transient at both ends of the range, on the circuit before (commit 25d8ffd) and after (commit 62d15f7), by a study script that calls the bench's own deck, operating point and transient (development runs, schematic). The mean less three sigma at the top, and plus three sigma at the bottom, is taken over the 20 transients. The residual is the largest distance of a seed's frequency from a line fitted to all 20 against their currents.

| Condition | Extreme die, before → after | Three-sigma end, before → after | Largest residual, before → after |
|---|---|---|---|
| ss, −40 °C, slowest | 4.152 → 4.442 GHz | 4.015 → 4.191 GHz | 1.84 → 2.03% |
| ss, 125 °C, slowest | 4.173 → 4.419 GHz | 4.074 → 4.263 GHz | 1.85 → 1.75% |
| ff, −40 °C, fastest | 2.343 → 2.481 GHz | 2.509 → 2.505 GHz | 3.28 → 3.68% |
| ff, 125 °C, fastest | 2.400 → 2.500 GHz | 2.495 → 2.528 GHz | 4.19 → 4.14% |

At all eight the most extreme frequency came from one of the four seeds of most extreme current, and at four of them the four most extreme frequencies came from those four seeds. The top holds at ss over these seeds as well. The bottom does not hold with margin on either circuit. Seed 111 at ff and 125 °C reads 2.5004 GHz after, over the 2.5 GHz of `range_low_seeds`, and the three-sigma end of the fastest die lies at 2.50 to 2.53 GHz before and after. The change leaves band 0 as it was seed-free (2.1059 and 2.2001 GHz at ff), and the seeds' current spread at band 0 is 8.0 and 5.9% after against 8.6 and 6.4% before, so the miss comes from the redrawn offsets. On the bench's own seeds the fastest die is 2.39 and 2.40 GHz. Band 0 at ff still needs margin against three sigma of the ring current's spread.

## Three-sigma estimate of the benches

`ring_top` and `ring_bottom` print `mean_ghz` and `three_sigma_ghz` beside the worst seed. A least-squares line of frequency against operating-point current is fitted through the transients that the bench runs (the four most extreme seeds and the seed-free ring), every seed's current is mapped through it, and the end is the mean less three sigma at the top and plus three sigma at the bottom. `slope_ghz_ma` is the fitted slope. The line leaves out the residual above. Over seeds 101 to 120, with the four most extreme and the seed-free ring as the bench picks them, its end lay between 2.4% below and 2.5% above the end taken over all 20 transients, and after the change it lay 1.3 and 2.5% above it at the top, where a high end flatters the range.

| Condition | `mean_ghz`, before → after | `three_sigma_ghz`, before → after | `slope_ghz_ma`, before → after |
|---|---|---|---|
| ss, −40 °C, top | 4.430 → 4.552 | 3.723 → 3.818 | 2.100 → 2.092 |
| ss, 125 °C, top | 4.330 → 4.456 | 3.923 → 3.985 | 1.384 → 1.511 |
| ff, −40 °C, bottom | 2.089 → 2.013 | 2.565 → 2.463 | 2.266 → 2.565 |
| ff, 125 °C, bottom | 2.180 → 2.160 | 2.529 → 2.482 | 2.141 → 2.204 |

The figures after are those of the bench runs above at commit 62d15f7. Those before apply the same arithmetic to the bench's own seeds on the circuit of commit 25d8ffd (`python3 bench/ring_seeds.py --end E --dev C@T`, development runs, schematic). On the bench's seeds the slowest die at ss and −40 °C sits at 4.15 GHz and the three-sigma end at 3.82 GHz, so the top holds on those 20 dies but not at three sigma of their spread.

## Oscillator rows at the crossings

The sign-off runs judge the oscillator rows at both temperature ends of each corner, ss at −40 °C among them. The other three crossings of `make crossings` were rerun on attempt 4 for the `osc` bench alone (`signoff sim signoff/leyrelock.toml osc --corner C --at ...`, schematic, commit 4ad0301). On attempt 5 the crossing at 0.665 V was rerun with the `osc` bench, and the passive crossings are the `osc_window` rows above (commit 62d15f7, schematic). Every row held:

| Crossing | Band 0 at −0.3 V, before → after | Band 31 at +0.3 V, before → after | Least overlap, before → after | Least window margin, before → after |
|---|---|---|---|---|
| ff, 0.665 V, 125 °C | 2.08 → 2.08 GHz | 5.78 → 5.98 GHz | 75.0 → 66.9% | 152.0 → 135.5 MHz |
| ss, R and C at −20% | 1.56 / 1.67 → 1.56 / 1.67 GHz | 5.57 / 5.26 → 5.76 / 5.43 GHz | 77.3 → 70.0% | 23.6 → 31.1 MHz at 125 °C |
| ff, R and C at +20% | 1.78 / 1.89 → 1.78 / 1.89 GHz | 4.95 / 4.91 → 5.13 / 5.08 GHz | 72.2 → 63.1% | 54.4 → 39.1 MHz at 125 °C |

Where a cell holds two figures, −40 °C comes first. The margin tables of the datasheet at the crossings still come from `make crossings` at commit 689245e.
