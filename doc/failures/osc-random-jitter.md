# Oscillator noise above the random-jitter limit

The noise budget (`leyrelock/noise.py`, schematic) put the random jitter at 5.1 to 7.0 ps on the first oscillator, against the 5 ps of the specification. Two sources were far above their lines in the plan's budget: the unfiltered band DAC mirror (`nm_sum` and the DAC sinks), at about 4.2 ps at every corner, and the ring's own white noise, at 5.2 ps at ss. The details of that first estimate are in the note on random jitter above 5 ps.

## Cause

Both sources are relative current noise. A mirror or a tail at a fixed gm/I has a relative noise density that falls as 1/I, and the ring's phase noise at a fixed frequency falls in the same way when its current and its capacitance grow together. The first oscillator ran the whole ring, V2I and band DAC from about 0.5 mA at 0.7 V, well inside its 3.0 mW line in the plan's power budget.

## Fix

Every current of the oscillator is four times larger, with the devices scaled to keep the same current densities and node voltages:

| Block | Change |
|---|---|
| `delay_cell` | Every device has four times the fins (tail 576, input pair and enable 384, diode loads 576, cross-coupled loads 336) |
| `v2i` | Four times the fins, `r_degeneration` 15.5 kΩ and the slice resistors 30 kΩ and 12.5 kΩ, so the transconductance per band is four times larger |
| `band_dac` | Sinks and switches have four times the fins, and `nm_sum` has 400 fins |

`nm_sum` is 400 fins rather than 384 because the buffer input and the wire loads on the ring do not scale. At exactly four times, the ring ran about 4% faster and landed one band lower. The 4% less tail current brings the band map back close to the first design.

The fault patch for the V2I degeneration was regenerated with the same slip of a decade (1.55 kΩ for 15.5 kΩ). Applied to a copy of the tree, it still fails bandwidth_high in the model bench at tt (30.7 MHz, with a phase margin of 35.0°).

At tt the oscillator draws 1.88 mA from `vdd_osc` (1.32 mW) in band 18, against 0.49 mA before, from an operating point of the noise budget's bias deck (schematic).

## Results

Noise budget at the development corners, schematic, from a script that tunes with the loop bench's `tune` and calls `noise.run` with the plan's nominal loop (the same method as the first estimate):

| Corner | Band, vd | Ring | V2I | Band DAC | Pump | Filter R | PFD, divider | Total |
|---|---|---|---|---|---|---|---|---|
| tt | 19, −0.070 V | 1.91 | 0.54 | 2.49 | 0.15 | 0.30 | 0.04 | 3.20 ps |
| ss | 28, −0.032 V | 2.59 | 0.51 | 2.51 | 0.17 | 0.33 | 0.06 | 3.66 ps |
| ff | 12, −0.092 V | 1.59 | 0.46 | 2.01 | 0.13 | 0.26 | 0.03 | 2.62 ps |

The band DAC remains above its 1.2 ps line and is now the largest source. Filtering the band current after its last mirror would remove most of it, but that needs a second tail gate in every cell, and the noise budget's network and ring models take the cell's ports and the single `vbp` node as they are now, so it was not tried.

The oscillator gain rose by about 7% (0.92 GHz/V at tt in band 19 against 0.86 GHz/V, and a largest band gain of 1.22 GHz/V at ff and −40 °C against 1.14 GHz/V), because the fixed loads make the ring slightly faster per unit current.

Every oscillator row still passes at both temperature ends (schematic, `signoff sim signoff/leyrelock.toml osc --corner C -j 2`). The table gives the worst of −40 °C and 125 °C.

| Corner | range_low | range_high | band_overlap | window_margin | band_settle_enable | band_settle_code | vdd_osc_sens (−40, 125 °C) |
|---|---|---|---|---|---|---|---|
| ss | 1.55 GHz | 4.39 GHz | 76.4% | 28.3 MHz | 80.8 ns | 0.04 ns | 1.92, 1.21 GHz/V |
| tt | 1.90 GHz | 5.18 GHz | 74.7% | 24.0 MHz | 50.7 ns | 0.04 ns | 1.48, 0.93 GHz/V |
| ff | 2.32 GHz | 6.09 GHz | 73.5% | 11.2 MHz | 31.6 ns | 0.05 ns | 1.33, 0.84 GHz/V |

The window margin at ff and 125 °C fell from 17.6 MHz to 11.2 MHz. The supply sensitivity at ss and −40 °C stays above its 1.5 GHz/V line, as it was before (1.93 GHz/V).

The model bench (`signoff sim signoff/leyrelock.toml model --corner C -j 2`, schematic blocks, noise at the bench's own loop) gives the following. The two bandwidth rows within a factor of 1.41 of 8 MHz were missed before the change as well (4.99 MHz at ss and 14.0 MHz at ff).

| Corner | random_jitter | phase_margin | bandwidth_low | bandwidth_high |
|---|---|---|---|---|
| ss | 3.19 ps | 63.6° | 5.44 MHz | 8.01 MHz |
| ff | 2.91 ps | 59.1° | 8.93 MHz | 14.5 MHz |

The supply bench (`signoff sim signoff/leyrelock.toml supply`, schematic) gives a supply_jitter of 5.16 ps at tt and 7.87 ps at ss and −40 °C.
