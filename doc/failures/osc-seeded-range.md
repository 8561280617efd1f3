# Tuning range on seeded dies

The ring current passed from the bias core through `nmo1`, the band DAC's reference, units and base, and the summing diode `nm_sum` to the four tails, each copy a single device or a few. With 15 mV on one device at ss, the ring current at band 31 and +0.3 V moved by 18.6% (`nm_sum`), 17.4% (reference), 5.5% (each tail) and 5.7% (unit 4), 29% σ in all by root sum square, and 43% at ss and −40 °C, where the copies sit deeper in weak inversion. Band 0 at −0.3 V moved by 40% at ss and 59% at ff and −40 °C. The seed-free range kept only 7% above 4.0 GHz at ss and 125 °C, so slow dies lost the top of the range.

## Attempts

Each attempt was read with 20 seeds of 15 mV σ on every device of the bias, band DAC, V2I and the four cells, one transient a seed for the frequency and the tails' mean current over the measured cycles (development corners, schematic). The current spread of attempt 1 comes from operating points instead. The seeds of the study scripts and of the benches differ, and every change of instance count draws the offsets anew. Attempts 5 and 11 were read with the `ring_top` and `ring_bottom` benches themselves, an operating point a seed and transients of the four most extreme.

| Attempt | Change | Ring current σ at ss, 125 / −40 °C | Slowest die at ss, 125 / −40 °C | Fastest die at ff, 125 / −40 °C | Cost |
|---|---|---|---|---|---|
| 1 | `nm_sum` in 16, reference in 7, each tail in 9, the units and base in 1 to 3-fin instances | 13.5 / 17.9% | 3.54 GHz at 125 °C | not run | none seed-free |
| 2 | also the core and `nmo1` in single fins, `nm_sum` in 80, each tail in 36, the cells' loads and pairs in 8 and 4, reference at 19 fins and base at 9 for a wider span | 6.5 / 9.3% | 4.18 / 4.15 GHz | 2.39 / 2.37 GHz | V2I tails on the denser reference raised the bandwidth at ff to 16.65 MHz (limit 16) |
| 3 | V2I tails back to their old current | 6.8 / 9.5% | 4.03 / 3.94 GHz | 2.33 / 2.24 GHz | band 7 drifted 117 MHz with temperature at ff, leaving 1.4 MHz of control window with the passives at +20% |
| 4 | reference fed 100 µA into 40 single fins, base back at 11 fins | 5.1 / 7.0% | 4.14 / 4.06 GHz | 2.40 / 2.44 GHz | none found at ff and ss |
| 5 | units 1 to 4 with 1, 1, 2 and 4 more single fins of lvt and of rvt, which widens the span | 5.03 / 6.66% | 4.23 / 4.15 GHz | 2.40 / 2.39 GHz | up to 18 MHz less window margin where unit1 switches on, least overlap at ff 64% against 73% |
| 11 | the V2I's vcp tail at 13 fins in place of 15, see below | 5.01 / 6.64% | 4.21 / 4.12 GHz | 2.34 / 2.34 GHz | window margin with R and C at −20% at ss down from 31.1 to 12.8 MHz, and band 31 0.7% lower |

The first seeded transients showed that the ring current alone did not rank the dies. One seed at 0.945 of the seed-free current ran at 0.794 of its frequency, and the offsets of one of its cells alone slowed it by 6%, those of the whole-width diode loads of all four cells by 6.4%. Each load is now eight instances. The `ring_top` and `ring_bottom` benches read every seed's current at the operating point and run only the four most extreme seeds as transients. How closely the frequencies follow the currents is given under Seeds the benches do not run. A transient of every seed of attempt 4 found the same worst seed at all four conditions (seeds 19 and 7 at ss, 16 at ff) and the same frequencies within 0.05%, at a third of the CPU.

The base sets where the slvt share compensates the ring's temperature drift, and nine fins in place of eleven gave the low bands 117 MHz of drift from −40 to 125 °C at ff. Raising the reference's density instead lifts every unit by 5% and leaves the base share as it was.

Attempts 6 to 11 lower band 0 at −0.3 V at ff, which held on the bench's seeds but not with margin on seeds 101 to 120 (see Seeds the benches do not run). Band 0 at −0.3 V is the base and the vcp side of the V2I, whose tails are lvt like the reference. Band 31 at +0.3 V holds the same two and every unit, so the current that comes off band 0 comes off the top as well. Each attempt was first read seed-free with the ring bench's own deck, operating point and transient, called by a study script at the development corners ff at −40 and 125 °C and ss at −40 and 125 °C, on the circuit of commit d70e8e4 with the change (schematic, not committed). The window rows come from `signoff sim signoff/leyrelock.toml osc_window --corner ss --at rscale=0.8 --at cscale=0.8 --at temp=-40,125 -j 1` and the same at ff with 1.2, on a copy of commit d70e8e4 that holds the change (schematic). Where a cell holds two figures, −40 °C comes first.

| Attempt | Change | Band 0 at −0.3 V, ff | Band 31 at +0.3 V, ss | Window margin, ss with R and C at 0.8 | Window margin, ff with R and C at 1.2 | Outcome |
|---|---|---|---|---|---|---|
| before | commit d70e8e4, the circuit of commit 62d15f7 | 2.1059 / 2.2001 GHz | 4.6604 / 4.5408 GHz | 215.1 / 31.1 MHz | 61.1 / 39.1 MHz | |
| 6 | base at 10 slvt fins | 1.9792 / 2.1056 GHz (−6.0 / −4.3%) | 4.6101 / 4.5063 GHz (−1.1 / −0.8%) | not run | not run | taken back, because the bench's slowest die would read about 4.11 GHz by the seed-free ratio, and band 0 drifted 126 MHz from −40 to 125 °C against 94 MHz |
| 7 | base at 10 slvt fins and one lvt fin | 2.0260 / 2.1495 GHz (−3.8 / −2.3%) | 4.6285 / 4.5225 GHz (−0.7 / −0.4%) | not run | not run | taken back, because it lowers the cold end more than the hot end, where the fresh seeds miss, and band 0 drifted 124 MHz |
| 8 | base at 10 slvt fins, one more single fin of lvt and of rvt on unit3 and two on unit4 | 1.9792 / 2.1056 GHz (−6.0 / −4.3%) | 4.6711 / 4.5646 GHz (+0.2 / +0.5%) | not run | 35.5 / 14.5 MHz | taken back, because band 6 drifted 89 MHz against 63 MHz with the passives at +20% |
| 9 | both V2I tails at 14 fins | 2.0811 / 2.1692 GHz (−1.2 / −1.4%) | 4.6404 / 4.5246 GHz (−0.4 / −0.4%) | not run | not run | taken back, too little alone |
| 10 | both V2I tails at 13 fins, one more single fin of lvt and of rvt on unit4 | 2.0563 / 2.1380 GHz (−2.4 / −2.8%) | 4.6222 / 4.5083 GHz (−0.8 / −0.7%) without the unit4 fins | 164.5 / −2.6 MHz | 52.3 / 27.8 MHz | taken back, because band 15 lost its reach at ss and 125 °C |
| 11 | the vcp tail alone at 13 fins | 2.0580 / 2.1411 GHz (−2.3 / −2.7%) | 4.6259 / 4.5114 GHz (−0.7 / −0.6%) | 182.0 / 12.8 MHz | 53.8 / 28.6 MHz | built |

Taking slvt fins from the base lowers band 0 most but weakens the compensation of the low bands, so their drift eats the window with the passives at +20% at ff. The lvt tails of the V2I carry no such share. In attempt 10 the extra unit4 fins made up the top but enlarged the step from band 15 to band 16. With the whole table about 1% lower, the calibration at ss with the passives at −20% hands targets to band 16 as well, so band 15 must reach up to the middle of that step. A ninth fin on the tail of slice4 in place of the unit4 fins raised band 31 by 0.13% only (4.6284 GHz at ss and −40 °C). Attempt 11 takes the fins from the vcp side alone and keeps the vcn tail, whose side gives up current at +0.3 V, at 15 fins. The least gain over the bands with the passives at −20% at ss and 125 °C falls from 0.799 to 0.768 GHz/V (0.762 in attempt 10), and band 15 keeps 12.8 MHz, the same mechanism without the larger step. At ff with the passives at +20% the reach at −0.3 V falls, and the window margin of band 6 from 39.1 to 28.6 MHz. The V2I's gain spread falls from 1.73 to 1.51 at ff.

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

## Band 0 lowered

Attempt 11 is built (commit d95f96f). The V2I's vcp tail holds 13 fins in five instances (3, 3, 3, 2 and 2 fins) and the vcn tail 15 fins as before. The instance count is unchanged, so every seed draws the same offsets as at commit 62d15f7 and the seeded figures below compare the same dies. Seed-free, band 0 at −0.3 V draws 2.9% less ring current at ff and −40 °C (633.4 against 652.1 µA) and 4.2% less at 125 °C (653.8 against 682.2 µA), and band 31 at +0.3 V at ss 1.0% less at both ends (1786.5 against 1804.5 µA, 2089.2 against 2109.6 µA), from the seed-free rings of `ring_bottom` and `ring_top` below.

Each figure after comes from `signoff sim signoff/leyrelock.toml BENCH --corner C --out build/sim/NAME -j 1` at commit d95f96f (schematic, `model` on the model), the passive rows with `--at rscale=0.8 --at cscale=0.8 --at temp=-40,125` at ss and `--at rscale=1.2 --at cscale=1.2 --at temp=-40,125` at ff. Each figure before is the figure after of attempt 5 (commit 62d15f7). Where a cell holds two figures, −40 °C comes first.

| Figure | Bench | tt, before → after | ss, before → after | ff, before → after |
|---|---|---|---|---|
| `range_low` (GHz) | `osc` | 1.684 / 1.813 → 1.656 / 1.766 | 1.349 / 1.477 → 1.336 / 1.443 | 2.109 / 2.203 → 2.061 / 2.143 |
| `range_high` (GHz) | `osc` | 5.52 / 5.36 → 5.48 / 5.32 | 4.66 / 4.54 → 4.63 / 4.51 | 6.55 / 6.29 → 6.49 / 6.25 |
| `band_overlap` (%) | `osc` | 75.2 / 65.6 → 73.3 / 64.1 | 80.4 / 73.0 → 78.7 / 72.0 | 73.0 / 64.0 → 71.8 / 62.6 |
| `window_margin` (MHz) | `osc` | 126 / 115 → 116 / 98.9 | 138 / 94.2 → 130 / 96.3 | 178 / 105 → 167 / 110 |
| Band of the least margin | `osc` | 5 / 15 → 5 / 6 | 7 / 21 → 13 / 21 | 5 / 5 → 5 / 5 |
| `drift_max_mhz` | `osc` | 24.7 / 26.1 → 30.2 / 31.3 | 48.7 / 43.0 → 42.6 / 44.9 | 30.0 / 28.5 → 21.1 / 21.5 |
| `band_settle_enable` (ns) | `osc` | 33.7 / 35.9 → 33.7 / 35.9 | 58.3 / 57.9 → 58.3 / 57.9 | 20.2 / 22.3 → 20.2 / 22.3 |
| `band_settle_code` (ns) | `osc` | 0.0275 / 0.0375 → 0.0275 / 0.0375 | 0.0275 / 0.0375 → 0.0275 / 0.0375 | 0.368 / 0.0375 → 0.368 / 0.0375 |
| `window_margin_passives_low` (MHz) | `osc_window` | | 215.1 / 31.1 → 182.0 / 12.8 | |
| Band of the least margin | `osc_window` | | 14 / 13 → 14 / 15 | 5 / 6 → 5 / 6 |
| `window_margin_passives_high` (MHz) | `osc_window` | | | 61.1 / 39.1 → 53.8 / 28.6 |
| `drift_max_mhz` with the passives | `osc_window` | | 157.4 / 164.6 → 159.6 / 159.5 | 71.8 / 71.3 → 77.7 / 76.3 |
| `range_high_seeds` (GHz) | `ring_top` | | 4.1527 / 4.2263 → 4.1221 / 4.2054 | |
| `ring_current_spread` (%) | `ring_top` | | 6.66 / 5.03 → 6.64 / 5.01 | |
| `range_low_seeds` (GHz) | `ring_bottom` | | | 2.3941 / 2.3988 → 2.3442 / 2.3369 |
| `three_sigma_ghz` of the bottom | `ring_bottom` | | | 2.463 / 2.482 → 2.412 / 2.418 |
| `v2i_gain_spread` | `v2i` | 1.63 → 1.43 | 1.43 → 1.33 | 1.73 → 1.51 |
| `supply_jitter` (ps) | `supply` | 5.21 → 5.20 | 5.01 → 5.06 | 5.83 → 5.83 |
| `supply_jitter_vdd` (ps) | `supply` | 0.543 → 0.547 | 1.17 → 1.18 | 0.286 → 0.344 |
| `phase_margin` (deg) | `model` | | | 58.6 → 59.5 |
| `bandwidth_low` (MHz) | `model` | | | 8.93 → 9.02 |
| `bandwidth_high` (MHz) | `model` | | | 15.25 → 13.83 |
| `random_jitter` (ps) | `model` | | | 2.70 → 2.75 |

Every binding row holds, and the stretch row `ring_current_spread` is still missed at ss, as before. The slowest die at ss and −40 °C (seed 19) keeps 2.1 MHz above the 4.12 GHz that leaves room for the quadrature load, and the window margin with the passives at −20% at ss and 125 °C is now set by band 15 (see attempt 10). The `model` bench was run at ff alone, so `bandwidth_low` at ss and tt is not rerun. The fastest die on the bench's seeds (seed 16) falls by 2.1 and 2.6%, against 2.3 and 2.7% seed-free, and the seeds' current spread at band 0 is 9.42 and 7.37% against 9.35 and 7.38%.

## Seeds the benches do not run

Seeds 101 to 120 were each run as a transient at both ends of the range, on the circuits of commit 25d8ffd, of attempt 5 (commit 62d15f7) and of attempt 11 (commit d95f96f), by a study script that calls the bench's own deck, operating point and transient (development runs, schematic). The mean less three sigma at the top, and plus three sigma at the bottom, is taken over the 20 transients. The residual is the largest distance of a seed's frequency from a line fitted to all 20 against their currents.

| Condition | Extreme die, 25d8ffd → 62d15f7 → d95f96f | Three-sigma end, 25d8ffd → 62d15f7 → d95f96f | Largest residual, 25d8ffd → 62d15f7 → d95f96f |
|---|---|---|---|
| ss, −40 °C, slowest | 4.152 → 4.442 → 4.409 GHz | 4.015 → 4.191 → 4.149 GHz | 1.84 → 2.03 → 1.98% |
| ss, 125 °C, slowest | 4.173 → 4.419 → 4.391 GHz | 4.074 → 4.263 → 4.228 GHz | 1.85 → 1.75 → 1.76% |
| ff, −40 °C, fastest | 2.343 → 2.481 → 2.451 GHz | 2.509 → 2.505 → 2.468 GHz | 3.28 → 3.68 → 3.64% |
| ff, 125 °C, fastest | 2.400 → 2.500 → 2.459 GHz | 2.495 → 2.528 → 2.480 GHz | 4.19 → 4.14 → 4.28% |

At every condition the most extreme frequency came from one of the four seeds of most extreme current. On attempts 5 and 11 the four most extreme frequencies came from those four seeds at −40 °C at both ends. The top holds at ss over these seeds as well. On the circuit of attempt 5 seed 111 at ff and 125 °C read 2.5004 GHz, over the 2.5 GHz of `range_low_seeds`, and the three-sigma end of the fastest die lay at 2.50 to 2.53 GHz on that circuit and the one before. Attempt 5 left band 0 as it was seed-free (2.1059 and 2.2001 GHz at ff), and the seeds' current spread at band 0 was 8.0 and 5.9% against 8.6 and 6.4% before, so that miss came from the redrawn offsets.

Attempt 11 draws the same offsets as attempt 5. Seed 111 stays the fastest die at both ends and now reads 2.451 and 2.459 GHz, and the three-sigma end over the 20 transients 2.468 and 2.480 GHz. The seeds' current spread at band 0 rises from 7.95 and 5.86% to 8.33 and 6.18%, and the fastest die falls by 1.2 and 1.7%, against 2.3 and 2.7% seed-free. The bench's own arithmetic (the line through the four seeds of most extreme current and the seed-free ring) applied to these seeds puts the end at 2.482 and 2.503 GHz, against 2.522 and 2.558 GHz on attempt 5. Band 0 at ff and 125 °C is thus under 2.5 GHz at three sigma by 0.8% over the 20 transients and not by the bench's line, and still needs more margin against the ring current's spread.

## Three-sigma estimate of the benches

`ring_top` and `ring_bottom` print `mean_ghz` and `three_sigma_ghz` beside the worst seed. A least-squares line of frequency against operating-point current is fitted through the transients that the bench runs (the four most extreme seeds and the seed-free ring), every seed's current is mapped through it, and the end is the mean less three sigma at the top and plus three sigma at the bottom. `slope_ghz_ma` is the fitted slope. The line leaves out the residual above. Over seeds 101 to 120, with the four most extreme and the seed-free ring as the bench picks them, its end lay between 2.4% below and 2.5% above the end taken over all 20 transients, and after the change it lay 1.3 and 2.5% above it at the top, where a high end flatters the range.

| Condition | `mean_ghz`, 25d8ffd → 62d15f7 → d95f96f | `three_sigma_ghz`, 25d8ffd → 62d15f7 → d95f96f | `slope_ghz_ma`, 25d8ffd → 62d15f7 → d95f96f |
|---|---|---|---|
| ss, −40 °C, top | 4.430 → 4.552 → 4.519 | 3.723 → 3.818 → 3.790 | 2.100 → 2.092 → 2.103 |
| ss, 125 °C, top | 4.330 → 4.456 → 4.427 | 3.923 → 3.985 → 3.964 | 1.384 → 1.511 → 1.508 |
| ff, −40 °C, bottom | 2.089 → 2.013 → 1.969 | 2.565 → 2.463 → 2.412 | 2.266 → 2.565 → 2.579 |
| ff, 125 °C, bottom | 2.180 → 2.160 → 2.104 | 2.529 → 2.482 → 2.418 | 2.141 → 2.204 → 2.241 |

The figures of commits 62d15f7 and d95f96f are those of the bench runs above. Those of commit 25d8ffd apply the same arithmetic to the bench's own seeds on the circuit of commit 25d8ffd (`python3 bench/ring_seeds.py --end E --dev C@T`, development runs, schematic). On the bench's seeds the slowest die at ss and −40 °C sits at 4.12 GHz and the three-sigma end at 3.79 GHz on attempt 11, so the top holds on those 20 dies but not at three sigma of their spread.

## Oscillator rows at the crossings

The sign-off runs judge the oscillator rows at both temperature ends of each corner, ss at −40 °C among them. The other three crossings of `make crossings` were rerun on attempt 4 for the `osc` bench alone (`signoff sim signoff/leyrelock.toml osc --corner C --at ...`, schematic, commit 4ad0301). On attempts 5 and 11 the crossing at 0.665 V was rerun with the `osc` bench (`signoff sim signoff/leyrelock.toml osc --corner ff --at vdd=0.665 --at temp=125 -j 1`), and the passive crossings are the `osc_window` rows above (commits 62d15f7 and d95f96f, schematic). Every row held:

| Crossing | Band 0 at −0.3 V, attempt 4 → 5 → 11 | Band 31 at +0.3 V, attempt 4 → 5 → 11 | Least overlap, attempt 4 → 5 → 11 | Least window margin, attempt 4 → 5 → 11 |
|---|---|---|---|---|
| ff, 0.665 V, 125 °C | 2.08 → 2.08 → 2.03 GHz | 5.78 → 5.98 → 5.94 GHz | 75.0 → 66.9 → 65.4% | 152.0 → 135.5 → 124.6 MHz |
| ss, R and C at −20% | 1.56 / 1.67 → 1.56 / 1.67 → 1.55 / 1.63 GHz | 5.57 / 5.26 → 5.76 / 5.43 → 5.72 / 5.40 GHz | 77.3 → 70.0 → 68.2% | 23.6 → 31.1 → 12.8 MHz at 125 °C |
| ff, R and C at +20% | 1.78 / 1.89 → 1.78 / 1.89 → 1.74 / 1.84 GHz | 4.95 / 4.91 → 5.13 / 5.08 → 5.09 / 5.05 GHz | 72.2 → 63.1 → 61.9% | 54.4 → 39.1 → 28.6 MHz at 125 °C |

Where a cell holds two figures, −40 °C comes first. The margin tables of the datasheet at the crossings still come from `make crossings` at commit 689245e.
